* Bias start-up after a 10 us supply ramp, loaded by both OTAs
.include ../spice/ota_params.spice
.include ../spice/ota.spice

.param ramp=10u settle=2u final_wait=20u
.param ib1_design=10u ib2_design=5u vcmi=0.5

* supplies ramp together
Vbias vdd_bias 0 pwl(0 0 {ramp} {vdd})
Vota vdd_ota 0 pwl(0 0 {ramp} {vdd})

* pd held low by a kit buffer on the ramped supply
Vpd pd_src 0 0
Xpd pd pd_src vdd_bias 0 sg13g2_buf_1

Xdut pd ib1_out ib2_out vdd_bias 0 bias

* ammeters into the OTA reference inputs
Vib1 ib1_out ib1 0
Vib2 ib2_out ib2 0

* OTA loads with inputs and common-mode control at rest
Vin in_src 0 pwl(0 0 {ramp} {vcmi})
Rin in_src in 100
Vcmc cmc_src 0 pwl(0 0 {ramp} {vcmi})
Rcmc cmc_src cmc 100
Xload1 in in out1p out1n cmc vbcm1 ib1 vdd_ota 0 ota
Xload2 in in out2p out2n cmc vbcm2 ib2 vdd_ota 0 ota

.tran 10n {ramp+settle+final_wait+0.1u}
.save i(vib1) i(vib2) i(vbias)

.meas tran ib1_early find i(vib1) at={ramp+settle}
.meas tran ib1_final find i(vib1) at={ramp+settle+final_wait}
.meas tran ib2_early find i(vib2) at={ramp+settle}
.meas tran ib2_final find i(vib2) at={ramp+settle+final_wait}
.meas tran idd_final find i(vbias) at={ramp+settle+final_wait}

* A branch below half its design current counts as 100 %, so a core stuck at zero fails.
.meas tran ib1_error param='min(ib1_early, ib1_final) < ib1_design/2 ? 100 : abs(ib1_early - ib1_final) / ib1_final * 100'
.meas tran ib2_error param='min(ib2_early, ib2_final) < ib2_design/2 ? 100 : abs(ib2_early - ib2_final) / ib2_final * 100'
.meas tran bias_error_pct param='max(ib1_error, ib2_error)'
.meas tran ib1_ua param='ib1_final * 1e6'
.meas tran ib2_ua param='ib2_final * 1e6'
.meas tran bias_idd_ua param='-idd_final * 1e6'

.end
