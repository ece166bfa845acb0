* Whole macro waking from power-down: ready time, bias accuracy and output common mode after ready
* KLU and a 10 GOhm shunt on every node give the operating point: the default solver fails on the
* clock generator, the switched-capacitor CMFB leaves nodes with no DC path, and with a 1 TOhm shunt
* the operating point at slow failed with NaN on the bias and the references. The shunt draws at most
* 0.12 nA a node; at a virtual ground that is about 1e-5 of the full-scale charge of a cycle.
.option klu rshunt=1e10
.include macro_tran.inc
.include ../spice/macro.spice
.include ../spice/wakeup_cosim.spice

.param vcm=0.55 vcmi=0.5 vref=0.5 vin_fs=0.25
.param period=62.5n release=100n clock_stop=2.5u
.param ib1_design=10u

Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

Vrp vrp_src 0 {vcm+vref/2}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vcm-vref/2}
Rrn vrn_src vrefn 50
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Vcmi vcmi_src 0 {vcmi}
Rcmi vcmi_src vcmi 50
Vinp inp_src 0 {vcm+vin_fs*0.25}
Rinp inp_src inp 100
Vinn inn_src 0 {vcm-vin_fs*0.25}
Rinn inn_src inn 100

* Clock stops a few cycles after ready, so the 20 us that the final bias value waits for run quickly
Vclk clk_raw 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Vgate clk_gate 0 pwl(0 {vdd} {clock_stop} {vdd} {clock_stop+100p} 0)
Xclkgate clk_src clk_raw clk_gate drv 0 sg13g2_and2_1
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Xpdbuf pd pd_src drv 0 sg13g2_buf_1

Xdut inp inn vrefp vrefn vcm vcmi clk pd bit ready vdd 0 macro
Xcapture captured clk bit drv drv 0 sg13g2_dfrbpq_1

* The step may grow to 5 ns, because the 20 us after the clock stops carry no edges
.tran 1n 23u 0 5n
.save v(pd) v(ready) @n.xdut.xmod.xbias.xout1.nsg13_lv_pmos[ids]
.save v(xdut.xmod.x1p) v(xdut.xmod.x1n) v(xdut.xmod.x2p) v(xdut.xmod.x2n) v(xdut.xmod.ph1) v(xdut.xmod.ph2)

.csparam supply_v={vdd} ib1_design_a={ib1_design} vcm_v={vcm}

* All measures sit in the control block: ngspice fails on .meas param lines when a control block runs
.control
run
let half_supply = supply_v / 2
let half_design = ib1_design_a / 2
meas tran pd_fall when v(pd)=$&half_supply fall=1
meas tran ready_rise when v(ready)=$&half_supply rise=1
let ready_us = (ready_rise - pd_fall) * 1e6
echo "ready_us = $&ready_us"
let ib1 = abs(@n.xdut.xmod.xbias.xout1.nsg13_lv_pmos[ids])
meas tran ib1_ready find ib1 when v(ready)=$&half_supply rise=1
let final_time = ready_rise + 20u
meas tran ib1_final find ib1 at=$&final_time
* A bias below half of its design value, at ready or 20 us later, counts as 100 % error
let stuck = (ib1_ready lt half_design) or (ib1_final lt half_design)
if stuck
  let bias_error_pct = 100
else
  let bias_error_pct = 100 * abs(ib1_ready - ib1_final) / ib1_final
end
echo "bias_error_pct = $&bias_error_pct"

* Differential state of both integrators as reset ends
let x1 = v(xdut.xmod.x1p) - v(xdut.xmod.x1n)
let x2 = v(xdut.xmod.x2p) - v(xdut.xmod.x2n)
meas tran x1_ready find x1 when v(ready)=$&half_supply rise=1
meas tran x2_ready find x2 when v(ready)=$&half_supply rise=1
let x1_ready_mv = 1e3 * x1_ready
let x2_ready_mv = 1e3 * x2_ready
echo "x1_ready_mv = $&x1_ready_mv"
echo "x2_ready_mv = $&x2_ready_mv"

* Output common mode of both integrators, for the post script
echo "supply_v = $&supply_v"
echo "vcm_v = $&vcm_v"
let cm1 = (v(xdut.xmod.x1p) + v(xdut.xmod.x1n)) / 2
let cm2 = (v(xdut.xmod.x2p) + v(xdut.xmod.x2n)) / 2
wrdata cm.txt cm1 cm2 v(xdut.xmod.ph1) v(xdut.xmod.ph2) v(ready)
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
.end
