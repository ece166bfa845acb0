* Power-down supply current of each block, with the macro's own wiring split onto one supply a block
* KLU and a 1 TOhm shunt on every node give the operating point, as in the powerdown bench.
.option klu rshunt=1e12
.include macro_tran.inc
.include ../spice/modulator.spice
.include ../spice/por.spice

.param vcm=0.55 vcmi=0.5 vref=0.5 vin_fs=0.25
.param period=62.5n

* One supply a block
Vdd_bias vdd_bias 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_int1 vdd_int1 0 {vdd}
Vdd_int2 vdd_int2 0 {vdd}
Vdd_comp vdd_comp 0 {vdd}
Vdd_por vdd_por 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vdrv drv 0 {vdd}

* References and input, as in the powerdown bench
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

* The sequencer holds rst high in power-down; its stdcell netlist is not in this bench
Vrst rst_src 0 {vdd}
Xrstbuf rst rst_src vdd_logic 0 sg13g2_buf_2

* The macro's blocks, wired as in spice/modulator.spice and spice/macro.spice
Xbias pd ib1 ib2 vdd_bias 0 bias
Xen en pd vdd_clock 0 sg13g2_inv_1
Xclock clk en q rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd_clock 0 clockgen
Xint1 inp inn x2p x2n vrefp vrefn vcm vcmi ib1 x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd_int1 0 int1
Xint2 x1p x1n vrefp vrefn vcm vcmi ib2 x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd_int2 0 int2
Xcomp x2p x2n cmp rst q qb vdd_comp 0 comparator
Xout bit q vdd_logic 0 sg13g2_buf_4
Xpor por vdd_por 0 por
Xreadybuf ready 0 vdd_logic 0 sg13g2_buf_1
Xcapture captured clk bit drv drv 0 sg13g2_dfrbpq_1

.tran 1n {20*period}
.save i(vdd_bias) i(vdd_clock) i(vdd_int1) i(vdd_int2) i(vdd_comp) i(vdd_por) i(vdd_logic)

* Averages over the last ten cycles
.meas tran bias_current avg i(vdd_bias) from={10*period} to={20*period}
.meas tran clock_current avg i(vdd_clock) from={10*period} to={20*period}
.meas tran int1_current avg i(vdd_int1) from={10*period} to={20*period}
.meas tran int2_current avg i(vdd_int2) from={10*period} to={20*period}
.meas tran comp_current avg i(vdd_comp) from={10*period} to={20*period}
.meas tran por_current avg i(vdd_por) from={10*period} to={20*period}
.meas tran logic_current avg i(vdd_logic) from={10*period} to={20*period}
.meas tran bias_na param='-bias_current*1e9'
.meas tran clockgen_na param='-clock_current*1e9'
.meas tran int1_na param='-int1_current*1e9'
.meas tran int2_na param='-int2_current*1e9'
.meas tran comparator_na param='-comp_current*1e9'
.meas tran por_na param='-por_current*1e9'
.meas tran buffers_na param='-logic_current*1e9'
.meas tran total_ua param='-(bias_current+clock_current+int1_current+int2_current+comp_current+por_current+logic_current)*1e6'
.end
