* maasigmadelta second-order modulator, integrators and top level
.include tgate.spice

* First integrator
* Cs1 and Cr share their top plates. The DAC and resonator paths are crossed on the b side.
.subckt int1 inp inn x2p x2n vrefp vrefn vcm vcmi ib x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss

* a side, feeds x1p
XCsa ta ba cap_cmim w=18.2u l=18.2u $ Cs1 0.5 pF, a quarter of Ci1, kT/C well under the quantisation noise
XSina ba inp ph1d ph1db vdd vss tgate wn=16u wp=32u $ whole input range 0.3 to 0.8 V, 6 kOhm peak at slow
XSrpa ba vrefp dacp dacpb vdd vss tgate wn=8u wp=48u $ vrefp sits high, so the PMOS half carries
XSrna ba vrefn dacn dacnb vdd vss tgate wn=24u wp=8u $ vrefn sits low, so the NMOS half carries
XCra tra bra cap_cmim w=2.8u l=2.8u $ Cr one 12 fF unit, 0.006 of Ci1
XSxa bra x2n ph1d ph1db vdd vss tgate wn=1u wp=2u $ 12 fF settles in under 2 ns even at 100 kOhm
XScra bra vcm ph2d ph2db vdd vss tgate wn=1u wp=2u
XSta ta vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u $ at vcmi, NMOS-heavy, 1.35 kOhm at slow
XSva ta suma ph2 ph2b vdd vss tgate wn=64u wp=32u $ virtual-ground gate, in series with the DAC gate in the settling path; the PMOS half carries the side that the DAC edge kicks up, and with 32u/8u the step took 30 ns at slow
XStra tra vcmi ph1 ph1b vdd vss tgate wn=1u wp=1u
XSvra tra suma ph2 ph2b vdd vss tgate wn=1u wp=1u
XCia suma x1p cap_cmim w=36.46u l=36.46u $ Ci1 2 pF
XSresa suma x1p rsti rstib vdd vss tgate wn=16u wp=32u $ 6 kOhm at slow near vcm, 12 ns with Ci1: the DAC still pumps Ci1 every cycle of the reset, and 4u/8u (25 kOhm) left x1 47 mV off

* b side, feeds x1n
XCsb tb bb cap_cmim w=18.2u l=18.2u
XSinb bb inn ph1d ph1db vdd vss tgate wn=16u wp=32u
XSrpb bb vrefn dacp dacpb vdd vss tgate wn=24u wp=8u
XSrnb bb vrefp dacn dacnb vdd vss tgate wn=8u wp=48u
XCrb trb brb cap_cmim w=2.8u l=2.8u
XSxb brb x2p ph1d ph1db vdd vss tgate wn=1u wp=2u
XScrb brb vcm ph2d ph2db vdd vss tgate wn=1u wp=2u
XStb tb vcmi ph1 ph1b vdd vss tgate wn=32u wp=8u
XSvb tb sumb ph2 ph2b vdd vss tgate wn=64u wp=32u
XStrb trb vcmi ph1 ph1b vdd vss tgate wn=1u wp=1u
XSvrb trb sumb ph2 ph2b vdd vss tgate wn=1u wp=1u
XCib sumb x1n cap_cmim w=36.46u l=36.46u
XSresb sumb x1n rsti rstib vdd vss tgate wn=16u wp=32u

* Amplifier, inverting input on the a side
Xota sumb suma x1p x1n x1p x1n vcm ib ph1 ph1b ph2 ph2b rsti rstib vdd vss ota_core

* Wire loads
XWsa suma vss cparasitic c=15f
XWsb sumb vss cparasitic c=15f
XWba ba vss cparasitic c=10f
XWbb bb vss cparasitic c=10f
XWoa x1p vss cparasitic c=25f
XWob x1n vss cparasitic c=25f
.ends int1

* Second integrator
* Cs2a and Cs2b share their top plates.
.subckt int2 x1p x1n vrefp vrefn vcm vcmi ib x2p x2n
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
XSresa suma x2p rsti rstib vdd vss tgate wn=8u wp=16u $ 12 kOhm at slow, 12 ns with Ci2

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
XSresb sumb x2n rsti rstib vdd vss tgate wn=8u wp=16u

Xota sumb suma x2p x2n x2p x2n vcm ib ph1 ph1b ph2 ph2b rsti rstib vdd vss ota_core

* Wire loads
XWsa suma vss cparasitic c=15f
XWsb sumb vss cparasitic c=15f
XWoa x2p vss cparasitic c=25f
XWob x2n vss cparasitic c=25f
.ends int2

* Macro
.subckt modulator inp inn vrefp vrefn vcm vcmi clk pd rst bit vdd vss

Xbias pd ib1 ib2 vdd vss bias
Xen en pd vdd vss sg13g2_inv_1 $ clock generator runs with pd low
Xclock clk en q rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd vss clockgen

Xint1 inp inn x2p x2n vrefp vrefn vcm vcmi ib1 x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss int1
Xint2 x1p x1n vrefp vrefn vcm vcmi ib2 x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss int2

Xcomp x2p x2n cmp rst q qb vdd vss comparator
Xout bit q vdd vss sg13g2_buf_4 $ drives the pin and its wire

* Phase wiring across the two integrators
XWph1 ph1 vss cparasitic c=60f
XWph1b ph1b vss cparasitic c=60f
XWph1d ph1d vss cparasitic c=60f
XWph1db ph1db vss cparasitic c=60f
XWph2 ph2 vss cparasitic c=60f
XWph2b ph2b vss cparasitic c=60f
XWph2d ph2d vss cparasitic c=60f
XWph2db ph2db vss cparasitic c=60f
XWdacp dacp vss cparasitic c=40f
XWdacpb dacpb vss cparasitic c=40f
XWdacn dacn vss cparasitic c=40f
XWdacnb dacnb vss cparasitic c=40f
XWx2p x2p vss cparasitic c=20f
XWx2n x2n vss cparasitic c=20f
XWbit bit vss cparasitic c=30f
.ends modulator
