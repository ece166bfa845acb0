* maasigmadelta second-order modulator, integrators and top level

* First integrator
.subckt int1 inp inn x2p x2n vrefp vrefn vcm vcmi ib x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss
Xnetwork inp inn x2p x2n vrefp vrefn vcm vcmi suma sumb x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss int1_network

* Amplifier, inverting input on the a side
Xota sumb suma x1p x1n x1p x1n vcm ib ph1 ph1b ph2 ph2b rsti rstib vdd vss ota_core
.ends int1

* Second integrator
.subckt int2 x1p x1n vrefp vrefn vcm vcmi ib x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss
Xnetwork x1p x1n vrefp vrefn vcm vcmi suma sumb x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd vss int2_network

Xota sumb suma x2p x2n x2p x2n vcm ib ph1 ph1b ph2 ph2b rsti rstib vdd vss ota_core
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
