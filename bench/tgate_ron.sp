* Transmission-gate on-resistance over the signal range
.include ../spice/tgate.spice

.param vsig=0.55

Vdd vdd 0 {vdd}
Va a 0 {vsig}
Vb b a -1m

* One gate of each size, all at the same node voltage
Xsample a s1 vdd 0 vdd 0 tgate wn=4u wp=8u
Vs1 s1 b 0
Xvg a s2 vdd 0 vdd 0 tgate wn=8u wp=16u
Vs2 s2 b 0
Xdac a s3 vdd 0 vdd 0 tgate wn=8u wp=16u
Vs3 s3 b 0

.dc Va 0.3 0.8 0.01
.control
run
let r_sample = 1m / abs(i(vs1))
let r_vg = 1m / abs(i(vs2))
let r_dac = 1m / abs(i(vs3))
meas dc ron_sample_max max r_sample
meas dc ron_vg_max max r_vg
meas dc ron_dac_max max r_dac
wrdata ron.txt r_sample r_vg r_dac
.endc
.end
