* Supply current of each block while converting +0.25 of full scale, one supply a block
* KLU and the 10 GOhm shunts as in mod_dc, for the same operating point.
.option klu rshunt=1e10
.include macro_tran.inc
.include ../spice/modulator.spice
.include ../spice/por.spice

.param vin_fs=0.25 vcm=0.55 vcmi=0.5 vref=0.5
.param period=62.5n release=100n
.param count_from=2.0u count_to=4.0u

* One supply a block, bench drivers on their own rail
Vdd_bias vdd_bias 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_int1 vdd_int1 0 {vdd}
Vdd_int2 vdd_int2 0 {vdd}
Vdd_comp vdd_comp 0 {vdd}
Vdd_por vdd_por 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vdrv drv 0 {vdd}

* References, common modes and input, as in mod_dc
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

* Clock and power-down through kit drivers
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Xpdbuf pd pd_src drv 0 sg13g2_buf_1

* Wake-up sequencer and power-on pulse, wired as in spice/macro.spice
Aseqin [por pd clk] [dpor dpd dclk] seq_in
Aseq [dpor dpd dclk] [dready drst] seq_cosim
Aseqout [dready drst] [ready_drive rst_drive] seq_out
Xreadybuf ready ready_drive vdd_logic 0 sg13g2_buf_1
Xrstbuf rst rst_drive vdd_logic 0 sg13g2_buf_2
Xpor por vdd_por 0 por
XWpor por 0 cparasitic c=20f
XWready ready 0 cparasitic c=20f
XWrst rst 0 cparasitic c=40f
.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/wakeup.so"
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* The modulator's blocks, wired as in spice/modulator.spice
Xbias pd ib1 ib2 vdd_bias 0 bias
Xen en pd vdd_clock 0 sg13g2_inv_1
Xclock clk en q rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd_clock 0 clockgen
Xint1 inp inn x2p x2n vrefp vrefn vcm vcmi ib1 x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd_int1 0 int1
Xint2 x1p x1n vrefp vrefn vcm vcmi ib2 x2p x2n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd_int2 0 int2
Xcomp x2p x2n cmp rst q qb vdd_comp 0 comparator
Xout bit q vdd_logic 0 sg13g2_buf_4

* Phase and signal wiring, whose charge the clock generator and the comparator supply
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
XWbit bit 0 cparasitic c=30f

* Bit captured by a kit flip-flop, as in the user's logic
Xcapture captured clk bit drv drv 0 sg13g2_dfrbpq_1

.tran 1n {count_to}
.csparam count_from_s={count_from} release_s={release} half_v={vdd/2}
.save v(bit) v(clk) v(ready) i(vdd_bias) i(vdd_clock) i(vdd_int1) i(vdd_int2) i(vdd_comp) i(vdd_por) i(vdd_logic)

.meas tran supply_v param='vdd'
.meas tran vin_fs_used param='vin_fs'

* Averages over whole clock periods after ready
.meas tran bias_current avg i(vdd_bias) from={count_from} to={count_to}
.meas tran clock_current avg i(vdd_clock) from={count_from} to={count_to}
.meas tran int1_current avg i(vdd_int1) from={count_from} to={count_to}
.meas tran int2_current avg i(vdd_int2) from={count_from} to={count_to}
.meas tran comp_current avg i(vdd_comp) from={count_from} to={count_to}
.meas tran por_current avg i(vdd_por) from={count_from} to={count_to}
.meas tran logic_current avg i(vdd_logic) from={count_from} to={count_to}
.meas tran bias_ua param='-bias_current*1e6'
.meas tran clockgen_ua param='-clock_current*1e6'
.meas tran int1_ua param='-int1_current*1e6'
.meas tran int2_ua param='-int2_current*1e6'
.meas tran comparator_ua param='-comp_current*1e6'
.meas tran por_ua param='-por_current*1e6'
.meas tran buffers_ua param='-logic_current*1e6'
.meas tran total_ua param='-(bias_current+clock_current+int1_current+int2_current+comp_current+por_current+logic_current)*1e6'
.meas tran total_mw param='-(bias_current+clock_current+int1_current+int2_current+comp_current+por_current+logic_current)*vdd*1e3'
.meas tran window_cycles param='(count_to-count_from)/period'

.control
run
meas tran ready_at when v(ready)=$&half_v rise=1
let ready_us = (ready_at - release_s) * 1e6
echo "ready_us = $&ready_us"
* An average that starts before ready would take in the integrators' reset.
if ready_at > count_from_s
  echo "Error: ready rose after the averaging window had begun"
end
wrdata bits.txt v(bit) v(clk) v(ready)
quit
.endc
.end
