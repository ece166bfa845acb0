* Two-phase non-overlapping clock generator

* Phase driver pair from an active-low node. The true side has one more small
* inverter, so yb leads y by one inv_1 delay.
* In power-down every y is low and every yb high. The devices that are off then take
* their supply through a PMOS header or their ground through an NMOS footer, which cuts
* their leakage while each output stays held by its on device. The inverters are written
* out with the stdcells' sizes because a stdcell ties its bulk to its supply pin, and an
* NMOS bulk on a gated ground cannot be drawn on the common substrate. Only the edges
* that turn a switch on pass the header or footer, so the non-overlap gaps can only grow.
.subckt clockgen_driver an y yb enb en vdd vss

* true side, inv_1, inv_4 and inv_16
xt1n at an vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xt1p at an vdd_gated vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xt2n ad at vss_gated vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u $ fanout of about 4 into the last stage
xt2p ad at vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u
xt3n y ad vss vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25p as=2.472p pd=17.92u ps=20u $ pulls 0.4 pF down in about 0.2 ns at slow
xt3p y ad vdd_gated vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405p as=3.741p pd=24u ps=26.84u

* complement side, inv_4 and inv_16
xc1n bd an vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u
xc1p bd an vdd_gated vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u
xc2n yb bd vss_gated vss sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=2.25p as=2.472p pd=17.92u ps=20u
xc2p yb bd vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=3.405p as=3.741p pd=24u ps=26.84u

* power-down header and footer
* Each is as wide as the inv_16 device behind it, which draws up to 2.3 mA on its edge at
* slow (6 mA at fast). The rise of ph1 at slow then takes 0.40 ns instead of 0.23 ns, and
* the gated rail dips by about 0.18 V at typical. When off, the gated node moves only about
* 60 mV before the switch's own leakage matches the stack's, so a driver leaks about a
* quarter of what it did. A wider switch leaks more itself and a narrower one slows the
* edges further. Both stay at minimum length, since longer sg13_lv devices leak more per um.
xhead vdd_gated enb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
xfoot vss_gated en vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* wire loads
xwire1 at vss cparasitic c=1f
xwire2 ad vss cparasitic c=3f
xwire3 bd vss cparasitic c=3f
xwire4 vdd_gated vss cparasitic c=5f
xwire5 vss_gated vss cparasitic c=3f
.ends clockgen_driver

.subckt clockgen clk en bit rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd vss

* clock input, gated by en
* en low holds both phase gates off, so every phase, cmp and the DAC phases
* stay low, the complements stay high and clk no longer toggles anything.
xclkn clkn clk en vdd vss sg13g2_nand2_1
xclkp clkp clkn vdd vss sg13g2_inv_1

* phase 1 while clk is high, phase 2 while it is low
xs1 s1n clkp en f1 vdd vss sg13g2_nand3_1
xs2 s2n clkn en f2 vdd vss sg13g2_nand3_1

* non-overlap feedback
* Each phase waits for the other side's delayed phase to fall, sensed at the
* loaded output net so that the real edge is waited for. The two delay cells
* set the gap to about 1 ns at typical.
xf1a g1a ph2d vdd vss sg13g2_inv_1
xf1b g1b g1a vdd vss sg13g2_dlygate4sd2_1 $ about 0.2 ns
xf1c f1 g1b vdd vss sg13g2_dlygate4sd3_1 $ about 0.35 ns
xf2a g2a ph1d vdd vss sg13g2_inv_1
xf2b g2b g2a vdd vss sg13g2_dlygate4sd2_1
xf2c f2 g2b vdd vss sg13g2_dlygate4sd3_1

* bottom-plate delay
* The delayed phases and the DAC phases all pass one nand2, so dacp and dacn
* keep the timing of ph2d.
xe1 e1 s1n vdd vss sg13g2_inv_1
xe2 e2 s2n vdd vss sg13g2_inv_1
xd1 d1 e1 vdd vss sg13g2_dlygate4sd3_1 $ ph1d trails ph1 by 0.37 to 0.6 ns over the corners
xd2 d2 e2 vdd vss sg13g2_dlygate4sd3_1
xq1 q1n d1 vdd vdd vss sg13g2_nand2_1
xq2 q2n d2 vdd vdd vss sg13g2_nand2_1

* DAC select
* bit moves only in phase 1, while d2 is low, so the DAC phases cannot glitch.
xbitn bitn bit vdd vss sg13g2_inv_1
xbitp bitp bitn vdd vss sg13g2_inv_1
xqp qpn d2 bitp vdd vss sg13g2_nand2_1
xqn qnn d2 bitn vdd vss sg13g2_nand2_1

* phase drivers
* gate_off is high and gate_on low in power-down
xgate1 gate_off en vdd vss sg13g2_inv_2
xgate2 gate_on gate_off vdd vss sg13g2_inv_2
xph1 s1n ph1 ph1b gate_off gate_on vdd vss clockgen_driver
xph2 s2n ph2 ph2b gate_off gate_on vdd vss clockgen_driver
xph1d q1n ph1d ph1db gate_off gate_on vdd vss clockgen_driver
xph2d q2n ph2d ph2db gate_off gate_on vdd vss clockgen_driver
xdacp qpn dacp dacpb gate_off gate_on vdd vss clockgen_driver
xdacn qnn dacn dacnb gate_off gate_on vdd vss clockgen_driver

* comparator strobe, aligned with ph1, and held off in reset
* rst is taken by a latch that is open in phase 2 only (rl is its inverted output), so
* the strobe also stays off in the first phase 1 after rst falls (rst falls on a rising
* clk edge). While rst is high the integrators are shorted and x2 is exactly zero, and
* so it still is in that first phase 1. Without this gate the comparator was strobed on a
* tie every cycle of the reset, and the first decision after reset was a tie too. Now the
* SR latch's reset value (q low) is the first decision, and x2 has moved by a quarter of
* the reference before the first strobe.
xrl rlq rl rstn e2 en vdd vss sg13g2_dlhr_1 $ takes rst inverted while phase 2 runs, holds through phase 1; cleared by en low, so rl is high in power-down
xcmp1 c1 s1n rl vdd vss sg13g2_nor2_1 $ ph1 and not rl
xcmp2 c2 c1 vdd vss sg13g2_inv_2

* last stage, an inv_4 that drives only the comparator clock input
* cmp is low in power-down, so its pull-up takes its supply through a header as wide as
* itself, as in the phase drivers.
xcmp3n cmp c2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u
xcmp3p cmp c2 vdd_strobe vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u
xhead_cmp vdd_strobe gate_off vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xw12 vdd_strobe vss cparasitic c=2f

* integrator reset, also held while en is low
* The phases keep running while rst is high. The shorted integrators then take
* the normal sampling charge, and the first cycle after rst starts in step.
xrstn rstn rst vdd vss sg13g2_inv_1
xrq rq rstn en vdd vss sg13g2_nand2_1
xrt1 rt1 rq vdd vss sg13g2_inv_2
xrb1 rb1 rq vdd vss sg13g2_inv_1
xrb2 rb2 rb1 vdd vss sg13g2_inv_2

* last stages, inv_8 each, since the reset switches are smaller than the phase switches
* rsti is high and rstib low in power-down, so the off device of each takes its ground or
* supply through a switch as wide as itself, as in the phase drivers.
xrt2n rsti rt1 vss_reset vss sg13_lv_nmos w=5.92u l=0.13u ng=8 ad=1.125p as=1.347p pd=8.96u ps=11.04u
xrt2p rsti rt1 vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8 ad=1.702p as=2.038p pd=12u ps=14.84u
xfoot_rst vss_reset gate_on vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xrb3n rstib rb2 vss vss sg13_lv_nmos w=5.92u l=0.13u ng=8 ad=1.125p as=1.347p pd=8.96u ps=11.04u
xrb3p rstib rb2 vdd_reset vdd sg13_lv_pmos w=8.96u l=0.13u ng=8 ad=1.702p as=2.038p pd=12u ps=14.84u
xhead_rst vdd_reset gate_off vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xw13 vss_reset vss cparasitic c=2f
xw14 vdd_reset vss cparasitic c=2f

* wire loads
xw1 clkn vss cparasitic c=2f
xw2 clkp vss cparasitic c=2f
xw3 s1n vss cparasitic c=3f
xw4 s2n vss cparasitic c=3f
xw5 d2 vss cparasitic c=3f
xw6 bitn vss cparasitic c=2f
xw7 bitp vss cparasitic c=2f
xw8 f1 vss cparasitic c=2f
xw9 f2 vss cparasitic c=2f
xw10 rq vss cparasitic c=2f
xw11 rl vss cparasitic c=2f

.ends clockgen
