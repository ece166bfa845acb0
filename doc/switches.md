# Switch on-resistance at slow

Runs: `signoff sim signoff/modulator.toml tgate_ron --corner slow,typical,fast,fast_low -j 2 --out build/h/tgate_ron`,
schematic, 2026-12-26, after the first integrator's input gates went from 48 um / 96 um (2024 Ohm at
slow) to 96 um / 192 um for the sampler row. They had gone from 16 um / 32 um (6158 Ohm) to 48 um / 96 um
before that. The x1 sampling gates stay at 16 um / 32 um, about 6.2 kOhm at slow near vcm. The reset's
gates are not measured here: its output joins are sized like the first cut's input gates (48 um / 96 um
in the first integrator) and its summing-node gates like the top-plate gates. The bench `tgate_ron`
takes its gates from the integrators' network cells (spice/int1_network.spice and
spice/int2_network.spice), so that a size changed there reaches it. Each copy of a network has its phase
pins held so that one path of gates joins two of its pins, all pins are swept together from 0.3 V to
0.8 V with a 1 mV drop to the measured one, and each gate's resistance is solved from the paths. For
example, the input gate in series with either DAC gate, and the two DAC gates in series, give all three
gates. The first integrator's virtual-ground figure comes from the path through its top-plate gate,
beside which the resonator's 1 um / 1 um pair conducts, so it reads about 5% below the gate alone. The
slow corner is the kit's ss models at 1.08 V and -40 C.

The plan gives two budgets at slow: each sampling gate under 2 kOhm over the whole input range, and
the DAC gate plus the virtual-ground gate together under 500 Ohm in phi2.

| Gate (wn / wp) | Where it works | Figure | slow | typical | fast | fast_low | Plan's budget at slow |
|---|---|---|---|---|---|---|---|
| First integrator's input sampling, 96 um / 192 um | 0.3 V to 0.8 V | `ron_input_max` | 991 Ohm | 48 Ohm | 18 Ohm | 34 Ohm | 2 kOhm: met |
| same | at vcm, 0.55 V | `ron_input_at_vcm` | 991 Ohm | 43 Ohm | 16 Ohm | 34 Ohm | |
| First integrator's virtual ground, 64 um / 32 um | vcmi, 0.5 V | `ron_vg1_at_vcmi` | 639 Ohm | 51 Ohm | 22 Ohm | 62 Ohm | |
| same | 0.45 V to 0.55 V | `ron_vg1_max` | 2019 Ohm | 68 Ohm | 25 Ohm | 78 Ohm | |
| Top plates, second integrator's virtual ground, 32 um / 8 um | vcmi, 0.5 V | `ron_vg_at_vcmi` | 1353 Ohm | 109 Ohm | 48 Ohm | 143 Ohm | |
| same | 0.45 V to 0.55 V | `ron_vg_max` | 4615 Ohm | 148 Ohm | 55 Ohm | 193 Ohm | |
| DAC to vrefp, 8 um / 48 um | vrefp, 0.8 V | `ron_dacp_at_vrefp` | 130 Ohm | 101 Ohm | 75 Ohm | 70 Ohm | |
| DAC to vrefn, 24 um / 8 um | vrefn, 0.3 V | `ron_dacn_at_vrefn` | 116 Ohm | 54 Ohm | 40 Ohm | 68 Ohm | |
| First integrator's phi2 path, DAC to vrefp plus virtual ground | | `ron_phi2_p` | 770 Ohm | 151 Ohm | 97 Ohm | 132 Ohm | 500 Ohm: missed |
| same, DAC to vrefn plus virtual ground | | `ron_phi2_n` | 756 Ohm | 104 Ohm | 62 Ohm | 130 Ohm | 500 Ohm: missed |

The input gate now meets its budget at slow. The x1 sampling gate misses it by about three times and
the phi2 path by 50%. Near mid-rail at ss, 1.08 V and -40 C both halves of a gate are in weak inversion
(doc/failures.md, "Transmission gates at slow").

What holds instead:

- Settling. The plan's 500 Ohm was there to let the OTA, not the switches, set the first integrator's
  settling. With 32 um / 8 um virtual-ground gates (1.48 kOhm for the phi2 path) the step took 30.3 ns
  at slow; with 64 um / 32 um it took 23.0 ns against the row's 25 ns on the first cut, and with the
  CMFB's sense capacitors at 1.25 pF it takes 16.6 ns on the extracted core, with the 96 um / 192 um
  input gates as with the 48 um / 96 um ones
  (`signoff sim signoff/modulator.toml int1_settle --corner slow --out build/h/a1-settle-slow`, 2026-12-26).
- Sampling. The budget stood for the linearity of the first integrator's sampling, which the sampler
  bench measures directly as the distortion of its per-cycle increments (the project's row
  sampler_distortion), and the design bench sampler_split measures apart from the transfer. With
  48 um / 96 um input gates the voltage across Cs1 as phase 1 ends carried -63.6 dB of harmonics at
  slow, and with 96 um / 192 um it carries -68.6 dB, which brings the row from -62.8 dB to -67.3 dB
  there (doc/failures.md, "Integrator benches"). At typical, fast and fast_low it is under -104 dB with
  either size. The next section gives the error as a function of the input.

## Sampling delay of the input gates

While phase 1 tracks the input, the current into Cs1 flows through the input gate, so Cs1 lags the
input by the gate's resistance (plus the top-plate gate's and the source's) times Cs1. At slow the
resistance peaks where the input crosses vcm, so the lag follows the signal and bends the sampled tone.
The resistance of one gate of each size at slow comes from a hand run of spice/tgate.spice with the
kit's mos_ss at 1.08 V and -40 C, swept from 0.40 V to 0.70 V with a 1 mV drop across the gate (plain
ngspice beside the kit's .spiceinit, 2026-12-26):

| Input gate | 0.425 V | 0.45 V | 0.50 V | 0.55 V | 0.60 V | 0.675 V |
|---|---|---|---|---|---|---|
| 48 um / 96 um | 201 Ohm | 299 Ohm | 875 Ohm | 2069 Ohm | 737 Ohm | 190 Ohm |
| 96 um / 192 um | 101 Ohm | 149 Ohm | 437 Ohm | 1034 Ohm | 368 Ohm | 95 Ohm |

sampler_split fits the lag of the differential voltage across Cs1, read 0.5 ns before each end of
phase 1, behind the bench's source as

    tau(x) = tau0 + tau1 / (1 + (x / w)^2)

with x the source in units of the 0.5 V differential full scale. This is an RC lag through a gate whose
conductance grows with the square of x. For the behavioural model, the first integrator's sampled input
becomes u(t_n - tau(u_n)), or u_n - tau(u_n) du/dt for an input that is not a known tone. The fit holds
for |x| up to 0.5, the range of the -6 dBFS tone that the row uses.

| Corner | Input gate | tau0 | tau1 | w | tau(0) | tau(0.5) | Fit residue | Sampled distortion |
|---|---|---|---|---|---|---|---|---|
| slow | 48 um / 96 um | 834 ps | 1447 ps | 0.161 | 2281 ps | 970 ps | 1.9 uV | -63.6 dB |
| slow | 96 um / 192 um | 857 ps | 813 ps | 0.161 | 1669 ps | 933 ps | 0.8 uV | -68.6 dB |
| typical | 96 um / 192 um | 147 ps | 45 ps | 0.898 | 191 ps | 181 ps | 0.002 uV | -107.1 dB |
| fast | 96 um / 192 um | 83 ps | 52 ps | 2.26 | 135 ps | 132 ps | 0.009 uV | -120.4 dB |
| fast_low | 96 um / 192 um | 150 ps | 41 ps | 0.962 | 191 ps | 182 ps | 0.001 uV | -108.9 dB |

Runs: `signoff sim signoff/modulator.toml sampler_split --corner C --at level_fs=0.5 --out build/h/a1-C`
for the 96 um / 192 um rows, 2026-12-26, extracted OTA core. The 48 um / 96 um row comes from the run
`--out build/h/split-slow` on the deck's first version, which wrote the same traces into two files. Away
from slow the lag hardly moves over the range, so it only shifts the phase of the tone. Where w is much
larger than 0.5, tau0 and tau1 trade against each other, and only tau(x) itself is meaningful.
