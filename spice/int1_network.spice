* First integrator's switched-capacitor network
.include tgate.spice

* Cs1 and Cr share their top plates. The DAC and resonator paths are crossed on the b side.
.subckt int1_network inp inn x2p x2n vrefp vrefn vcm vcmi suma sumb x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss

* a side, feeds x1p
* Cs1 0.5 pF as four 125 fF units, a quarter of Ci1, kT/C well under the quantisation noise
XCsa1 ta ba cap_cmim w=9.1u l=9.1u
XCsa2 ta ba cap_cmim w=9.1u l=9.1u
XCsa3 ta ba cap_cmim w=9.1u l=9.1u
XCsa4 ta ba cap_cmim w=9.1u l=9.1u
XSina ba inp ph1d ph1db vdd vss tgate wn=96u wp=192u $ both halves are weak near vcm at slow (1 kOhm there, 0.1 kOhm at the -6 dBFS peaks). At 48u/96u Cs1 lagged the input by 1.0 to 2.3 ns with the signal, -63.6 dB
XSrpa ba vrefp dacp dacpb vdd vss tgate wn=8u wp=48u $ vrefp sits high, so the PMOS half carries
XSrna ba vrefn dacn dacnb vdd vss tgate wn=24u wp=8u $ vrefn sits low, so the NMOS half carries
XCra tra bra cap_cmim w=2.8u l=2.8u $ Cr one 12 fF unit, 0.006 of Ci1
XSxa bra x2n ph1d ph1db vdd vss tgate wn=1u wp=2u $ 12 fF settles in under 2 ns even at 100 kOhm
XScra bra vcm ph2d ph2db vdd vss tgate wn=1u wp=2u
XSta ta vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u $ at vcmi, NMOS-heavy, 1.35 kOhm at slow
XSva ta suma ph2 ph2b vdd vss tgate wn=64u wp=32u $ virtual-ground gate, in series with the DAC gate in the settling path; the PMOS half carries the side that the DAC edge kicks up, and with 32u/8u the step took 30 ns at slow
XStra tra vcmi ph1 ph1b vdd vss tgate wn=1u wp=1u
XSvra tra suma ph2 ph2b vdd vss tgate wn=1u wp=1u
* Ci1 2 pF as sixteen units, so Cs1/Ci1 is exactly 0.25
XCia1 suma x1p cap_cmim w=9.1u l=9.1u
XCia2 suma x1p cap_cmim w=9.1u l=9.1u
XCia3 suma x1p cap_cmim w=9.1u l=9.1u
XCia4 suma x1p cap_cmim w=9.1u l=9.1u
XCia5 suma x1p cap_cmim w=9.1u l=9.1u
XCia6 suma x1p cap_cmim w=9.1u l=9.1u
XCia7 suma x1p cap_cmim w=9.1u l=9.1u
XCia8 suma x1p cap_cmim w=9.1u l=9.1u
XCia9 suma x1p cap_cmim w=9.1u l=9.1u
XCia10 suma x1p cap_cmim w=9.1u l=9.1u
XCia11 suma x1p cap_cmim w=9.1u l=9.1u
XCia12 suma x1p cap_cmim w=9.1u l=9.1u
XCia13 suma x1p cap_cmim w=9.1u l=9.1u
XCia14 suma x1p cap_cmim w=9.1u l=9.1u
XCia15 suma x1p cap_cmim w=9.1u l=9.1u
XCia16 suma x1p cap_cmim w=9.1u l=9.1u
XSresa suma vcmi rsti rstib vdd vss tgate wn=32u wp=8u $ reset holds the summing node at vcmi, where the OTA input sits in conversion, and is sized as the top-plate gate (1.35 kOhm at slow)

* b side, feeds x1n
XCsb1 tb bb cap_cmim w=9.1u l=9.1u
XCsb2 tb bb cap_cmim w=9.1u l=9.1u
XCsb3 tb bb cap_cmim w=9.1u l=9.1u
XCsb4 tb bb cap_cmim w=9.1u l=9.1u
XSinb bb inn ph1d ph1db vdd vss tgate wn=96u wp=192u
XSrpb bb vrefn dacp dacpb vdd vss tgate wn=24u wp=8u
XSrnb bb vrefp dacn dacnb vdd vss tgate wn=8u wp=48u
XCrb trb brb cap_cmim w=2.8u l=2.8u
XSxb brb x2p ph1d ph1db vdd vss tgate wn=1u wp=2u
XScrb brb vcm ph2d ph2db vdd vss tgate wn=1u wp=2u
XStb tb vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u
XSvb tb sumb ph2 ph2b vdd vss tgate wn=64u wp=32u
XStrb trb vcmi ph1 ph1b vdd vss tgate wn=1u wp=1u
XSvrb trb sumb ph2 ph2b vdd vss tgate wn=1u wp=1u
XCib1 sumb x1n cap_cmim w=9.1u l=9.1u
XCib2 sumb x1n cap_cmim w=9.1u l=9.1u
XCib3 sumb x1n cap_cmim w=9.1u l=9.1u
XCib4 sumb x1n cap_cmim w=9.1u l=9.1u
XCib5 sumb x1n cap_cmim w=9.1u l=9.1u
XCib6 sumb x1n cap_cmim w=9.1u l=9.1u
XCib7 sumb x1n cap_cmim w=9.1u l=9.1u
XCib8 sumb x1n cap_cmim w=9.1u l=9.1u
XCib9 sumb x1n cap_cmim w=9.1u l=9.1u
XCib10 sumb x1n cap_cmim w=9.1u l=9.1u
XCib11 sumb x1n cap_cmim w=9.1u l=9.1u
XCib12 sumb x1n cap_cmim w=9.1u l=9.1u
XCib13 sumb x1n cap_cmim w=9.1u l=9.1u
XCib14 sumb x1n cap_cmim w=9.1u l=9.1u
XCib15 sumb x1n cap_cmim w=9.1u l=9.1u
XCib16 sumb x1n cap_cmim w=9.1u l=9.1u
XSresb sumb vcmi rsti rstib vdd vss tgate wn=32u wp=8u

* reset, with the summing nodes at vcmi and the outputs joined
* The OTA runs open loop in reset, and its gain into the join multiplies Ci1 onto the summing nodes,
* so the DAC charge that still arrives every reset cycle decays only as fast as these gates allow.
* With a 16u/32u join and no short, x1 was still 41 mV off in int1_settle when reset ended at slow.
XSshort suma sumb rsti rstib vdd vss tgate wn=32u wp=8u $ at vcmi like the top-plate gates, cuts the summing nodes' differential resistance to a third
XSjoin x1p x1n rsti rstib vdd vss tgate wn=48u wp=96u $ 2 kOhm at slow near vcm like the input gates, which holds the OTA's gain in reset to about 5 there (15 at 16u/32u)
.ends int1_network
