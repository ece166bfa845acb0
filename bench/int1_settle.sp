* First integrator settling of a 0.4 V differential step, with one phi2 stretched to 344 ns
* 32 cycles of reset come first, because from the operating point at slow the output common mode
* starts near 0.97 V. After 8 cycles it was still 0.4 V high and the step came out 5% short.
* KLU and a 10 GOhm shunt on every node give the operating point: the default solver fails on the
* clock generator, the switched-capacitor CMFB leaves nodes with no DC path, and with a 1 TOhm shunt
* the operating point at slow failed with NaN. The shunt draws at most 0.12 nA a node, which moves
* x1 by under 1 uV in the 344 ns of the stretched phase.
.option klu rshunt=1e10
.include ../spice/modulator.spice

.param vcm=0.55 vcmi=0.5 vstep=0.4
.param period=62.5n t0=1.5u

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
Vinp inp_src 0 pwl(0 {vcm} {t0+540n} {vcm} {t0+541n} {vcm+vstep})
Rinp inp_src inp 100
Vinn inn_src 0 pwl(0 {vcm} {t0+540n} {vcm} {t0+541n} {vcm-vstep})
Rinn inn_src inn 100

* Clock: 32 cycles in reset, cycle A from t0 + 500 ns, then cycle B whose phase 2 is held from
* t0 + 593.75 ns to t0 + 937.5 ns, where the running clock next rises. The hold passes a kit and2.
Vclk clk_run 0 pulse(0 {vdd} 0 0.1n 0.1n {period/2-0.1n} {period})
Vhold hold 0 pwl(0 {vdd} {t0+600n} {vdd} {t0+600.1n} 0 {t0+930n} 0 {t0+930.1n} {vdd})
Xhold clk_src clk_run hold vdd 0 sg13g2_and2_1
Xclkbuf clk clk_src vdd 0 sg13g2_buf_2

* Reset released early in phi1 of cycle A, bit forced high in A and low in B
Vrst rst_src 0 pwl(0 {vdd} {t0+505n} {vdd} {t0+505.1n} 0)
Xrstbuf rst rst_src vdd 0 sg13g2_buf_1
Vbit bit_src 0 pwl(0 {vdd} {t0+570n} {vdd} {t0+570.1n} 0)
Xbitbuf bit bit_src vdd 0 sg13g2_buf_1
* Power-down ends and the clock generator is enabled 10 ns in, so that the operating point sees the
* macro's defined power-down state and not the non-overlap loop, which is bistable while both phases
* are enabled. The bias then has the 32 reset cycles to start.
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Xenbuf en en_src vdd 0 sg13g2_buf_1
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xpdbuf pd pd_src vdd 0 sg13g2_buf_1

* First integrator, with the second as its load
Xbias pd ib1 ib2 vdd 0 bias
Xclock clk en bit rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd 0 clockgen
Xint1 inp inn x2p x2n vrefp vrefn vcm vcmi ib1 x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int1
Xint2 x1p x1n vrefp vrefn vcm vcmi ib2 x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int2
Xcomp x2p x2n cmp rst q qb vdd 0 comparator

.tran 0.5n {t0+945n}
.csparam t0c={t0}
.save v(x1p) v(x1n) v(dacn) v(ph2) v(vdd)

* Step window: from the DAC edge of cycle B to just before its phi2 ends
.control
run
let half = 0.5 * v(vdd)[0]
let t_dac = t0c + 580n
let t_end = t0c + 900n
let t_before = t0c + 590n
let t_after = t0c + 935n
meas tran dac_edge_s when v(dacn)=$&half rise=1 td=$&t_dac
meas tran ph2_end when v(ph2)=$&half fall=1 td=$&t_end
let phase_end_s = ph2_end - 1n
echo "phase_end_s = $&phase_end_s"
let x1 = v(x1p) - v(x1n)
meas tran x1_before find x1 at=$&t_before
meas tran x1_after find x1 at=$&t_after
wrdata x1.txt x1
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
.end
