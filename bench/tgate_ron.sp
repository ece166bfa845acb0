* On-resistance of the integrators' transmission gates over their signal range
* Each copy of a network has its phase pins held so that exactly one path joins the measured pin to
* the others, which all sit at the swept level with a 1 mV drop to the measured pin. This bench has no
* row of the specification; it prints the figures that doc/switches.md records.
* The capacitor plates behind open gates have no DC path, and without a shunt every point of the sweep
* fell back to a transient operating point. 1 TOhm draws under 1 pA against the 100 nA measured.
.option rshunt=1e12
.include ../spice/int1_network.spice
.include ../spice/int2_network.spice

Vdd vdd 0 {vdd}
Va a 0 0.55
Vb b a -1m

* input gate and DAC gate to vrefp
Xinput_dacp a a a a sp a a a a a a a 0 vdd vdd 0 0 vdd 0 vdd vdd 0 0 vdd 0 vdd vdd 0 int1_network
Vsp sp b 0
* input gate and DAC gate to vrefn
Xinput_dacn a a a a a sn a a a a a a 0 vdd vdd 0 0 vdd 0 vdd 0 vdd vdd 0 0 vdd vdd 0 int1_network
Vsn sn b 0
* both DAC gates, one path on each side
Xdacs a a a a sd a a a a a a a 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 int1_network
Vsd sd b 0
* first integrator, top-plate gate and virtual-ground gate, with the resonator's 1 um pair beside them
Xtop1 a a a a a a a a sv1 a a a vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 int1_network
Vsv1 sv1 b 0
* second integrator, top-plate gate and virtual-ground gate, both 32 um / 8 um
Xtop2 a a a a a a sv2 a a a vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 int2_network
Vsv2 sv2 b 0

.dc Va 0.3 0.8 0.01
.control
set num_threads=1
run
let path_dacp = 1m / abs(i(vsp))
let path_dacn = 1m / abs(i(vsn))
let path_dacs = 2m / abs(i(vsd))
let r_in = (path_dacp + path_dacn - path_dacs) / 2
let r_dacp = (path_dacp - path_dacn + path_dacs) / 2
let r_dacn = (path_dacn - path_dacp + path_dacs) / 2
let r_vg = 0.5m / abs(i(vsv2))
let r_vg1 = 1m / abs(i(vsv1)) - r_vg

* sampling gate over the whole input range, vcm +- 0.25 V
meas dc ron_input_max max r_in from=0.3 to=0.8
meas dc ron_input_at_vcm find r_in at=0.55

* virtual-ground gates at vcmi, and their worst within 50 mV of it
meas dc ron_vg_at_vcmi find r_vg at=0.5
meas dc ron_vg_max max r_vg from=0.45 to=0.55
meas dc ron_vg1_at_vcmi find r_vg1 at=0.5
meas dc ron_vg1_max max r_vg1 from=0.45 to=0.55

* DAC gates at the references, and the first integrator's phi2 path through them
meas dc ron_dacp_at_vrefp find r_dacp at=0.8
meas dc ron_dacn_at_vrefn find r_dacn at=0.3
let phi2_p = ron_dacp_at_vrefp + ron_vg1_at_vcmi
let phi2_n = ron_dacn_at_vrefn + ron_vg1_at_vcmi
echo "ron_phi2_p = $&phi2_p"
echo "ron_phi2_n = $&phi2_n"
* quit ends the batch run here; without it ngspice runs the netlist analysis a second time
quit
.endc
.end
