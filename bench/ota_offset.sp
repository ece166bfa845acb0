* OTA core input offset in unity feedback
.include ../spice/ota_core.spice
.include ../spice/bias.spice

.param vcm=0.55 vcmi=0.5
.param period=62.5n edge=150p

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 50

* bias cell, powered up; the second output feeds a copy of the OTA's reference diode
Vpd pd 0 0
Xbias pd ib ib_second vdd 0 bias
Xsecond ib_second ib_second 0 0 sg13_lv_nmos w=6.76u l=1u ng=2 as=2.298p ad=1.284p ps=14.88u pd=7.52u

* two phases, 1 ns apart, starting in phase 2
Vph1 ph1_source 0 PULSE(0 {vdd} 31.15n {edge} {edge} 29.9n {period})
Vph1b ph1b_source 0 PULSE({vdd} 0 31.15n {edge} {edge} 29.9n {period})
Vph2 ph2_source 0 PULSE({vdd} 0 30n {edge} {edge} 32.2n {period})
Vph2b ph2b_source 0 PULSE(0 {vdd} 30n {edge} {edge} 32.2n {period})
Rph1 ph1_source ph1 100
Rph1b ph1b_source ph1b 100
Rph2 ph2_source ph2 100
Rph2b ph2b_source ph2b 100

* unity feedback, each output to the opposite input, moved down by vcm - vcmi so that the inputs sit at vcmi
Xcore inp inn outp outn outp outn vcm ib ph1 ph1b ph2 ph2b 0 vdd vdd 0 ota_core
Vshiftp outp inn {vcm-vcmi}
Vshiftn outn inp {vcm-vcmi}

* the next stage's sampling capacitors
XCloadp outp vcm cap_cmim w=18.2u l=18.2u
XCloadn outn vcm cap_cmim w=18.2u l=18.2u

* Starting point: cmc follows the output CM through a battery and 1 GOhm, as the settled CMFB holds it,
* and each output hangs on vcm through 1 GOhm. Without the pull-ups the operating point can settle with
* inputs, recycled currents and outputs all near 0 V, which unity feedback allows.
Vbatteryp outp batteryp 0.2
Vbatteryn outn batteryn 0.2
Rbatteryp batteryp xcore.cmc 1g
Rbatteryn batteryn xcore.cmc 1g
Rpullp vcm outp 1g
Rpulln vcm outn 1g
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcmi} v(inn)={vcmi}

.control
let tend = 40 * 62.5e-9 + 29e-9
let tstart = tend - 62.5e-9
let tbefore = tend - 4 * 62.5e-9
let drift = 0

* start at the CMFB's own target, vcm - vbcm across the sense capacitors
op
alter vbatteryp dc = 0.55 - v(xcore.vbcm)
alter vbatteryn dc = 0.55 - v(xcore.vbcm)
destroy all

* settle, then average the differential output over the last clock period
tran 0.2n $&tend
meas tran cmc_end find v(xcore.cmc) at=$&tend
meas tran cmc_before find v(xcore.cmc) at=$&tbefore
let const.drift = abs(cmc_end - cmc_before)
if const.drift > 0.5m
  echo "Error: the CMFB has not settled in the transient"
end
let differential_mv = 1000 * (v(outp) - v(outn))
meas tran offset_mv avg differential_mv from=$&tstart to=$&tend
.endc
.end
