* OTA core open-loop gain in the first integrator's phase 2 load, over the bias cell's currents
.include ../spice/ota_core.spice

* The bias cell is not part of this configuration, so every corner runs at each of the currents that
* the bias cell gives the first OTA at slow, typical, fast_low and fast (startup bench, schematic).
Iref vdd ib 10u

.control
let from_source = 1
compose currents values 6.3e-6 10e-6 13.4e-6 14.4e-6
.endc

.include ota_ac.inc
.end
