* Power-on reset pulse
*
* The delay lags the supply ramp, so a pulse needs a ramp (0 to vdd) faster
* than about 50 us at ff, -40 C and 70 us at the fast corner. Slower supplies
* must hold pd high until they have settled.
*
* The delay node keeps 0.1 to 0.3 V for a millisecond or more after vdd is
* removed. A restart with that charge left gives a shorter pulse at 27 C and
* above, and may give none at -40 C (ss, 1 ms off).
.subckt por por vdd vss

* charge path
* Minimum-width 10 um PMOS with the gate at vss give tens of megohms in a
* small area. They carry nothing below |Vtp|, which keeps the delay node low
* through the first half of the ramp.
XPc1 vdd vss charge1 vdd sg13_lv_pmos w=0.15u l=10u
XPc2 charge1 vss charge2 vdd sg13_lv_pmos w=0.15u l=10u
XPc3 charge2 vss charge3 vdd sg13_lv_pmos w=0.15u l=10u
XPc4 charge3 vss charge4 vdd sg13_lv_pmos w=0.15u l=10u
XPc5 charge4 vss charge5 vdd sg13_lv_pmos w=0.15u l=10u
XPc6 charge5 vss charge6 vdd sg13_lv_pmos w=0.15u l=10u
XPc7 charge6 vss charge7 vdd sg13_lv_pmos w=0.15u l=10u
XPc8 charge7 vss charge8 vdd sg13_lv_pmos w=0.15u l=10u
XPc9 charge8 vss charge9 vdd sg13_lv_pmos w=0.15u l=10u
XPc10 charge9 vss delay vdd sg13_lv_pmos w=0.15u l=10u

* delay capacitor
* MIM rather than a MOS gate, because 100 um2 of thin oxide leaks tens of nA
* at 85 C and would hold the node below its trip level.
XCdelay delay vss cap_cmim w=15u l=15u
XWdelay delay vss cparasitic c=5f

* level detector
* The 1u/0.13u PMOS overpowers the 0.15u/1u NMOS until delay is within about
* |Vtp| of vdd. A fast corner charges the node sooner but must take it
* higher, which keeps the end of the pulse within 1.5 us over the corners.
XN1 trip delay vss vss sg13_lv_nmos w=0.15u l=1u
XP1 trip delay vdd vdd sg13_lv_pmos w=1u l=0.13u
XWtrip trip vss cparasitic c=1f

* keeper
* Pulls delay to vdd once trip falls, so ripple cannot bring it back near
* the trip level. It is kept weak so that P1 still wins at power-up.
XPkeep delay trip vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* output buffer
* Minimum devices, since por drives one gate. The long pull-up only has to
* follow the ramp and leaks less at 85 C.
XN2 tripb trip vss vss sg13_lv_nmos w=0.15u l=0.13u
XP2 tripb trip vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XN3 por tripb vss vss sg13_lv_nmos w=0.3u l=0.13u
XP3 por tripb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
.ends por
