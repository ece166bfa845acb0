* Second integrator's switched-capacitor network
.include tgate.spice

* Every capacitor is a whole number of 9.1 um cap_cmim units, so the ratios are exact. Cs2a and Cs2b share
* their top plates.
.subckt int2_network x1p x1n vrefp vrefn vcm vcmi suma sumb x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss

* a side, feeds x2p
XCsxa1 ta ba cap_cmim w=9.1u l=9.1u $ Cs2a, four 125 fF units, half of Ci2
XCsxa2 ta ba cap_cmim w=9.1u l=9.1u
XCsxa3 ta ba cap_cmim w=9.1u l=9.1u
XCsxa4 ta ba cap_cmim w=9.1u l=9.1u
XSxa ba x1p ph1d ph1db vdd vss tgate wn=16u wp=32u $ x1 swings 0.38 to 0.72 V
XSxca ba vcm ph2d ph2db vdd vss tgate wn=16u wp=32u $ vcm is mid-rail, the worst point of the gate
XCsda1 ta da cap_cmim w=9.1u l=9.1u $ Cs2b, two units, a quarter of Ci2
XCsda2 ta da cap_cmim w=9.1u l=9.1u
XSdca da vcm ph1d ph1db vdd vss tgate wn=8u wp=16u $ half of Cs2a's gate for half the capacitor
XSrpa da vrefp dacp dacpb vdd vss tgate wn=4u wp=24u $ half of the first integrator's DAC gate
XSrna da vrefn dacn dacnb vdd vss tgate wn=12u wp=4u $ half of the first integrator's DAC gate
XSta ta vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u $ at vcmi, NMOS-heavy, 1.35 kOhm at slow
XSva ta suma ph2 ph2b vdd vss tgate wn=32u wp=8u $ virtual-ground gate, in series with the DAC gate in the settling path
XCia1 suma x2p cap_cmim w=9.1u l=9.1u $ Ci2, eight units, 1 pF
XCia2 suma x2p cap_cmim w=9.1u l=9.1u
XCia3 suma x2p cap_cmim w=9.1u l=9.1u
XCia4 suma x2p cap_cmim w=9.1u l=9.1u
XCia5 suma x2p cap_cmim w=9.1u l=9.1u
XCia6 suma x2p cap_cmim w=9.1u l=9.1u
XCia7 suma x2p cap_cmim w=9.1u l=9.1u
XCia8 suma x2p cap_cmim w=9.1u l=9.1u
XSresa suma vcmi rsti rstib vdd vss tgate wn=32u wp=8u $ reset at vcmi as in the first integrator

* b side, feeds x2n
XCsxb1 tb bb cap_cmim w=9.1u l=9.1u
XCsxb2 tb bb cap_cmim w=9.1u l=9.1u
XCsxb3 tb bb cap_cmim w=9.1u l=9.1u
XCsxb4 tb bb cap_cmim w=9.1u l=9.1u
XSxb bb x1n ph1d ph1db vdd vss tgate wn=16u wp=32u
XSxcb bb vcm ph2d ph2db vdd vss tgate wn=16u wp=32u
XCsdb1 tb db cap_cmim w=9.1u l=9.1u
XCsdb2 tb db cap_cmim w=9.1u l=9.1u
XSdcb db vcm ph1d ph1db vdd vss tgate wn=8u wp=16u
XSrpb db vrefn dacp dacpb vdd vss tgate wn=12u wp=4u
XSrnb db vrefp dacn dacnb vdd vss tgate wn=4u wp=24u
XStb tb vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u
XSvb tb sumb ph2 ph2b vdd vss tgate wn=32u wp=8u
XCib1 sumb x2n cap_cmim w=9.1u l=9.1u
XCib2 sumb x2n cap_cmim w=9.1u l=9.1u
XCib3 sumb x2n cap_cmim w=9.1u l=9.1u
XCib4 sumb x2n cap_cmim w=9.1u l=9.1u
XCib5 sumb x2n cap_cmim w=9.1u l=9.1u
XCib6 sumb x2n cap_cmim w=9.1u l=9.1u
XCib7 sumb x2n cap_cmim w=9.1u l=9.1u
XCib8 sumb x2n cap_cmim w=9.1u l=9.1u
XSresb sumb vcmi rsti rstib vdd vss tgate wn=32u wp=8u

* reset, with the summing nodes at vcmi and the outputs joined as in the first integrator
XSshort suma sumb rsti rstib vdd vss tgate wn=32u wp=8u
XSjoin x2p x2n rsti rstib vdd vss tgate wn=24u wp=48u $ half the first integrator's join for half its OTA current

.ends int2_network
