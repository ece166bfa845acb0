# Crossings of the ranges

The sign-off corners pair slow devices with the low supply, cold and the worst-case passives, and fast devices with the high supply, hot and the best-case passives. The specification's ranges allow other pairings, so each block's shortest bench was run once more at the crossings below, outside CI, from crossings/crossings.toml (CI runs every configuration in signoff/, so the file lives apart). The OTA core is its extracted netlist with parallel fingers merged, as in the sign-off. Every other block is its schematic. These runs were made on the core as drawn before commit 58cd2f6, which reordered the tracks of each routing channel, and they were not run again after it.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -40 C | wcs (the sign-off's slow corner) |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_bcs | ss | 1.08 V | -40 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |

## Runs

The bias, comparator and power-on benches come from `make crossings JOBS=3` (2026-12-25, build/crossings/summary.log). The OTA core's benches were run again after the CMFB's sense capacitors went to 1.25 pF, with `signoff sim crossings/crossings.toml ota_ac loop int1_settle --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 3` (2026-12-25), and those are the figures below.

| Bench and figure | Limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| ota_ac, lowest gain_db | at least 55 dB | 59.8 | no value (23.1 to 44.0 dB) | 59.9 | 57.9 |
| int1_settle, settle_ns | at most 25 ns | 21.8 | 9.3 | 16.9 | 12.0 |
| loop, pm_diff_deg | at least 60 deg | 74.3 | 63.7 | 66.3 | 73.2 |
| loop, pm_cm_deg | at least 45 deg | 70.7 | 71.4 | 71.3 | 69.9 |
| startup, bias_error_pct | at most 1% | 1.4e-08 | 4.2e-10 | 8.8e-08 | 1.9e-08 |
| startup, ib1_ua | | 6.33 | 13.37 | 7.88 | 11.51 |
| comp_offset, offset_mv (no mismatch) | | 0.152 | 0.152 | 0.152 | 0.151 |
| power_on, por_pulse_ns | at least 1000 ns | 7444 | 7218 | 6636 | 7609 |
| power_on, por_end_us | 0.5 to 5 us | 3.00 | 2.77 | 2.19 | 2.61 |

## What failed

At fast_hot_low (ff, 1.08 V, 85 C) the OTA core loses its gain. ota_ac reads 23.1, 37.4 and 44.0 dB at 0 and ±0.34 V differential output and misses each held output point by more than 2 mV, so it prints no figure. Everything else at that crossing holds, the first integrator settles in 9.3 ns and both loops keep their margins, so the core still works there as an amplifier with low gain. The likely cause is headroom: the output common mode sits at 0.57 V and the PMOS load and cascode share the remaining 0.51 V. It was not mended in this issue and stands in signoff/pending as crossing-fast-hot-low.

Before the sense capacitors went from 1.0 pF to 1.25 pF the first run also missed the differential margin at fast_hot_low (57.8 degrees) and kept only 60.6 degrees at slow_bcs. The larger capacitors mended both.

## Mismatch in the loop

`make mismatch JOBS=5` (2026-12-25, crossings/mismatch.toml, at commit 657ad18 with the extracted OTA cores) ran the whole macro at +0.25 of full scale at typical with 5 fixed-seed mismatch samples of every device. Every sample holds the ones_fraction row's 0.605 to 0.645 over 128 cycles.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Ones-fraction | 0.6328 | 0.6250 | 0.6250 | 0.6250 | 0.6172 |
| Supply power (mW) | 0.752 | 0.746 | 0.739 | 0.748 | 0.741 |

An earlier run of the same target, with 1.0 pF sense capacitors, gave 0.625 in samples 2 to 5, and sample 1 stopped with 'timestep too small' at 2.31 us.
