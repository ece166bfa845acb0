* On-resistance of each transmission gate of the modulator over its own signal range
* Every gate is the size drawn in spice/modulator.spice. The plan's budgets at slow:
* each sampling gate under 2 kOhm over the whole input range, and the DAC gate plus the
* virtual-ground gate together under 500 Ohm in phi2. This bench has no row of the
* specification; it prints the figures that doc/switches.md records.
.include ../spice/tgate.spice

Vdd vdd 0 {vdd}
Va a 0 0.55
Vb b a -1m

* Input and x1 sampling gates, the second integrator's vcm gate and the first integrator's reset
* gates: 16 um / 32 um
Xin a s1 vdd 0 vdd 0 tgate wn=16u wp=32u
Vs1 s1 b 0
* Top-plate gates, and the second integrator's virtual-ground gates, at vcmi: 32 um / 8 um
Xvg a s2 vdd 0 vdd 0 tgate wn=32u wp=8u
Vs2 s2 b 0
* The first integrator's virtual-ground gates: 64 um / 32 um
Xvg1 a s5 vdd 0 vdd 0 tgate wn=64u wp=32u
Vs5 s5 b 0
* DAC gate to vrefp, PMOS-heavy: 8 um / 48 um
Xdacp a s3 vdd 0 vdd 0 tgate wn=8u wp=48u
Vs3 s3 b 0
* DAC gate to vrefn, NMOS-heavy: 24 um / 8 um
Xdacn a s4 vdd 0 vdd 0 tgate wn=24u wp=8u
Vs4 s4 b 0

.dc Va 0.3 0.8 0.01
.control
set num_threads=1
run
let r_in = 1m / abs(i(vs1))
let r_vg = 1m / abs(i(vs2))
let r_dacp = 1m / abs(i(vs3))
let r_dacn = 1m / abs(i(vs4))
let r_vg1 = 1m / abs(i(vs5))
* Sampling gate over the whole input range, vcm +- 0.25 V
meas dc ron_input_max max r_in from=0.3 to=0.8
meas dc ron_input_at_vcm find r_in at=0.55
* Virtual-ground gate at vcmi, and its worst within 50 mV of it
meas dc ron_vg_at_vcmi find r_vg at=0.5
meas dc ron_vg_max max r_vg from=0.45 to=0.55
meas dc ron_vg1_at_vcmi find r_vg1 at=0.5
meas dc ron_vg1_max max r_vg1 from=0.45 to=0.55
* DAC gates at the references (vcm +- 0.25 V)
meas dc ron_dacp_at_vrefp find r_dacp at=0.8
meas dc ron_dacn_at_vrefn find r_dacn at=0.3
* The first integrator's phi2 charge path: DAC gate in series with its virtual-ground gate
let phi2_p = ron_dacp_at_vrefp + ron_vg1_at_vcmi
let phi2_n = ron_dacn_at_vrefn + ron_vg1_at_vcmi
echo "ron_phi2_p = $&phi2_p"
echo "ron_phi2_n = $&phi2_n"
wrdata ron.txt r_in r_vg r_dacp r_dacn r_vg1
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
.end
