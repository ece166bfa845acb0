# Switch on-resistance at slow

Runs: `signoff sim signoff/modulator.toml tgate_ron --corner slow,typical,fast -j 3`, schematic,
2026-12-25, after the first integrator's input gates went from 16 um / 32 um (6158 Ohm at slow) to
48 um / 96 um for the sampler row. The x1 sampling gates stay at 16 um / 32 um, about 6.2 kOhm at slow
near vcm. The reset's gates are not measured here: its output joins are sized like the input gates
(48 um / 96 um in the first integrator) and its summing-node gates like the top-plate gates. The bench
`tgate_ron` takes its gates from the integrators' network cells (spice/int1_network.spice and
spice/int2_network.spice), so that a size changed there reaches it. Each
copy of a network has its phase pins held so that one path of gates joins two of its pins, all pins are
swept together from 0.3 V to 0.8 V with a 1 mV drop to the measured one, and each gate's resistance is
solved from the paths. For example, the input gate in series with either DAC gate, and the two DAC
gates in series, give all three gates. The first integrator's virtual-ground figure comes from the path
through its top-plate gate, beside which the resonator's 1 um / 1 um pair conducts, so it reads about 5%
below the gate alone. The slow corner is the kit's ss models at 1.08 V and -40 C.

The plan gives two budgets at slow: each sampling gate under 2 kOhm over the whole input range, and
the DAC gate plus the virtual-ground gate together under 500 Ohm in phi2.

| Gate (wn / wp) | Where it works | Figure | slow | typical | fast | Plan's budget at slow |
|---|---|---|---|---|---|---|
| First integrator's input sampling, 48 um / 96 um | 0.3 V to 0.8 V | `ron_input_max` | 2024 Ohm | 98 Ohm | 35 Ohm | 2 kOhm: missed by 1% |
| same | at vcm, 0.55 V | `ron_input_at_vcm` | 2024 Ohm | 86 Ohm | 31 Ohm | |
| First integrator's virtual ground, 64 um / 32 um | vcmi, 0.5 V | `ron_vg1_at_vcmi` | 639 Ohm | 51 Ohm | 22 Ohm | |
| same | 0.45 V to 0.55 V | `ron_vg1_max` | 2019 Ohm | 68 Ohm | 25 Ohm | |
| Top plates, second integrator's virtual ground, 32 um / 8 um | vcmi, 0.5 V | `ron_vg_at_vcmi` | 1353 Ohm | 109 Ohm | 48 Ohm | |
| same | 0.45 V to 0.55 V | `ron_vg_max` | 4615 Ohm | 148 Ohm | 55 Ohm | |
| DAC to vrefp, 8 um / 48 um | vrefp, 0.8 V | `ron_dacp_at_vrefp` | 130 Ohm | 101 Ohm | 75 Ohm | |
| DAC to vrefn, 24 um / 8 um | vrefn, 0.3 V | `ron_dacn_at_vrefn` | 116 Ohm | 54 Ohm | 40 Ohm | |
| First integrator's phi2 path, DAC to vrefp plus virtual ground | | `ron_phi2_p` | 770 Ohm | 152 Ohm | 97 Ohm | 500 Ohm: missed |
| same, DAC to vrefn plus virtual ground | | `ron_phi2_n` | 756 Ohm | 104 Ohm | 62 Ohm | 500 Ohm: missed |

Both budgets are missed at slow: the input gate by 1%, the x1 sampling gate by about three times, the phi2 path by 50%. Near mid-rail at ss, 1.08 V and -40 C both
halves of a gate are in weak inversion (doc/failures.md, "Transmission gates at slow").

What holds instead:

- Settling. The plan's 500 Ohm was there to let the OTA, not the switches, set the first integrator's
  settling. With 32 um / 8 um virtual-ground gates (1.48 kOhm for the phi2 path) the step took 30.3 ns
  at slow; with 64 um / 32 um it took 23.0 ns against the row's 25 ns on the first cut, and with the
  CMFB's sense capacitors at 1.25 pF it takes 21.8 ns on the extracted core
  (`signoff sim signoff/modulator.toml int1_settle --corner slow`, doc/failures.md).
- Sampling. The budget stood for the linearity of the first integrator's sampling, which the sampler
  bench now measures directly as the distortion of its per-cycle increments (the project's row
  sampler_distortion). With 16 um / 32 um input gates their 2 to 6 kOhm at slow made the sampling delay
  follow the signal, -54.7 dB at -6 dBFS and 250 kHz, and the 48 um / 96 um gates give -61.5 dB
  (`signoff sim signoff/modulator.toml sampler --corner slow --at level_fs=0.5`, schematic). The row's
  -64 dB is still missed and stands in signoff/pending.
