* Comparator offset from a slow differential ramp at 16 MHz

.param vcm=0.55 period=62.5n edge=150p
.param span=20m step=0.5m
.param start=200n cycles={2*span/step}
.param stop={start+cycles*period}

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

* differential ramp about vcm, one step per cycle, from an output-like source
Vinp inp_src 0 pwl(0 {vcm-span/2} {start} {vcm-span/2} {stop} {vcm+span/2})
Vinn inn_src 0 pwl(0 {vcm+span/2} {start} {vcm+span/2} {stop} {vcm-span/2})
Rinp inp_src inp 100
Rinn inn_src inn 100
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn cmp rst q qb vdd 0 comparator

* q loads: clock generator bit input and the pin buffer into a flip-flop
Xbit bitn q vdd 0 sg13g2_inv_1
Xpin bit q vdd 0 sg13g2_buf_4
Xcapture captured cmp bit vdd vdd 0 sg13g2_dfrbpq_1

.tran 1n {stop+period}
.save v(inp) v(inn) v(q) v(cmp)

* q rises once, so its integral gives the time of the flip with no measure
* that can fail. The deciding strobe is the last one before it, and the offset
* is taken half a step below the input at that strobe.
.meas tran q_area integ v(q) from={start} to={stop}
.meas tran strobe_first when v(cmp)={vdd/2} rise=1 td={start}
.meas tran flip_time param='stop - q_area / vdd'
.meas tran strobe_flip param='strobe_first + floor((flip_time - strobe_first) / period) * period'
.meas tran decision_ns param='(flip_time - strobe_flip) * 1e9'
.meas tran offset_found param='(-span + 2 * span * (strobe_flip - start) / (stop - start) - step / 2) * 1000'

* A flip in the first or last cycle means the offset lies outside the ramp,
* which is printed as 1000 mV rather than as the end of the ramp.
.meas tran offset_mv param='q_area < vdd * period || q_area > vdd * (stop - start - period) ? 1000 : offset_found'

.end
