# Crossings of the ranges

The sign-off corners pair slow devices with the low supply, cold and the worst-case passives, and fast devices with hot and the best-case passives, at the high supply (fast) and at the low one (fast_low). The specification's ranges allow other pairings, so each block's shortest bench was run once more at the crossings below, outside CI, from crossings/crossings.toml (CI runs every configuration in signoff/, so the file lives apart). The OTA core is its extracted netlist with parallel fingers merged, as in the sign-off. Every other block is its schematic. The OTA benches take their current from the bias cell, as the macro does.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_bcs | ss | 1.08 V | -40 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |

## Runs

All runs are of 2026-12-26, on the circuits and benches of commit c7237a2 (the later commits change documents, pending items and a planted fault only). The commands, each from the project's root:

- startup, comp_offset and power_on: `signoff sim crossings/crossings.toml ota_ac startup comp_offset power_on --corner slow_bcs,fast_wcs,fast_cold,slow_hot --samples 0 -j 2 --out build/crossings/blocks`, on commit 3798899, whose bias cell, comparator and power-on pulse are those of c7237a2 (its ota_ac figures are superseded by the run below).
- ota_ac: `signoff sim crossings/crossings.toml ota_ac --corner slow_bcs,fast_wcs,fast_cold,slow_hot --samples 0 -j 2 --out build/crossings/ota`.
- loop and int1_settle: `signoff sim crossings/crossings.toml loop int1_settle --corner slow_bcs,fast_wcs,fast_cold,slow_hot --samples 0 -j 2 --out build/crossings/loops`.
- mod_dc at +0.25 of full scale: `signoff sim crossings/crossings.toml mod_dc --corner fast_cold,slow_hot --at vin_fs=0.25 --samples 0 -j 2 --out build/crossings/macro`.

`make crossings` runs the same benches at the same corners.

| Bench and figure | Limit | slow_bcs | fast_wcs | fast_cold | slow_hot |
|---|---|---|---|---|---|
| ota_ac, gain_db at 0 and ±0.34 V differential output | at least 55 dB | 62.2, 60.9, no hold | 58.6, 57.6, 57.6 | 63.0, 62.5, 62.5 | 57.2, 50.6, 50.5 |
| int1_settle, settle_ns | at most 25 ns | 14.9 | 11.3 | 12.2 | 13.5 |
| loop, pm_diff_deg | at least 60 deg | 63.5 | 75.7 | 64.4 | 73.9 |
| loop, pm_cm_deg | at least 45 deg | 74.1 | 71.0 | 71.7 | 72.9 |
| loop, pm_cm_reset_deg | at least 45 deg | 85.6 | 79.6 | 79.6 | 82.6 |
| startup, bias_error_pct | at most 1% | 8.8e-08 | 1.9e-08 | 3.4e-08 | 1.9e-09 |
| startup, ib1_ua | | 7.88 | 11.51 | 9.50 | 9.93 |
| comp_offset, offset_mv (no mismatch) | | 0.152 | 0.151 | 0.151 | 0.152 |
| power_on, por_pulse_ns | at least 1000 ns | 6636 | 7609 | 5029 | 10498 |
| power_on, por_end_us | 0.5 to 5 us | 2.19 | 2.61 | 0.03 | 6.05 |
| mod_dc, ones_fraction at +0.25 | 0.605 to 0.645 | | | 0.617 | 0.625 |

## What failed

At slow_hot (ss, 1.08 V, 85 C) the OTA core keeps 57.2 dB at the output common mode but only 50.5 dB at ±0.34 V differential output, for the reason found at fast_low: at 85 C and 1.08 V the four devices of the output stack need more headroom than the swing leaves (doc/failures.md, "OTA at fast_low"). At slow_bcs ota_ac held its first two points (62.2 and 60.9 dB) but missed the -0.34 V point by more than 2 mV, where it read 60.4 dB, so it printed no figure there; the secant steps on the differential input stopped after their five tries. The earlier version of the bench, which bisected the differential input, held all three points at slow_bcs (60.9 to 62.2 dB, run of build/crossings/blocks on commit 3798899).

The power-on pulse ends 0.03 us after the end of a 10 us supply ramp at fast_cold, against at least 0.5 us, and 6.05 us after it at slow_hot, against at most 5 us. At both it still lasts 5 us or more and clears the sequencer. The window of 0.5 us to 5 us holds at the sign-off corners and at slow_bcs and fast_wcs.

None of these was mended yet. Each stands in signoff/pending (crossing-slow-hot, crossing-slow-bcs, crossing-fast-cold).

## Mismatch in the loop

`make mismatch JOBS=5` (2026-12-25, crossings/mismatch.toml, at commit 657ad18 with the extracted OTA cores) ran the whole macro at +0.25 of full scale at typical with 5 fixed-seed mismatch samples of every device. Every sample holds the ones_fraction row's 0.605 to 0.645 over 128 cycles. It was not run again on the later circuits.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Ones-fraction | 0.6328 | 0.6250 | 0.6250 | 0.6250 | 0.6172 |
| Supply power (mW) | 0.752 | 0.746 | 0.739 | 0.748 | 0.741 |
