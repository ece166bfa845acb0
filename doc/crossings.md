# Crossings of the ranges

The sign-off corners pair slow devices with the low supply, cold and the worst-case passives, and fast devices with hot and the best-case passives, at the high supply (fast) and at the low one (fast_low). The specification's ranges allow other pairings, so each block's shortest bench was run once more at the crossings below, outside CI, from crossings/crossings.toml (CI runs every configuration in signoff/, so the file lives apart). The OTA core is its extracted netlist with parallel fingers merged, as in the sign-off. Every other block is its schematic. The OTA benches take their current from the bias cell, as the macro does.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_bcs | ss | 1.08 V | -40 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |

## Runs

All runs are of 2026-12-26. ota_ac, loop, int1_settle and mod_dc ran on the circuits and benches of commit 350f9c1, with the replica that copies the sinks' current and the gates' junctions. startup, comp_offset and power_on ran earlier, on blocks that have not changed since (the bias cell, the comparator and the power-on pulse of c7237a2). The commands, each from the project's root:

- ota_ac, loop and int1_settle: `signoff sim crossings/crossings.toml ota_ac loop int1_settle --corner slow_bcs,fast_wcs,fast_cold,slow_hot --samples 0 -j 3 --out build/crossings/final`.
- mod_dc at +0.25 of full scale: `signoff sim crossings/crossings.toml mod_dc --corner fast_cold,slow_hot --at vin_fs=0.25 --samples 0 -j 2 --out build/crossings/final_macro`.
- startup, comp_offset and power_on: `signoff sim crossings/crossings.toml ota_ac startup comp_offset power_on --corner slow_bcs,fast_wcs,fast_cold,slow_hot --samples 0 -j 2 --out build/crossings/blocks`, on commit 3798899 (its ota_ac figures are superseded by the run above).

`make crossings` runs the same benches at the same corners.

| Bench and figure | Limit | slow_bcs | fast_wcs | fast_cold | slow_hot |
|---|---|---|---|---|---|
| ota_ac, gain_db at 0 and ±0.34 V differential output | at least 55 dB | 62.0, 60.5, 60.5 | 58.6, 57.3, 57.3 | 63.0, 62.5, 62.5 | 57.4, 52.0, 51.9 |
| int1_settle, settle_ns | at most 25 ns | 13.8 | 12.3 | 11.7 | 11.6 |
| loop, pm_diff_deg | at least 60 deg | 62.2 | 74.2 | 63.1 | 72.4 |
| loop, pm_cm_deg | at least 45 deg | 75.1 | 72.0 | 72.8 | 73.7 |
| loop, pm_cm_reset_deg | at least 45 deg | 85.6 | 79.7 | 79.7 | 82.6 |
| startup, bias_error_pct | at most 1% | 8.8e-08 | 1.9e-08 | 3.4e-08 | 1.9e-09 |
| startup, ib1_ua | | 7.88 | 11.51 | 9.50 | 9.93 |
| comp_offset, offset_mv (no mismatch) | | 0.152 | 0.151 | 0.151 | 0.152 |
| power_on, por_pulse_ns | at least 1000 ns | 6636 | 7609 | 5029 | 10498 |
| power_on, por_end_us | 0.5 to 5 us | 2.19 | 2.61 | 0.03 | 6.05 |
| mod_dc, ones_fraction at +0.25 | 0.605 to 0.645 | | | 0.617 | 0.625 |
| mod_dc, power_mw at +0.25 | | | | 0.869 | 0.681 |

## What failed

At slow_hot (ss, 1.08 V, 85 C) the OTA core keeps 57.4 dB at the output common mode but only 51.9 dB at ±0.34 V differential output, for the reason found at fast_low: at 85 C and 1.08 V the four devices of the output stack need more headroom than the swing leaves (doc/failures.md, "OTA at fast_low"). At slow_bcs ota_ac now holds all three points (62.0, 60.5 and 60.5 dB). On the core before the replica it missed its -0.34 V point there by more than 2 mV after the five secant steps on the differential input.

The power-on pulse ends 0.03 us after the end of a 10 us supply ramp at fast_cold, against at least 0.5 us, and 6.05 us after it at slow_hot, against at most 5 us. At both it still lasts 5 us or more and clears the sequencer. The window of 0.5 us to 5 us holds at the sign-off corners and at slow_bcs and fast_wcs.

None of these was mended yet. Each stands in signoff/pending (crossing-slow-hot, crossing-fast-cold).

## Mismatch in the loop

`make mismatch JOBS=5` (2026-12-25, crossings/mismatch.toml, at commit 657ad18 with the extracted OTA cores) ran the whole macro at +0.25 of full scale at typical with 5 fixed-seed mismatch samples of every device. Every sample holds the ones_fraction row's 0.605 to 0.645 over 128 cycles. It was not run again on the later circuits.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Ones-fraction | 0.6328 | 0.6250 | 0.6250 | 0.6250 | 0.6172 |
| Supply power (mW) | 0.752 | 0.746 | 0.739 | 0.748 | 0.741 |
