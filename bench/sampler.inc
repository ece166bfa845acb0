* First integrator with a forced bitstream and a 250 kHz tone, the body of the sampler decks
* The bit is forced from the loop equations run on ideal numbers in the control block, so x1 and x2
* stay in their working range. A bit that only alternates lets x1 integrate the tone to 2.5 times full
* scale at -6 dBFS, far past the OTA's output range. The post script fits the DAC's bits and the
* resonator's x2 out of the increments, together with the tone and its harmonics.
* KLU and a 10 GOhm shunt on every node give the operating point, as in int1_settle.
.option klu rshunt=1e10
.include macro_tran.inc
* reltol of 5e-5: at the whole-macro benches' 1e-4 this run stopped with 'timestep too small' at slow.
.option reltol=5e-5
.include ../spice/modulator.spice

.param level_fs=0.5 vcm=0.55 vcmi=0.5 vref=0.5 tone=250k
.param period=62.5n reset_cycles=12 lead_cycles=2 record_cycles=64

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

* Clock, reset, power-down and the forced bit through kit drivers
* The clock generator is enabled 10 ns in, so that the operating point sees the power-down state.
* Reset ends 5 ns into phase 1 of the first recorded cycle, as the sequencer releases it.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Xenbuf en en_src drv 0 sg13g2_buf_1
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xpdbuf pd pd_src drv 0 sg13g2_buf_1
Vrst rst_src 0 pwl(0 {vdd} {reset_cycles*period+5n} {vdd} {reset_cycles*period+5.1n} 0)
Xrstbuf rst rst_src drv 0 sg13g2_buf_1
Vbit bit_src 0 pwl(0 0 1u 0)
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

.csparam level={level_fs}
.csparam tone_hz={tone}
.csparam cycle={period}
.csparam reset={reset_cycles}
.csparam lead={lead_cycles}
.csparam record={record_cycles}
.csparam supply={vdd}
.csparam full_scale={vref}
.save v(x1p) v(x1n) v(x2p) v(x2n) v(dacp) v(ph1)

.control
set num_threads=1

* Forced bits from the ideal loop
* Each cycle samples the tone at the end of its phase 1, and its bit changes 8 ns into that phase.
* The first decision after reset is a zero, as the comparator's latch gives it.
let cycles = lead + record + 1
let points = vector(4 * cycles + 2)
let points[0] = 0
let points[1] = 0
let ideal1 = 0
let ideal2 = 0
let level_now = 0
let k = 0
while k lt cycles
  let sampled = level * sin(2 * pi * tone_hz * ((reset + k) * cycle + cycle / 2))
  let decision = -1
  if ideal2 gt 0
    let decision = 1
  end
  let change = (reset + k) * cycle + 8n
  let points[4 * k + 2] = change
  let points[4 * k + 3] = level_now
  let level_now = supply * (decision + 1) / 2
  let points[4 * k + 4] = change + 0.1n
  let points[4 * k + 5] = level_now
  let next1 = ideal1 + 0.25 * (sampled - decision) - 0.006 * ideal2
  let ideal2 = ideal2 + 0.5 * ideal1 - 0.25 * decision
  let ideal1 = next1
  let k = k + 1
end
alter @vbit[pwl] = points

let stop = (reset + cycles) * cycle
tran 1n $&stop
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
if split
  let across = v(xint1.xnetwork.ba) - v(xint1.xnetwork.ta) - v(xint1.xnetwork.bb) + v(xint1.xnetwork.tb)
  wrdata sampling.txt x1 x2 v(dacp) v(ph1) across
else
  wrdata sampler.txt x1 x2 v(dacp) v(ph1)
end

* The record starts in phase 2 of the last lead cycle. x1 is read as phase 1 ends, when the second
* integrator has sampled it and the first OTA has had phase 1 to finish its step, as the loop sees it.
let start = (reset + lead - 1) * cycle + cycle / 2
let periods = 1 / (tone_hz * cycle)
echo "supply_v = $&supply"
echo "level_fs_used = $&level"
echo "full_scale_v = $&full_scale"
echo "tone_hz_used = $&tone_hz"
echo "record_start_s = $&start"
echo "tone_cycles = $&periods"
echo "record_cycles = $&record"
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
