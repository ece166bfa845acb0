* Loop gain of both integrators in phase 2, phase 1 and reset (common mode only in reset)
.include ../spice/ota_core.spice
.include ../spice/int1_network.spice
.include ../spice/int2_network.spice
.include ../spice/comparator.spice
.include ../spice/bias.spice

.param vcm=0.55 vcmi=0.5 vref=0.5
.param period=62.5n edge=150p

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 50
Vvcmi vcmi_source 0 {vcmi}
Rvcmi vcmi_source vcmi 50
Vrp vrefp_source 0 {vcm+vref/2}
Rrp vrefp_source vrefp 50
Vrn vrefn_source 0 {vcm-vref/2}
Rrn vrefn_source vrefn 50
Vin in_source 0 {vcm}
Rinp in_source inp 100
Rinn in_source inn 100

* both cores fed from the bias cell, powered up, as in the macro
Vpd pd 0 0
Xbias pd ib1 ib2 vdd 0 bias

* phases, starting in phase 2; the state sources move the DC level for the phase 1 and reset runs
* The delayed phases of the networks share the plain ones here.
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

* DAC phases, bit pattern +1 -1 -1 +1 from the second phase 2 on
* With the input at vcm this pattern brings x1 and x2 back to zero every fourth cycle, where a
* plain alternation walks x2 off by an eighth of full scale every two cycles. The transient ends in a
* phase 2 with dacp high, which the phase 2 run keeps.
Vdacp dacp_pulse 0 PWL(0 {vdd} 30n {vdd} {30n+edge} 0 {period-edge} 0 {period} {vdd} {period+30n} {vdd}
+ {period+30n+edge} 0 {4*period-edge} 0 {4*period} {vdd} r=0)
Vdacpb dacpb_pulse 0 PWL(0 0 30n 0 {30n+edge} {vdd} {period-edge} {vdd} {period} 0 {period+30n} 0
+ {period+30n+edge} {vdd} {4*period-edge} {vdd} {4*period} 0 r=0)
Vdacn dacn_source 0 PWL(0 0 {2*period-edge} 0 {2*period} {vdd} {2*period+30n} {vdd} {2*period+30n+edge} 0
+ {3*period-edge} 0 {3*period} {vdd} {3*period+30n} {vdd} {3*period+30n+edge} 0 {4*period} 0 r=0)
Vdacnb dacnb_source 0 PWL(0 {vdd} {2*period-edge} {vdd} {2*period} 0 {2*period+30n} 0 {2*period+30n+edge} {vdd}
+ {3*period-edge} {vdd} {3*period} 0 {3*period+30n} 0 {3*period+30n+edge} {vdd} {4*period} {vdd} r=0)
Vdacp_state dacp_source dacp_pulse 0
Vdacpb_state dacpb_source dacpb_pulse 0
Rdacp dacp_source dacp 100
Rdacpb dacpb_source dacpb 100
Rdacn dacn_source dacn 100
Rdacnb dacnb_source dacnb 100

* first integrator, probed between the core's outputs and its network
Xnet1 inp inn x2p x2n vrefp vrefn vcm vcmi sum1n sum1p x1p x1n
+ ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b dacp dacpb dacn dacnb rst rstb vdd 0 int1_network
Xcore1 sum1p sum1n o1p o1n x1p x1n vcm ib1 ph1 ph1b ph2 ph2b rst rstb vdd 0 ota_core
Vz1p x1p o1p dc 0 ac 0
Vz1n x1n o1n dc 0 ac 0
Iz1p 0 x1p dc 0 ac 0
Iz1n 0 x1n dc 0 ac 0

* second integrator at half the current
Xnet2 x1p x1n vrefp vrefn vcm vcmi sum2n sum2p x2p x2n
+ ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b dacp dacpb dacn dacnb rst rstb vdd 0 int2_network
Xcore2 sum2p sum2n o2p o2n x2p x2n vcm ib2 ph1 ph1b ph2 ph2b rst rstb vdd 0 ota_core
Vz2p x2p o2p dc 0 ac 0
Vz2n x2n o2n dc 0 ac 0
Iz2p 0 x2p dc 0 ac 0
Iz2n 0 x2n dc 0 ac 0

* comparator on x2, held in reset with its strobe low
Vstrobe strobe_source 0 0
Rstrobe strobe_source strobe 100
Vlatch latch_source 0 {vdd}
Rlatch latch_source latch_rst 100
Xcomp x2p x2n strobe latch_rst q qb vdd 0 comparator
XWx2p x2p 0 cparasitic c=20f
XWx2n x2n 0 cparasitic c=20f

* Each settled charge (Ci and the sense capacitors) is held by a battery behind a large resistor, and each
* summing node and output also by its own settled voltage. Without the absolute holds the operating point
* can fall into a state where inputs, recycled currents and outputs all sit near 0 V, which a DC path
* from output to input allows. Inductors made ngspice's transient fail here. For the ac runs the holds
* drop to 10 MOhm (1 MOhm at the summing nodes), all open at the loops' unity-gain frequencies.
.param hold=1g
Vfb1p x1p fb1p 0
Rfb1p fb1p sum1n {hold}
Vfb1n x1n fb1n 0
Rfb1n fb1n sum1p {hold}
Vcm1p x1p cm1p 0.2
Rcm1p cm1p xcore1.cmc {hold}
Vcm1n x1n cm1n 0.2
Rcm1n cm1n xcore1.cmc {hold}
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
Rcm2p cm2p xcore2.cmc {hold}
Vcm2n x2n cm2n 0.2
Rcm2n cm2n xcore2.cmc {hold}
Vsum2p hs2p 0 {vcmi}
Rsum2p hs2p sum2p {hold}
Vsum2n hs2n 0 {vcmi}
Rsum2n hs2n sum2n {hold}
Vout2p ho2p 0 {vcm}
Rout2p ho2p x2p {hold}
Vout2n ho2n 0 {vcm}
Rout2n ho2n x2n {hold}

.csparam summing_v={vcmi}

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
let worst_diff = 360
let worst_cm = 360
let reset_cm = 360
let reset_peak = 0
let has_loop = 0
save v(vdd) v(x1p) v(x1n) v(o1p) v(o1n) v(sum1p) v(sum1n) v(xcore1.cmc) v(xcore1.vbcm) v(x2p) v(x2n) v(o2p) v(o2n) v(sum2p) v(sum2n) v(xcore2.cmc) v(xcore2.vbcm) i(vz1p) i(vz1n) i(vz2p) i(vz2n) @n.xbias.xout1.nsg13_lv_pmos[ids]

* start each integrator at its nominal CMFB target
op
let const.supply = v(vdd)
let bias1_ua = 1e6 * abs(@n.xbias.xout1.nsg13_lv_pmos[ids])
echo "bias1_ua = $&bias1_ua"
alter vcm1p dc = 0.55 - v(xcore1.vbcm)
alter vcm1n dc = 0.55 - v(xcore1.vbcm)
alter vcm2p dc = 0.55 - v(xcore2.vbcm)
alter vcm2n dc = 0.55 - v(xcore2.vbcm)
alter vfb1p dc = 0.05
alter vfb1n dc = 0.05
alter vfb2p dc = 0.05
alter vfb2n dc = 0.05
destroy all

* settle in transient
tran 0.2n $&tend
meas tran settled1 find v(xcore1.cmc) at=$&tend
meas tran early1 find v(xcore1.cmc) at=$&tbefore
meas tran settled2 find v(xcore2.cmc) at=$&tend
meas tran early2 find v(xcore2.cmc) at=$&tbefore
let const.drift = abs(settled1 - early1) + abs(settled2 - early2)
if const.drift > 1m
  echo "Error: the CMFB has not settled in the transient"
end
let fb1p = v(x1p) - v(sum1n)
let fb1n = v(x1n) - v(sum1p)
let cm1p = v(x1p) - v(xcore1.cmc)
let cm1n = v(x1n) - v(xcore1.cmc)
let node1p = v(sum1p)
let node1n = v(sum1n)
let out1p = v(x1p)
let out1n = v(x1n)
let fb2p = v(x2p) - v(sum2n)
let fb2n = v(x2n) - v(sum2p)
let cm2p = v(x2p) - v(xcore2.cmc)
let cm2n = v(x2n) - v(xcore2.cmc)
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
* In reset the outputs are joined and the summing nodes sit at vcmi.
let out1 = (out1p_1 + out1n_1) / 2
let out2 = (out2p_1 + out2n_1) / 2
let const.state[32] = out1 - summing_v
let const.state[33] = out1 - summing_v
let const.state[34] = (cm1p_1 + cm1n_1) / 2
let const.state[35] = (cm1p_1 + cm1n_1) / 2
let const.state[36] = summing_v
let const.state[37] = summing_v
let const.state[38] = out1
let const.state[39] = out1
let const.state[40] = out2 - summing_v
let const.state[41] = out2 - summing_v
let const.state[42] = (cm2p_1 + cm2n_1) / 2
let const.state[43] = (cm2p_1 + cm2n_1) / 2
let const.state[44] = summing_v
let const.state[45] = summing_v
let const.state[46] = out2
let const.state[47] = out2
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
    alter vdacp_state dc = -supply
    alter vdacpb_state dc = supply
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
      * Reset joins each integrator's outputs and holds its summing nodes at vcmi, so there the
      * differential return ratio stays far below one and only the common-mode loop has a margin.
      * Its peak is printed, and a reset whose peak reaches one is measured like the other states.
      if run eq 2
        let const.reset_peak = vecmax(magnitude1)
        if vecmax(magnitude2) gt reset_peak
          let const.reset_peak = vecmax(magnitude2)
        end
      end
      let const.has_loop = (run lt 2) + (reset_peak ge 1)
      if has_loop > 0
        meas ac diff1_deg find margin1 when magnitude1=1
        meas ac diff2_deg find margin2 when magnitude2=1
        meas ac unity_diff1_mhz find mhz when magnitude1=1
        meas ac unity_diff2_mhz find mhz when magnitude2=1
        if diff1_deg lt worst_diff
          let const.worst_diff = diff1_deg
        end
        if diff2_deg lt worst_diff
          let const.worst_diff = diff2_deg
        end
      end
    else
      meas ac cm1_deg find margin1 when magnitude1=1
      meas ac cm2_deg find margin2 when magnitude2=1
      meas ac unity_cm1_mhz find mhz when magnitude1=1
      meas ac unity_cm2_mhz find mhz when magnitude2=1
      if cm1_deg lt worst_cm
        let const.worst_cm = cm1_deg
      end
      if cm2_deg lt worst_cm
        let const.worst_cm = cm2_deg
      end
      if run eq 2
        let const.reset_cm = cm1_deg
        if cm2_deg lt reset_cm
          let const.reset_cm = cm2_deg
        end
      end
    end
    destroy all
    let const.mode = mode + 1
  end
  let const.run = run + 1
end

* worst state and integrator; the reset's common-mode margin and differential peak on their own
echo "pm_diff_deg = $&worst_diff"
echo "pm_cm_deg = $&worst_cm"
echo "pm_cm_reset_deg = $&reset_cm"
echo "reset_diff_peak = $&reset_peak"
.endc
.end
