* First integrator settling of a 0.4 V differential step, with one phi2 stretched to 300 ns
* KLU and a 1 TOhm shunt on every node give the operating point: the default solver fails on the
* clock generator, and the switched-capacitor CMFB leaves nodes with no DC path. The shunt draws pA.
.option klu rshunt=1e12
.include ../spice/modulator.spice

.param vcm=0.55 vcmi=0.5 vstep=0.4
.param period=62.5n stretch=300n

* Supplies and references
* The bench reference sits at vcm +- 0.4 V so that Cs1/Ci1 = 0.25 makes a 0.4 V output step.
Vdd vdd 0 {vdd}
Vrp vrp_src 0 {vcm+vstep}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vcm-vstep}
Rrn vrn_src vrefn 50
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Vcmi vcmi_src 0 {vcmi}
Rcmi vcmi_src vcmi 50

* Input: zero in cycle A, +0.8 V differential in cycle B
Vinp inp_src 0 pwl(0 {vcm} 540n {vcm} 541n {vcm+vstep})
Rinp inp_src inp 100
Vinn inn_src 0 pwl(0 {vcm} 540n {vcm} 541n {vcm-vstep})
Rinn inn_src inn 100

* Clock: eight cycles in reset, cycle A, then cycle B whose low half lasts the stretch
Vclk clk_src 0 pwl(
+ 0 0 0.1n {vdd} 31.25n {vdd} 31.35n 0 62.5n 0 62.6n {vdd} 93.75n {vdd} 93.85n 0
+ 125n 0 125.1n {vdd} 156.25n {vdd} 156.35n 0 187.5n 0 187.6n {vdd} 218.75n {vdd} 218.85n 0
+ 250n 0 250.1n {vdd} 281.25n {vdd} 281.35n 0 312.5n 0 312.6n {vdd} 343.75n {vdd} 343.85n 0
+ 375n 0 375.1n {vdd} 406.25n {vdd} 406.35n 0 437.5n 0 437.6n {vdd} 468.75n {vdd} 468.85n 0
+ 500n 0 500.1n {vdd} 531.25n {vdd} 531.35n 0
+ 562.5n 0 562.6n {vdd} 593.75n {vdd} 593.85n 0
+ 893.75n 0 893.85n {vdd} 925n {vdd} 925.1n 0)
Xclkbuf clk clk_src vdd 0 sg13g2_buf_2

* Reset released early in phi1 of cycle A, bit forced high in A and low in B
Vrst rst_src 0 pwl(0 {vdd} 505n {vdd} 505.1n 0)
Xrstbuf rst rst_src vdd 0 sg13g2_buf_1
Vbit bit_src 0 pwl(0 {vdd} 570n {vdd} 570.1n 0)
Xbitbuf bit bit_src vdd 0 sg13g2_buf_1
Ven en_src 0 {vdd}
Xenbuf en en_src vdd 0 sg13g2_buf_1
Vpd pd 0 0

* First integrator, with the second as its load
Xbias pd ib1 ib2 vdd 0 bias
Xclock clk en bit rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd 0 clockgen
Xint1 inp inn x2p x2n vrefp vrefn vcm vcmi ib1 x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int1
Xint2 x1p x1n vrefp vrefn vcm vcmi ib2 x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int2
Xcomp x2p x2n cmp rst q qb vdd 0 comparator

.tran 0.5n 900n
.save v(x1p) v(x1n) v(dacn) v(ph2) v(vdd)

* Step window: from the DAC edge of cycle B to just before its phi2 ends
.control
run
let half = 0.5 * v(vdd)[0]
meas tran dac_edge_s when v(dacn)=$&half rise=1 td=580n
meas tran ph2_end when v(ph2)=$&half fall=1 td=850n
let phase_end_s = ph2_end - 1n
print phase_end_s
let x1 = v(x1p) - v(x1n)
meas tran x1_before find x1 at=590n
meas tran x1_after find x1 at=890n
wrdata x1.txt x1
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
.end
