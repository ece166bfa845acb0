* OTA core open-loop gain in the first integrator's phase 2 load, fed by the bias cell as in the macro
.include ../spice/ota_core.spice
.include ../spice/bias.spice

* bias cell, powered up; the second output feeds a copy of the OTA's reference diode
Vpd pd 0 0
Xbias pd ib ib_second vdd 0 bias
Xsecond ib_second ib_second 0 0 sg13_lv_nmos w=6.76u l=1u ng=2 as=2.298p ad=1.284p ps=14.88u pd=7.52u

.control
let from_source = 0
compose currents values 0
.endc

.include ota_ac.inc
.end
