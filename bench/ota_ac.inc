* OTA core open-loop gain in phase 2, with the summing nodes and cmc held at their settled values
* The deck that includes this body feeds ib and sets the vector currents (see ota_ac.sp).

* At slow the second OTA's 3 uA core let gmin stepping fail within the default 100 iterations, and
* the transient operating point that ngspice falls back to left the outputs in another state.
.option itl1=500

.param vcm=0.55 vcmi=0.5
.param noise_run=0
.csparam noise_run={noise_run}
.param period=62.5n edge=150p
.param side_integrating=36.5u side_sampling=18.2u side_resonator=2.8u side_load=18.2u

* supplies and common mode
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 50

* two phases, 1 ns apart, starting in phase 2
Vph1 ph1_source 0 PULSE(0 {vdd} 31.15n {edge} {edge} 29.9n {period})
Vph1b ph1b_source 0 PULSE({vdd} 0 31.15n {edge} {edge} 29.9n {period})
Vph2 ph2_source 0 PULSE({vdd} 0 30n {edge} {edge} 32.2n {period})
Vph2b ph2b_source 0 PULSE(0 {vdd} 30n {edge} {edge} 32.2n {period})
Rph1 ph1_source ph1 100
Rph1b ph1b_source ph1b 100
Rph2 ph2_source ph2 100
Rph2b ph2b_source ph2b 100

* device under test, with the ac drive in series with its inputs
Xcore inp_pin inn_pin outp outn outp outn vcm ib ph1 ph1b ph2 ph2b 0 vdd vdd 0 ota_core
Vdrivep inp_pin sump dc 0 ac 0.5
Vdriven inn_pin sumn dc 0 ac -0.5

* first integrator in phase 2: Ci1, Cs1 and Cr, and the next stage's Cs2a
XCip outp sumn cap_cmim w={side_integrating} l={side_integrating}
XCin outn sump cap_cmim w={side_integrating} l={side_integrating}
XCsp sump vcm cap_cmim w={side_sampling} l={side_sampling}
XCsn sumn vcm cap_cmim w={side_sampling} l={side_sampling}
XCrp sump vcm cap_cmim w={side_resonator} l={side_resonator}
XCrn sumn vcm cap_cmim w={side_resonator} l={side_resonator}
XCloadp outp vcm cap_cmim w={side_load} l={side_load}
XCloadn outn vcm cap_cmim w={side_load} l={side_load}

* Hold the summing nodes and cmc through 1 GOhm, open above 100 Hz and leaking no more than the clocked
* CMFB corrects. Large inductors in their place either stalled the transient or charged up over it.
Vholdp holdp 0 {vcmi}
Vholdn holdn 0 {vcmi}
Vholdc holdc 0 0.4
Rholdp holdp sump 1g
Rholdn holdn sumn 1g
Rholdc holdc xcore.cmc 1g

* Starting guess for every operating point. From a cold start the solver can land in a state with the
* inputs, recycled currents and outputs all near 0 V, and the extracted core did at slow.
.nodeset v(sump)={vcmi} v(sumn)={vcmi} v(outp)={vcm} v(outn)={vcm}

.control
* working values live in the const plot, so that they outlive each analysis
foreach current $&currents
if const.from_source > 0
  alter iref dc = $current
end
let half = 0.17
let tend = 40 * 62.5e-9 + 29e-9
let tbefore = tend - 4 * 62.5e-9
let vc = 0.4
let lo = 0
let hi = 0
let icm = 0
let vid = 0
let ocm = 0
let cmc = 0
let centre = 0
let slope = 0
let out = 0
let before = 0
let outbefore = 0
let miss = 0
let tries = 0
let drift = 0
let error = 0
let target = 0
let points = vector(3)
let index = 0

* cmc that puts the output at vcm before the clocks start
* At 85 C the CMFB's switches leak enough to move cmc up to 0.3 V away from its source through the
* 1 GOhm hold, so every search of the hold source spans -0.5 to 1.5 V and none starts from a node voltage.
let const.lo = -0.5
let const.hi = 1.5
repeat 26
  let const.vc = (const.lo + const.hi) / 2
  alter vholdc dc = const.vc
  op
  if (v(outp) + v(outn)) / 2 > 0.55
    let const.lo = const.vc
  else
    let const.hi = const.vc
  end
end
destroy all

* settle the clocked CMFB, ending late in phase 2
tran 0.2n $&const.tend
meas tran cmc_end find v(xcore.cmc) at=$&const.tend
meas tran cmc_before find v(xcore.cmc) at=$&const.tbefore
let const.cmc = cmc_end
let const.icm = (v(sump)[length(v(sump)) - 1] + v(sumn)[length(v(sumn)) - 1]) / 2
let const.vid = v(sump)[length(v(sump)) - 1] - v(sumn)[length(v(sumn)) - 1]
let const.ocm = (v(outp)[length(v(outp)) - 1] + v(outn)[length(v(outn)) - 1]) / 2
let const.drift = abs(cmc_end - cmc_before)
print const.ocm const.icm const.drift
if const.drift > 0.5m
  echo "Error: the CMFB has not settled in the transient"
end
destroy all

* hold source that puts cmc where the transient left it
let const.lo = -0.5
let const.hi = 1.5
repeat 30
  let const.vc = (const.lo + const.hi) / 2
  alter vholdc dc = const.vc
  op
  if v(xcore.cmc) > const.cmc
    let const.hi = const.vc
  else
    let const.lo = const.vc
  end
end
alter vholdc dc = const.vc

* differential gain for the first secant step below
alter vholdp dc = const.icm + const.vid / 2
alter vholdn dc = const.icm - const.vid / 2
op
let const.out = v(outp) - v(outn)
alter vholdp dc = const.icm + (const.vid + 0.1m) / 2
alter vholdn dc = const.icm - (const.vid + 0.1m) / 2
op
let const.slope = (v(outp) - v(outn) - const.out) / 0.1m
let const.centre = const.vid
destroy all

* hold each output point and read the open-loop gain at 1 kHz
* cmc is bisected on the output common mode, and at each trial cmc the differential input is brought
* to its target by secant steps first. Bisecting the two in turn converged too slowly at fast_low,
* where the common mode moves with the differential output. A common mode more than 50 mV off decides
* its step at once, because the differential output moves it by less than that.
let const.points[0] = 0
let const.points[1] = 2 * const.half
let const.points[2] = -2 * const.half
repeat 3
  let const.target = const.points[index]
  * cmc's source is searched 150 mV either side of the one that reproduces the clocked value. An earlier
  * search, centred on cmc's node voltage, needed that width at fast on the bias cell's 14.4 uA.
  let const.lo = const.vc - 0.15
  let const.hi = const.vc + 0.15
  repeat 26
    let const.vc = (const.lo + const.hi) / 2
    alter vholdc dc = const.vc
    let const.tries = 0
    let const.miss = 1
    while const.miss > 20u
      alter vholdp dc = const.icm + const.vid / 2
      alter vholdn dc = const.icm - const.vid / 2
      op
      let const.out = v(outp) - v(outn)
      let const.miss = abs(const.target - const.out)
      if abs((v(outp) + v(outn)) / 2 - const.ocm) > 50m
        break
      end
      if const.tries > 0
        if abs(const.vid - const.before) > 1n
          if (const.out - const.outbefore) / (const.vid - const.before) > 1
            let const.slope = (const.out - const.outbefore) / (const.vid - const.before)
          end
        end
      end
      let const.tries = const.tries + 1
      if const.tries > 5
        break
      end
      if const.miss > 20u
        let const.before = const.vid
        let const.outbefore = const.out
        let const.vid = const.vid + (const.target - const.out) / const.slope
        if const.vid > const.centre + 5m
          let const.vid = const.centre + 5m
        end
        if const.vid < const.centre - 5m
          let const.vid = const.centre - 5m
        end
      end
    end
    if (v(outp) + v(outn)) / 2 > const.ocm
      let const.lo = const.vc
    else
      let const.hi = const.vc
    end
    destroy all
  end
  alter vholdc dc = const.vc
  op
  let const.error = abs(v(outp) - v(outn) - const.target) + abs((v(outp) + v(outn)) / 2 - const.ocm)
  if const.error > 2m
    echo "Error: the held output missed its point by more than 2 mV"
  end
  if index eq 0
    let input_offset_mv = (v(sump) - v(sumn)) * 1000
    print input_offset_mv
  end
  ac lin 1 1k 1k
  let gain_db = db((v(outp) - v(outn)) / (v(inp_pin) - v(inn_pin)))
  print gain_db
  if index eq 0
    ac dec 20 1k 10g
    let magnitude = abs((v(outp) - v(outn)) / (v(inp_pin) - v(inn_pin)))
    let phase_deg = 180 / pi * cph((v(outp) - v(outn)) / (v(inp_pin) - v(inn_pin)))
    wrdata open_loop.txt magnitude phase_deg
    let mhz = frequency / 1e6
    meas ac gbw_mhz find mhz when magnitude=1

    * Output noise, and the gain from a source in series with one input on the same grid, for the
    * model's input-referred density. The summing nodes close the loop through Ci1, as in phase 2.
    if noise_run > 0
      alter vdrivep acmag = 1
      alter vdriven acmag = 0
      ac dec 10 1k 1g
      let gain = mag(v(outp) - v(outn))
      wrdata ota_gain.txt gain
      noise v(outp,outn) vdrivep dec 10 1k 1g
      setplot previous
      wrdata ota_noise.txt onoise_spectrum

      * back to the differential drive, which the next held points' gains are read with
      alter vdrivep acmag = 0.5
      alter vdriven acmag = -0.5
    end
  end
  destroy all
  let index = index + 1
end
end
.endc
.end
