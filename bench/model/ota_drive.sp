* First OTA core's output current against its input, fed by the bias cell's ib1 as in the macro
.include ../../spice/ota_core.spice
.include ../../spice/bias.spice

* bias cell, powered up; the second output feeds a copy of the OTA's reference diode
Vpd pd 0 0
Xbias pd ib ib_second vdd 0 bias
Xsecond ib_second ib_second 0 0 sg13_lv_nmos w=6.76u l=1u ng=2 as=2.298p ad=1.284p ps=14.88u pd=7.52u

.include ota_drive.inc
.end
