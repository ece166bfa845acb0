* Second integrator's switched-capacitor network
.include tgate.spice

* Cs2a and Cs2b share their top plates.
.subckt int2_network x1p x1n vrefp vrefn vcm vcmi suma sumb x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss

* a side, feeds x2p
XCsxa ta ba cap_cmim w=18.2u l=18.2u $ Cs2a 0.5 pF, half of Ci2
XSxa ba x1p ph1d ph1db vdd vss tgate wn=16u wp=32u $ x1 swings 0.38 to 0.72 V
XSxca ba vcm ph2d ph2db vdd vss tgate wn=16u wp=32u $ vcm is mid-rail, the worst point of the gate
XCsda ta da cap_cmim w=12.86u l=12.86u $ Cs2b 0.25 pF, a quarter of Ci2
XSdca da vcm ph1d ph1db vdd vss tgate wn=8u wp=16u $ half of Cs2a's gate for half the capacitor
XSrpa da vrefp dacp dacpb vdd vss tgate wn=4u wp=24u $ half of the first integrator's DAC gate
XSrna da vrefn dacn dacnb vdd vss tgate wn=12u wp=4u $ half of the first integrator's DAC gate
XSta ta vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u $ at vcmi, NMOS-heavy, 1.35 kOhm at slow
XSva ta suma ph2 ph2b vdd vss tgate wn=32u wp=8u $ virtual-ground gate, in series with the DAC gate in the settling path
XCia suma x2p cap_cmim w=25.77u l=25.77u $ Ci2 1 pF
XSresa suma vcmi rsti rstib vdd vss tgate wn=32u wp=8u $ reset at vcmi as in the first integrator

* b side, feeds x2n
XCsxb tb bb cap_cmim w=18.2u l=18.2u
XSxb bb x1n ph1d ph1db vdd vss tgate wn=16u wp=32u
XSxcb bb vcm ph2d ph2db vdd vss tgate wn=16u wp=32u
XCsdb tb db cap_cmim w=12.86u l=12.86u
XSdcb db vcm ph1d ph1db vdd vss tgate wn=8u wp=16u
XSrpb db vrefn dacp dacpb vdd vss tgate wn=12u wp=4u
XSrnb db vrefp dacn dacnb vdd vss tgate wn=4u wp=24u
XStb tb vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u
XSvb tb sumb ph2 ph2b vdd vss tgate wn=32u wp=8u
XCib sumb x2n cap_cmim w=25.77u l=25.77u
XSresb sumb vcmi rsti rstib vdd vss tgate wn=32u wp=8u

* reset, with the summing nodes at vcmi and the outputs joined as in the first integrator
XSshort suma sumb rsti rstib vdd vss tgate wn=32u wp=8u
XSjoin x2p x2n rsti rstib vdd vss tgate wn=24u wp=48u $ half the first integrator's join for half its OTA current

* Wire loads
XWsa suma vss cparasitic c=15f
XWsb sumb vss cparasitic c=15f
XWoa x2p vss cparasitic c=25f
XWob x2n vss cparasitic c=25f
.ends int2_network
