* Whole macro converting a coherent -6 dBFS tone, 2048 cycles after ready
* KLU and the 10 GOhm shunts as in mod_dc, for the same operating point.
.option klu rshunt=1e10
.include macro_tran.inc
* A tighter reltol than the other whole-macro benches, because this record is 15 times longer than
* mod_dc's and one 'timestep too small' loses it all. The model bench's integrator run stopped that
* way at 1e-4 and ran through at 5e-5.
.option reltol=5e-5
.include ../spice/macro.spice
.include ../spice/wakeup_cosim.spice

.param level_fs=0.5 tone_bin=9 record=2048 skip=16
.param vcm=0.55 vcmi=0.5 vref=0.5
.param period=62.5n release=100n
.param tone_hz='tone_bin/(record*period)'
.param stop='release+(26+skip+record+2)*period'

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

* Tone, level_fs of the 0.5 V differential full scale, a whole number of periods in the record
Vinp inp_src 0 sin({vcm} {level_fs*0.25} {tone_hz})
Rinp inp_src inp 100
Vinn inn_src 0 sin({vcm} {-level_fs*0.25} {tone_hz})
Rinn inn_src inn 100

* Clock and power-down through kit drivers
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Xpdbuf pd pd_src drv 0 sg13g2_buf_1

Xdut inp inn vrefp vrefn vcm vcmi clk pd bit ready vdd 0 macro

* Bit captured by a kit flip-flop, as in the user's logic
Xcapture captured clk bit drv drv 0 sg13g2_dfrbpq_1

.tran 1n {stop}
.save v(bit) v(clk) v(ready)

.meas tran supply_v param='vdd'
.meas tran tone_hz_used param='tone_hz'
.meas tran level_fs_used param='level_fs'
.meas tran record_cycles param='record'
.meas tran skip_cycles param='skip'

.control
run
wrdata bits.txt v(bit) v(clk) v(ready)
quit
.endc
.end
