* Second OTA core open-loop gain in the second integrator's phase 2 load, fed by the bias cell's ib2
.include ../../spice/ota_core.spice
.include ../../spice/bias.spice
.include ../../spice/comparator.spice

* bias cell, powered up; the first output feeds a copy of the OTA's reference diode
Vpd pd 0 0
Xbias pd ib_first ib vdd 0 bias
Xfirst ib_first ib_first 0 0 sg13_lv_nmos w=6.76u l=1u ng=2 as=2.298p ad=1.284p ps=14.88u pd=7.52u

* x2 drives the comparator too, whose strobe stays low through phase 2
Xcomparator outp outn 0 0 q qb vdd 0 comparator

.control
let from_source = 0
compose currents values 0
.endc

* The model bench gives the load capacitors the second integrator's sides: Ci2, Cs2a, Cs2b in the
* place of Cr, and the first integrator's Cr, which samples x2, as the output load.
.include ../ota_ac.inc
.end
