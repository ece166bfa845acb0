* Loop gain of both integrators in phase 2, phase 1 and reset
.include ../spice/ota_core.spice

.param vcm=0.55 vcmi=0.5 iref1=10u iref2=5u
.param period=62.5n edge=150p

* Every switch is the project's transmission gate at the size that spice/modulator.spice draws for its role
.include ../spice/tgate.spice

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 50
Vvcmi vcmi_source 0 {vcmi}
Rvcmi vcmi_source vcmi 50
Iref1 vdd ib1 {iref1}
Iref2 vdd ib2 {iref2}

* phases, starting in phase 2; the state sources move the DC level for the phase 1 and reset runs
Vph1 ph1_pulse 0 PULSE(0 {vdd} 31.15n {edge} {edge} 29.9n {period})
Vph1b ph1b_pulse 0 PULSE({vdd} 0 31.15n {edge} {edge} 29.9n {period})
Vph2 ph2_pulse 0 PULSE({vdd} 0 30n {edge} {edge} 32.2n {period})
Vph2b ph2b_pulse 0 PULSE(0 {vdd} 30n {edge} {edge} 32.2n {period})
Vph1_state ph1_source ph1_pulse 0
Vph1b_state ph1b_source ph1b_pulse 0
Vph2_state ph2_source ph2_pulse 0
Vph2b_state ph2b_source ph2b_pulse 0
Vrst rst_source 0 0
Vrstb rstb_source 0 {vdd}
Rph1 ph1_source ph1 100
Rph1b ph1b_source ph1b 100
Rph2 ph2_source ph2 100
Rph2b ph2b_source ph2b 100
Rrst rst_source rst 100
Rrstb rstb_source rstb 100

* first integrator, probed between the OTA outputs and their loads
Xota1 sum1p sum1n o1p o1n cmc1 vbcm1 ib1 vdd 0 ota
Xcmfb1 x1p x1n cmc1 vbcm1 vcm ph1 ph1b ph2 ph2b rst rstb vdd 0 cmfb
Vz1p x1p o1p dc 0 ac 0
Vz1n x1n o1n dc 0 ac 0
Iz1p 0 x1p dc 0 ac 0
Iz1n 0 x1n dc 0 ac 0
XCi1p x1p sum1n cap_cmim w=36.5u l=36.5u
XCi1n x1n sum1p cap_cmim w=36.5u l=36.5u
XCs1p top1p bot1p cap_cmim w=18.2u l=18.2u
XCs1n top1n bot1n cap_cmim w=18.2u l=18.2u
XS1p_top top1p vcmi ph1 ph1b vdd 0 tgate wn=32u wp=8u
XS1n_top top1n vcmi ph1 ph1b vdd 0 tgate wn=32u wp=8u
XS1p_bot bot1p vcm ph1 ph1b vdd 0 tgate wn=16u wp=32u
XS1n_bot bot1n vcm ph1 ph1b vdd 0 tgate wn=16u wp=32u
XS1p_sum top1p sum1p ph2 ph2b vdd 0 tgate wn=64u wp=32u
XS1n_sum top1n sum1n ph2 ph2b vdd 0 tgate wn=64u wp=32u
XS1p_dac bot1p vcm ph2 ph2b vdd 0 tgate wn=8u wp=48u
XS1n_dac bot1n vcm ph2 ph2b vdd 0 tgate wn=8u wp=48u
XCr1p topr1p botr1p cap_cmim w=2.8u l=2.8u
XCr1n topr1n botr1n cap_cmim w=2.8u l=2.8u
XSr1p_top topr1p vcmi ph1 ph1b vdd 0 tgate wn=1u wp=1u
XSr1n_top topr1n vcmi ph1 ph1b vdd 0 tgate wn=1u wp=1u
XSr1p_bot botr1p vcm ph1 ph1b vdd 0 tgate wn=1u wp=2u
XSr1n_bot botr1n vcm ph1 ph1b vdd 0 tgate wn=1u wp=2u
XSr1p_sum topr1p sum1n ph2 ph2b vdd 0 tgate wn=1u wp=1u
XSr1n_sum topr1n sum1p ph2 ph2b vdd 0 tgate wn=1u wp=1u
XSr1p_ref botr1p vcm ph2 ph2b vdd 0 tgate wn=1u wp=2u
XSr1n_ref botr1n vcm ph2 ph2b vdd 0 tgate wn=1u wp=2u
XSrst1p x1p sum1n rst rstb vdd 0 tgate wn=16u wp=32u
XSrst1n x1n sum1p rst rstb vdd 0 tgate wn=16u wp=32u

* the second integrator's Cs2a samples x1 in phase 1
XCs2ap in2ap top2ap cap_cmim w=18.2u l=18.2u
XCs2an in2an top2an cap_cmim w=18.2u l=18.2u
XS2ap_in in2ap x1p ph1 ph1b vdd 0 tgate wn=16u wp=32u
XS2an_in in2an x1n ph1 ph1b vdd 0 tgate wn=16u wp=32u
XS2ap_top top2ap vcmi ph1 ph1b vdd 0 tgate wn=32u wp=8u
XS2an_top top2an vcmi ph1 ph1b vdd 0 tgate wn=32u wp=8u
XS2ap_ref in2ap vcm ph2 ph2b vdd 0 tgate wn=16u wp=32u
XS2an_ref in2an vcm ph2 ph2b vdd 0 tgate wn=16u wp=32u
XS2ap_sum top2ap vcmi ph2 ph2b vdd 0 tgate wn=32u wp=8u
XS2an_sum top2an vcmi ph2 ph2b vdd 0 tgate wn=32u wp=8u

* second integrator at half the current
Xota2 sum2p sum2n o2p o2n cmc2 vbcm2 ib2 vdd 0 ota
Xcmfb2 x2p x2n cmc2 vbcm2 vcm ph1 ph1b ph2 ph2b rst rstb vdd 0 cmfb
Vz2p x2p o2p dc 0 ac 0
Vz2n x2n o2n dc 0 ac 0
Iz2p 0 x2p dc 0 ac 0
Iz2n 0 x2n dc 0 ac 0
XCi2p x2p sum2n cap_cmim w=25.8u l=25.8u
XCi2n x2n sum2p cap_cmim w=25.8u l=25.8u
XCs2bp in2bp top2bp cap_cmim w=12.9u l=12.9u
XCs2bn in2bn top2bn cap_cmim w=12.9u l=12.9u
XCs2ip in2ip top2ip cap_cmim w=18.2u l=18.2u
XCs2in in2in top2in cap_cmim w=18.2u l=18.2u
XS2ip_in in2ip vcm ph1 ph1b vdd 0 tgate wn=16u wp=32u
XS2in_in in2in vcm ph1 ph1b vdd 0 tgate wn=16u wp=32u
XS2ip_top top2ip vcmi ph1 ph1b vdd 0 tgate wn=32u wp=8u
XS2in_top top2in vcmi ph1 ph1b vdd 0 tgate wn=32u wp=8u
XS2ip_ref in2ip vcm ph2 ph2b vdd 0 tgate wn=16u wp=32u
XS2in_ref in2in vcm ph2 ph2b vdd 0 tgate wn=16u wp=32u
XS2ip_sum top2ip sum2p ph2 ph2b vdd 0 tgate wn=32u wp=8u
XS2in_sum top2in sum2n ph2 ph2b vdd 0 tgate wn=32u wp=8u
XS2bp_in in2bp vcm ph1 ph1b vdd 0 tgate wn=8u wp=16u
XS2bn_in in2bn vcm ph1 ph1b vdd 0 tgate wn=8u wp=16u
* Cs2b has top-plate gates of its own here, where the modulator shares Cs2a's; they stay small
XS2bp_top top2bp vcmi ph1 ph1b vdd 0 tgate wn=2u wp=4u
XS2bn_top top2bn vcmi ph1 ph1b vdd 0 tgate wn=2u wp=4u
XS2bp_dac in2bp vcm ph2 ph2b vdd 0 tgate wn=4u wp=24u
XS2bn_dac in2bn vcm ph2 ph2b vdd 0 tgate wn=4u wp=24u
XS2bp_sum top2bp sum2p ph2 ph2b vdd 0 tgate wn=4u wp=8u
XS2bn_sum top2bn sum2n ph2 ph2b vdd 0 tgate wn=4u wp=8u
XSrst2p x2p sum2n rst rstb vdd 0 tgate wn=8u wp=16u
XSrst2n x2n sum2p rst rstb vdd 0 tgate wn=8u wp=16u

* x2 loads: the comparator's input gate and Cr, which samples x2 in phase 1
Xcomparator_p 0 x2p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xcomparator_n 0 x2n 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCrxp inrp toprp cap_cmim w=2.8u l=2.8u
XCrxn inrn toprn cap_cmim w=2.8u l=2.8u
XSrxp_in inrp x2p ph1 ph1b vdd 0 tgate wn=1u wp=2u
XSrxn_in inrn x2n ph1 ph1b vdd 0 tgate wn=1u wp=2u
XSrxp_top toprp vcmi ph1 ph1b vdd 0 tgate wn=1u wp=1u
XSrxn_top toprn vcmi ph1 ph1b vdd 0 tgate wn=1u wp=1u
XSrxp_ref inrp vcm ph2 ph2b vdd 0 tgate wn=1u wp=2u
XSrxn_ref inrn vcm ph2 ph2b vdd 0 tgate wn=1u wp=2u
XSrxp_sum toprp vcmi ph2 ph2b vdd 0 tgate wn=1u wp=1u
XSrxn_sum toprn vcmi ph2 ph2b vdd 0 tgate wn=1u wp=1u

* Wire loads, as spice/modulator.spice estimates them
XWs1p sum1p 0 cparasitic c=15f
XWs1n sum1n 0 cparasitic c=15f
XWb1p bot1p 0 cparasitic c=10f
XWb1n bot1n 0 cparasitic c=10f
XWo1p x1p 0 cparasitic c=25f
XWo1n x1n 0 cparasitic c=25f
XWs2p sum2p 0 cparasitic c=15f
XWs2n sum2n 0 cparasitic c=15f
XWo2p x2p 0 cparasitic c=25f
XWo2n x2n 0 cparasitic c=25f

* Each settled charge (Ci and the sense capacitors) is held by a battery behind a large resistor, and each
* summing node and output also by its own settled voltage. Without the absolute holds the operating point
* can fall into a state where inputs, recycled currents and outputs all sit near 0 V, which reset allows.
* Inductors made ngspice's transient fail here. For the ac runs the holds drop to 10 MOhm (1 MOhm at the
* summing nodes), all open at the loops' unity-gain frequencies.
.param hold=1g
Vfb1p x1p fb1p 0
Rfb1p fb1p sum1n {hold}
Vfb1n x1n fb1n 0
Rfb1n fb1n sum1p {hold}
Vcm1p x1p cm1p 0.2
Rcm1p cm1p cmc1 {hold}
Vcm1n x1n cm1n 0.2
Rcm1n cm1n cmc1 {hold}
Vsum1p hs1p 0 {vcmi}
Rsum1p hs1p sum1p {hold}
Vsum1n hs1n 0 {vcmi}
Rsum1n hs1n sum1n {hold}
Vout1p ho1p 0 {vcm}
Rout1p ho1p x1p {hold}
Vout1n ho1n 0 {vcm}
Rout1n ho1n x1n {hold}
Vfb2p x2p fb2p 0
Rfb2p fb2p sum2n {hold}
Vfb2n x2n fb2n 0
Rfb2n fb2n sum2p {hold}
Vcm2p x2p cm2p 0.2
Rcm2p cm2p cmc2 {hold}
Vcm2n x2n cm2n 0.2
Rcm2n cm2n cmc2 {hold}
Vsum2p hs2p 0 {vcmi}
Rsum2p hs2p sum2p {hold}
Vsum2n hs2n 0 {vcmi}
Rsum2n hs2n sum2n {hold}
Vout2p ho2p 0 {vcm}
Rout2p ho2p x2p {hold}
Vout2n ho2n 0 {vcm}
Rout2n ho2n x2n {hold}

.control
let tend = 40 * 62.5e-9 + 29e-9
let tphase1 = tend - 31e-9
let tbefore = tend - 4 * 62.5e-9
let drift = 0
let tv1 = 0
let tv2 = 0
let supply = 0
let state = vector(48)
let run = 0
let base = 0
let mode = 0
let sign = 0
let scale = 0
save v(vdd) v(x1p) v(x1n) v(o1p) v(o1n) v(sum1p) v(sum1n) v(cmc1) v(vbcm1) v(x2p) v(x2n) v(o2p) v(o2n) v(sum2p) v(sum2n) v(cmc2) v(vbcm2) i(vz1p) i(vz1n) i(vz2p) i(vz2n)

* start each integrator at its nominal CMFB target
op
let const.supply = v(vdd)
alter vcm1p dc = 0.55 - v(vbcm1)
alter vcm1n dc = 0.55 - v(vbcm1)
alter vcm2p dc = 0.55 - v(vbcm2)
alter vcm2n dc = 0.55 - v(vbcm2)
alter vfb1p dc = 0.05
alter vfb1n dc = 0.05
alter vfb2p dc = 0.05
alter vfb2n dc = 0.05
destroy all

* settle in transient
tran 0.2n $&tend
meas tran settled1 find v(cmc1) at=$&tend
meas tran early1 find v(cmc1) at=$&tbefore
meas tran settled2 find v(cmc2) at=$&tend
meas tran early2 find v(cmc2) at=$&tbefore
let const.drift = abs(settled1 - early1) + abs(settled2 - early2)
if const.drift > 1m
  echo "Error: the CMFB has not settled in the transient"
end
let fb1p = v(x1p) - v(sum1n)
let fb1n = v(x1n) - v(sum1p)
let cm1p = v(x1p) - v(cmc1)
let cm1n = v(x1n) - v(cmc1)
let node1p = v(sum1p)
let node1n = v(sum1n)
let out1p = v(x1p)
let out1n = v(x1n)
let fb2p = v(x2p) - v(sum2n)
let fb2n = v(x2n) - v(sum2p)
let cm2p = v(x2p) - v(cmc2)
let cm2n = v(x2n) - v(cmc2)
let node2p = v(sum2p)
let node2n = v(sum2n)
let out2p = v(x2p)
let out2n = v(x2n)
meas tran fb1p_2 find fb1p at=$&tend
meas tran fb1n_2 find fb1n at=$&tend
meas tran cm1p_2 find cm1p at=$&tend
meas tran cm1n_2 find cm1n at=$&tend
meas tran node1p_2 find node1p at=$&tend
meas tran node1n_2 find node1n at=$&tend
meas tran out1p_2 find out1p at=$&tend
meas tran out1n_2 find out1n at=$&tend
meas tran fb2p_2 find fb2p at=$&tend
meas tran fb2n_2 find fb2n at=$&tend
meas tran cm2p_2 find cm2p at=$&tend
meas tran cm2n_2 find cm2n at=$&tend
meas tran node2p_2 find node2p at=$&tend
meas tran node2n_2 find node2n at=$&tend
meas tran out2p_2 find out2p at=$&tend
meas tran out2n_2 find out2n at=$&tend
meas tran fb1p_1 find fb1p at=$&tphase1
meas tran fb1n_1 find fb1n at=$&tphase1
meas tran cm1p_1 find cm1p at=$&tphase1
meas tran cm1n_1 find cm1n at=$&tphase1
meas tran node1p_1 find node1p at=$&tphase1
meas tran node1n_1 find node1n at=$&tphase1
meas tran out1p_1 find out1p at=$&tphase1
meas tran out1n_1 find out1n at=$&tphase1
meas tran fb2p_1 find fb2p at=$&tphase1
meas tran fb2n_1 find fb2n at=$&tphase1
meas tran cm2p_1 find cm2p at=$&tphase1
meas tran cm2n_1 find cm2n at=$&tphase1
meas tran node2p_1 find node2p at=$&tphase1
meas tran node2n_1 find node2n at=$&tphase1
meas tran out2p_1 find out2p at=$&tphase1
meas tran out2n_1 find out2n at=$&tphase1
let const.state[0] = fb1p_2
let const.state[1] = fb1n_2
let const.state[2] = cm1p_2
let const.state[3] = cm1n_2
let const.state[4] = node1p_2
let const.state[5] = node1n_2
let const.state[6] = out1p_2
let const.state[7] = out1n_2
let const.state[8] = fb2p_2
let const.state[9] = fb2n_2
let const.state[10] = cm2p_2
let const.state[11] = cm2n_2
let const.state[12] = node2p_2
let const.state[13] = node2n_2
let const.state[14] = out2p_2
let const.state[15] = out2n_2
let const.state[16] = fb1p_1
let const.state[17] = fb1n_1
let const.state[18] = cm1p_1
let const.state[19] = cm1n_1
let const.state[20] = node1p_1
let const.state[21] = node1n_1
let const.state[22] = out1p_1
let const.state[23] = out1n_1
let const.state[24] = fb2p_1
let const.state[25] = fb2n_1
let const.state[26] = cm2p_1
let const.state[27] = cm2n_1
let const.state[28] = node2p_1
let const.state[29] = node2n_1
let const.state[30] = out2p_1
let const.state[31] = out2n_1
let const.state[32] = 0
let const.state[33] = 0
let const.state[34] = cm1p_1
let const.state[35] = cm1n_1
let const.state[36] = out1n_1
let const.state[37] = out1p_1
let const.state[38] = out1p_1
let const.state[39] = out1n_1
let const.state[40] = 0
let const.state[41] = 0
let const.state[42] = cm2p_1
let const.state[43] = cm2n_1
let const.state[44] = out2n_1
let const.state[45] = out2p_1
let const.state[46] = out2p_1
let const.state[47] = out2n_1
destroy all
alter rfb1p = 10meg
alter rfb1n = 10meg
alter rcm1p = 10meg
alter rcm1n = 10meg
alter rsum1p = 1meg
alter rsum1n = 1meg
alter rout1p = 10meg
alter rout1n = 10meg
alter rfb2p = 10meg
alter rfb2n = 10meg
alter rcm2p = 10meg
alter rcm2n = 10meg
alter rsum2p = 1meg
alter rsum2n = 1meg
alter rout2p = 10meg
alter rout2n = 10meg

* phase 2, then phase 1, then reset during phase 1
repeat 3
  let const.base = 16 * run
  alter vfb1p dc = state[base]
  alter vfb1n dc = state[base + 1]
  alter vcm1p dc = state[base + 2]
  alter vcm1n dc = state[base + 3]
  alter vsum1p dc = state[base + 4]
  alter vsum1n dc = state[base + 5]
  alter vout1p dc = state[base + 6]
  alter vout1n dc = state[base + 7]
  alter vfb2p dc = state[base + 8]
  alter vfb2n dc = state[base + 9]
  alter vcm2p dc = state[base + 10]
  alter vcm2n dc = state[base + 11]
  alter vsum2p dc = state[base + 12]
  alter vsum2n dc = state[base + 13]
  alter vout2p dc = state[base + 14]
  alter vout2n dc = state[base + 15]
  if run > 0
    alter vph1_state dc = supply
    alter vph1b_state dc = -supply
    alter vph2_state dc = -supply
    alter vph2b_state dc = supply
  end
  if run > 1
    alter vrst dc = supply
    alter vrstb dc = 0
  end

  * Double injection at the OTA outputs gives the return ratio exactly: T = (Tv Ti - 1) / (Tv + Ti + 2).
  * Differential, then common mode; voltage injection, then current injection.
  let const.mode = 0
  repeat 2
    let const.sign = 1 - 2 * (mode eq 0)
    let const.scale = 0.5 + 0.5 * mode
    alter @vz1p[acmag] = scale
    alter @vz1n[acmag] = sign * scale
    alter @vz2p[acmag] = scale
    alter @vz2n[acmag] = sign * scale
    alter @iz1p[acmag] = 0
    alter @iz1n[acmag] = 0
    alter @iz2p[acmag] = 0
    alter @iz2n[acmag] = 0
    ac dec 20 100k 10g
    let const.tv1 = -(v(o1p) + sign * v(o1n)) / (v(x1p) + sign * v(x1n))
    let const.tv2 = -(v(o2p) + sign * v(o2n)) / (v(x2p) + sign * v(x2n))
    destroy all
    alter @vz1p[acmag] = 0
    alter @vz1n[acmag] = 0
    alter @vz2p[acmag] = 0
    alter @vz2n[acmag] = 0
    alter @iz1p[acmag] = scale
    alter @iz1n[acmag] = sign * scale
    alter @iz2p[acmag] = scale
    alter @iz2n[acmag] = sign * scale
    ac dec 20 100k 10g
    let injected = 2 * scale
    let ti1 = (i(vz1p) + sign * i(vz1n)) / (injected - i(vz1p) - sign * i(vz1n))
    let ti2 = (i(vz2p) + sign * i(vz2n)) / (injected - i(vz2p) - sign * i(vz2n))
    let t1 = (const.tv1 * ti1 - 1) / (const.tv1 + ti1 + 2)
    let t2 = (const.tv2 * ti2 - 1) / (const.tv2 + ti2 + 2)
    let magnitude1 = abs(t1)
    let magnitude2 = abs(t2)
    * the principal phase of -T, so that a loop past 180 degrees reads negative
    let margin1 = 180 / pi * ph(-t1)
    let margin2 = 180 / pi * ph(-t2)
    let mhz = frequency / 1e6
    if mode eq 0
      meas ac pm_diff_deg find margin1 when magnitude1=1
      meas ac pm_diff_deg find margin2 when magnitude2=1
      meas ac unity_diff_mhz find mhz when magnitude1=1
      meas ac unity_diff_mhz find mhz when magnitude2=1
    else
      meas ac pm_cm_deg find margin1 when magnitude1=1
      meas ac pm_cm_deg find margin2 when magnitude2=1
      meas ac unity_cm_mhz find mhz when magnitude1=1
      meas ac unity_cm_mhz find mhz when magnitude2=1
    end
    destroy all
    let const.mode = mode + 1
  end
  let const.run = run + 1
end
.endc
.end
