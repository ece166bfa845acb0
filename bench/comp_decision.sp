* Comparator decision time for 1 mV, strobe to the bit settled at the SR latch

.param vcm=0.55 period=62.5n edge=150p half=0.5m
.param start=225n

Vdd vdd 0 {vdd}

* strobe through the same inv_4 that drives cmp in the clock generator
Vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk_in 50
Xclk1 clk_mid clk_in vdd 0 sg13g2_inv_1
Xclk2 clk_drv clk_mid vdd 0 sg13g2_inv_2
Xclk3 cmp clk_drv vdd 0 sg13g2_inv_4

* rst holds the latch for the first cycles
Vrst rst_src 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
Rrst rst_src rst_in 50
Xrst rst rst_in vdd 0 sg13g2_buf_1

* +1 mV, then -1 mV, then +1 mV, each set 25 ns before its strobe while the latch is precharged
Vinp inp_src 0 pwl(0 {vcm-half} {start} {vcm-half} {start+1n} {vcm+half} {start+period} {vcm+half}
+ {start+period+1n} {vcm-half} {start+2*period} {vcm-half} {start+2*period+1n} {vcm+half})
Vinn inn_src 0 pwl(0 {vcm+half} {start} {vcm+half} {start+1n} {vcm-half} {start+period} {vcm-half}
+ {start+period+1n} {vcm+half} {start+2*period} {vcm+half} {start+2*period+1n} {vcm-half})
Rinp inp_src inp 100
Rinn inn_src inn 100
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn cmp rst q qb vdd 0 comparator

* q loads: clock generator bit input and the pin buffer
Xbit bitn q vdd 0 sg13g2_inv_1
Xpin bit q vdd 0 sg13g2_buf_4
Cbit bit 0 30f

.tran 10p {start+3*period}
.save v(cmp) v(q)

* the first strobe after start decides +1 mV, the second -1 mV
.meas tran strobe_rise when v(cmp)={vdd/2} rise=1 td={start}
.meas tran q_high when v(q)={0.9*vdd} rise=1 td={start}
.meas tran strobe_second when v(cmp)={vdd/2} rise=2 td={start}
.meas tran q_low when v(q)={0.1*vdd} fall=1 td={start}
.meas tran rise_ns param='(q_high - strobe_rise) * 1e9'
.meas tran fall_ns param='(q_low - strobe_second) * 1e9'
.meas tran time_ns param='max(rise_ns, fall_ns)'

.end
