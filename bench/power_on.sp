* Power-on reset pulse during a 10 us supply ramp, then supply ripple
.include ../spice/por.spice

.param ramp=10u settle=20u ripple=50m

* supply ramp with a burst of 1 MHz ripple 8 us after it
Vramp ramp 0 pwl(0 0 {ramp} {vdd} {ramp+8u} {vdd}
+ {ramp+8.25u} {vdd+ripple} {ramp+8.75u} {vdd-ripple} {ramp+9.25u} {vdd+ripple} {ramp+9.75u} {vdd-ripple}
+ {ramp+10.25u} {vdd+ripple} {ramp+10.75u} {vdd-ripple} {ramp+11.25u} {vdd+ripple} {ramp+11.75u} {vdd-ripple}
+ {ramp+12u} {vdd})
Rramp ramp supply 1

* reset pulse generator, on its own current sense
Vsense supply vdd_por 0
Xdut por vdd_por 0 por

* sequencer input stand-in and wire
Xload load_out por supply 0 sg13g2_buf_1
XWpor por 0 cparasitic c=20f

.tran 1n {ramp+settle}
.save v(por) v(supply) i(vsense)

* Both times come from integrals and maxima, which cannot fail. A missing
* pulse reads 0 ns, and one that never ends reads as the end of the run.
.meas tran por_high_s integ par('(v(por) > vdd/2) * (v(supply) > 0.6)') from=0 to={ramp+settle}
.meas tran por_last_s max par('time * (v(por) > vdd/2)') from=0 to={ramp+settle}
.meas tran por_current avg i(vsense) from={ramp+settle-2u} to={ramp+settle}
.meas tran por_pulse_ns param='por_high_s*1e9'
.meas tran por_end_us param='(por_last_s-ramp)*1e6'
.meas tran por_leak_na param='por_current*1e9'
.end
