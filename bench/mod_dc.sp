* Whole macro converting a DC input, 128 cycles after ready
* KLU and a 10 GOhm shunt on every node give the operating point: the default solver fails on the
* clock generator, the switched-capacitor CMFB leaves nodes with no DC path, and with a 1 TOhm shunt
* the operating point at slow failed with NaN on the bias and the references. The shunt draws at most
* 0.12 nA a node; at a virtual ground that is about 1e-5 of the full-scale charge of a cycle.
.option klu rshunt=1e10
.include macro_tran.inc
.include ../spice/macro.spice
.include ../spice/wakeup_cosim.spice

.param vin_fs=0.25 vcm=0.55 vcmi=0.5 vref=0.5
.param period=62.5n release=100n
.param count_from=2.0u count_to=10.0u

* Supplies: the macro alone on vdd, bench drivers on their own rail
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

* Input, vin_fs of the 0.5 V differential full scale
Vinp inp_src 0 {vcm+vin_fs*0.25}
Rinp inp_src inp 100
Vinn inn_src 0 {vcm-vin_fs*0.25}
Rinn inn_src inn 100

* Clock and power-down through kit drivers
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Xpdbuf pd pd_src drv 0 sg13g2_buf_1

Xdut inp inn vrefp vrefn vcm vcmi clk pd bit ready vdd 0 macro

* Bit captured by a kit flip-flop, as in the user's logic
Xcapture captured clk bit drv drv 0 sg13g2_dfrbpq_1

.tran 1n {count_to}
.save v(bit) v(clk) v(ready) i(vdd)

.meas tran supply_v param='vdd'
.meas tran vin_fs_used param='vin_fs'
.meas tran ready_at when v(ready)='vdd/2' rise=1
.meas tran supply_current avg i(vdd) from={count_from} to={count_to}
.meas tran power_mw param='-supply_current*vdd*1e3'

.control
run
wrdata bits.txt v(bit) v(clk) v(ready)
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
.end
