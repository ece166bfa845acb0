* First integrator open loop, driven by a tone and by the bits that the model computed for it
* The second integrator and the comparator load it as in the macro. drive.inc, written by the model
* bench, holds the tone, the cycle counts and the bit source.
* KLU and a 10 GOhm shunt on every node give the operating point, as in the sampler bench.
.option klu rshunt=1e10
.include ../macro_tran.inc
* A tighter reltol than the whole-macro benches. Both stopped with 'timestep too small' at slow once:
* 1e-4 in the 43rd cycle, and 5e-5 in the 62nd with the model fault's tenth of Cs1 and the gates'
* junctions. 3e-5 ran through both and costs about a fifth more time.
.option reltol=3e-5
.include ../../spice/modulator.spice

.param vcm=0.55 vcmi=0.5 vref=0.5
.param period=62.5n
.include drive.inc

* Supplies: the integrators on vdd, bench drivers on their own rail
Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

* References and common modes
Vrp vrp_src 0 {vcm+vref/2}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vcm-vref/2}
Rrn vrn_src vrefn 50
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Vcmi vcmi_src 0 {vcmi}
Rcmi vcmi_src vcmi 50

* Tone, level_fs of the 0.5 V differential full scale
Vinp inp_src 0 sin({vcm} {level_fs*vref/2} {tone})
Rinp inp_src inp 100
Vinn inn_src 0 sin({vcm} {-level_fs*vref/2} {tone})
Rinn inn_src inn 100

* Clock, reset and power-down through kit drivers; the bit source comes from drive.inc
* Reset ends 5 ns into phase 1 of the first compared cycle, as the sequencer releases it.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Xenbuf en en_src drv 0 sg13g2_buf_1
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xpdbuf pd pd_src drv 0 sg13g2_buf_1
Vrst rst_src 0 pwl(0 {vdd} {reset_cycles*period+5n} {vdd} {reset_cycles*period+5.1n} 0)
Xrstbuf rst rst_src drv 0 sg13g2_buf_1
Xbitbuf bit bit_src drv 0 sg13g2_buf_1

* First integrator, with the second and the comparator as its load
Xbias pd ib1 ib2 vdd 0 bias
Xclock clk en bit rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd 0 clockgen
Xint1 inp inn x2p x2n vrefp vrefn vcm vcmi ib1 x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int1
Xint2 x1p x1n vrefp vrefn vcm vcmi ib2 x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int2
Xcomp x2p x2n cmp rst q qb vdd 0 comparator

* Phase wiring, as the modulator estimates it
XWph1 ph1 0 cparasitic c=60f
XWph1b ph1b 0 cparasitic c=60f
XWph1d ph1d 0 cparasitic c=60f
XWph1db ph1db 0 cparasitic c=60f
XWph2 ph2 0 cparasitic c=60f
XWph2b ph2b 0 cparasitic c=60f
XWph2d ph2d 0 cparasitic c=60f
XWph2db ph2db 0 cparasitic c=60f
XWdacp dacp 0 cparasitic c=40f
XWdacpb dacpb 0 cparasitic c=40f
XWdacn dacn 0 cparasitic c=40f
XWdacnb dacnb 0 cparasitic c=40f
XWx2p x2p 0 cparasitic c=20f
XWx2n x2n 0 cparasitic c=20f

* A 0.5 ns step limit: without it the run at fast_low stopped with 'timestep too small' at node vrefp
* in the 69th cycle, and a reltol of 3e-5 in its place ran through but took longer.
.tran 1n {(reset_cycles+compared_cycles+1)*period} 0 0.5n
.save v(x1p) v(x1n) v(x2p) v(x2n) v(ph2)

.control
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata integrator.txt x1 x2 v(ph2)
quit
.endc
.end
