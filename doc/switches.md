# Switch on-resistance at slow

Runs: `signoff sim signoff/modulator.toml tgate_ron --corner slow` (and `--corner typical`, `--corner fast`),
schematic, 2026-12-25. The bench `tgate_ron` takes its gates from the integrators' network cells
(spice/int1_network.spice and spice/int2_network.spice), so that a size changed there reaches it. Each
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
| Input and x1 sampling, first integrator's reset, 16 um / 32 um | 0.3 V to 0.8 V | `ron_input_max` | 6158 Ohm | 294 Ohm | 106 Ohm | 2 kOhm: missed |
| same | at vcm, 0.55 V | `ron_input_at_vcm` | 6158 Ohm | 260 Ohm | 94 Ohm | |
| First integrator's virtual ground, 64 um / 32 um | vcmi, 0.5 V | `ron_vg1_at_vcmi` | 639 Ohm | 51 Ohm | 22 Ohm | |
| same | 0.45 V to 0.55 V | `ron_vg1_max` | 2019 Ohm | 68 Ohm | 25 Ohm | |
| Top plates, second integrator's virtual ground, 32 um / 8 um | vcmi, 0.5 V | `ron_vg_at_vcmi` | 1353 Ohm | 109 Ohm | 48 Ohm | |
| same | 0.45 V to 0.55 V | `ron_vg_max` | 4615 Ohm | 148 Ohm | 55 Ohm | |
| DAC to vrefp, 8 um / 48 um | vrefp, 0.8 V | `ron_dacp_at_vrefp` | 130 Ohm | 101 Ohm | 75 Ohm | |
| DAC to vrefn, 24 um / 8 um | vrefn, 0.3 V | `ron_dacn_at_vrefn` | 116 Ohm | 54 Ohm | 40 Ohm | |
| First integrator's phi2 path, DAC to vrefp plus virtual ground | | `ron_phi2_p` | 770 Ohm | 152 Ohm | 97 Ohm | 500 Ohm: missed |
| same, DAC to vrefn plus virtual ground | | `ron_phi2_n` | 756 Ohm | 104 Ohm | 62 Ohm | 500 Ohm: missed |

Both budgets are missed at slow: the sampling gate by about three times, the phi2 path by 50%. Near mid-rail at ss, 1.08 V and -40 C both
halves of a gate are in weak inversion (doc/failures.md, "Transmission gates at slow").

What holds instead:

- Settling. The plan's 500 Ohm was there to let the OTA, not the switches, set the first integrator's
  settling. With 32 um / 8 um virtual-ground gates (1.48 kOhm for the phi2 path) the step took 30.3 ns
  at slow; with 64 um / 32 um it takes 23.0 ns against the row's 25 ns
  (`signoff sim signoff/modulator.toml int1_settle --corner slow`, schematic, doc/failures.md).
- Sampling. With Cs1 = 0.5 pF the sampling time constant at slow is at most (6.2 + 1.35) kOhm (the input gate and a top-plate gate)
  x 0.5 pF = 3.8 ns, about 7 time constants in the 28 ns of phi1, which leaves about 6e-4 of each step
  unsettled. Part of that error depends on the signal, and the SNDR row will judge it once the model
  and its distortion terms are built. This is an estimate from the figures above, not a simulation.

The open item stands in signoff/pending as `switch-budgets`.
