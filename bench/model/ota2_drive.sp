* Second OTA core's output current against its input, fed by the bias cell's ib2 as in the macro
.include ../../spice/ota_core.spice
.include ../../spice/bias.spice

* bias cell, powered up; the first output feeds a copy of the OTA's reference diode
Vpd pd 0 0
Xbias pd ib_first ib vdd 0 bias
Xfirst ib_first ib_first 0 0 sg13_lv_nmos w=6.76u l=1u ng=2 as=2.298p ad=1.284p ps=14.88u pd=7.52u

.include ota_drive.inc
.end
