* Whole macro held in power-down with the clock running, the sequencer as its stdcell netlist
* KLU and a 1 TOhm shunt on every node give the operating point: the default solver fails on the
* clock generator, and the switched-capacitor CMFB leaves nodes with no DC path. The shunt draws pA.
.option klu rshunt=1e12
.include macro_tran.inc
.include ../spice/macro.spice
.include ../build/synth/wakeup.spice

.param vcm=0.55 vcmi=0.5 vref=0.5 vin_fs=0.25
.param period=62.5n

Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

* References and input stay driven, as on a board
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

Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Vpd pd_src 0 {vdd}
Xpdbuf pd pd_src drv 0 sg13g2_buf_1

Xdut inp inn vrefp vrefn vcm vcmi clk pd bit ready vdd 0 macro
Xcapture captured clk bit drv drv 0 sg13g2_dfrbpq_1

.tran 1n {20*period}
.save i(vdd) i(v.xdut.xseq.vground)

* Average over the last ten cycles, whole periods so that clock-edge charge counts
.meas tran supply_current avg i(vdd) from={10*period} to={20*period}
.meas tran idd_ua param='-supply_current*1e6'

* The sequencer's own share, already part of idd_ua
.meas tran sequencer_current avg i(v.xdut.xseq.vground) from={10*period} to={20*period}
.meas tran sequencer_idd_na param='sequencer_current*1e9'
.end
