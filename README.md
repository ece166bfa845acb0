# maasigmadelta

maasigmadelta is a second-order, single-bit, discrete-time delta-sigma modulator for the receive baseband of a low-IF radio, built as a hard macro on IHP SG13G2 with the 1.2 V sg13_lv devices. It samples at 16 MHz and converts a 250 kHz band (oversampling ratio 32). It runs from 1.08 V to 1.32 V over -40 C to 85 C. Full scale is ±0.5 V differential, and the clock, the references and the common-mode levels come from outside. A power-down pin stops every block, and a wake-up sequencer raises ready once the loop may be used.

```
             vrefp vrefn vcm vcmi
                 |    |    |   |
   inp ---+  +---v----v----v---v---+     +-------------------+
          +->| int1: Cs1/Ci1 = 1/4 |---->| int2: x1/2 - v/4  |---+
   inn ---+  | + resonator -0.006x2|<-+  |  folded-cascode   |   |
             |  folded-cascode OTA |  |  |  OTA at half bias |   |
             +----------^----------+  |  +--------^----------+   |
                        | dac         +-------- x2 -------------+|
                        |                                        v
   clk --> clock generator (ph1, ph2, delayed copies, dac) --> StrongARM --> SR latch --> bit
   pd  --> bias (beta multiplier, start-up, power-down) --> 10 uA, 5 uA
   pd, clk, por --> wake-up sequencer (SystemVerilog) --> rst, ready
```

The loop is the Boser-Wooley structure with two delaying integrators and a small resonator feedback that moves the noise-transfer zeros into the band. In units of the 0.5 V differential reference it computes

    x1[n+1] = x1[n] + 0.25 (u[n] - v[n]) - 0.006 x2[n]
    x2[n+1] = x2[n] + 0.5 x1[n] - 0.25 v[n]
    v[n]    = sign(x2[n])

Every switch is an sg13_lv transmission gate, every capacitor a cap_cmim and every resistor an rppd.

## Results

The analog figures below come from transistor-level netlists in which the OTA core of each integrator is its drawn layout, extracted with capacitance only and with its parallel fingers merged, and every other block is its schematic with the kit's cparasitic as estimated wire loads. The SNDR rows are judged on the behavioural model, whose parameters come from block runs at the same corner on those netlists and whose noise is estimated from .noise. The sequencer's figures come from its RTL benches and from the stock stdcell flow. In the whole-macro benches the sequencer runs as its Verilator model through d_cosim, which draws no supply current, so powerdown runs its synthesised stdcell netlist instead and counts its leakage. Corners: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 85 C; fast_low is ff, 1.08 V, 85 C, the fast devices at the low supply, which the first two diagonals of the range leave out.

The tables below are signoff's own tables of the rows (build/signoff/modulator/spec/table.md and build/signoff/ota_core/spec/table.md), copied unchanged from the run of `bash .ci/run` on a clean clone of commit c7237a2 with an empty HOME, 2026-12-26. That run ended with exit 2, because the planted model fault's patch no longer applied to the network with the wider input gates, the sampler's pending row had nothing left under it, and the rows that fail did not yet stand in signoff/pending. The commits after it bring the fault's patch up to date, write signoff/pending and change documents; their circuits and benches are those of c7237a2. The updated patch was run with `signoff run signoff/modulator.toml --only faults` on a clone of commit 9a9de0e (2026-12-26): under it the sndr row read 39.4 to 43.0 dB at every corner, so the fault is caught, and that run was stopped during its clean comparison, so its verdict line was not reached. signoff writes "met" where every block in a row's bench is drawn or is the kit's, and "met on the schematic" where any is not. The OTA core is the extracted one in every bench that holds it, so every modulator row judges the extracted core among schematic blocks (the integrators' networks, the clock generator, the bias, the comparator and the power-on pulse are not drawn), and ota_gain there is "missed on the schematic" because its bench now holds the bias cell. "Worst" is the worst corner's figure, and "Least" and "Greatest" span all corners (or the 40 mismatch samples) that the row runs. The model prints four SNDR figures at each corner, one for each tone, so its rows hold 16 values.

The transistor spectrum at slow in doc/datasheet.md comes from `make spectrum CORNER=slow` on commit 3ca4e3f, before the changes of 2026-12-26 to the OTA benches, the reset, the input gates and the clock generator: the whole macro on transistors gave 57.2 dB for a -6 dBFS tone in bin 9 of a 2048-cycle Hann-windowed record, and the model with its noise off 56.2 dB for the same tone, record and window. A 2048-cycle SNDR moves with the tone by 1.9 dB (standard deviation over the odd bins 7 to 29 in the model), so the 1.0 dB between them is within that scatter. doc/datasheet.md was not generated again from the run of c7237a2, so its tables are those of d7d9ee0.

The modulator:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain with its common-mode feedback, extracted | at least 55 | 43.674 | dB | fast_low | 43.674 | 63.04 | missed on the schematic |
| OTA input offset, untrimmed, 40 fixed-seed mismatch samples at typical, extracted | at least -8, at most 8 | 4.5784 | mV | typical sample 5 | -3.0147 | 4.5784 | met on the schematic |
| First integrator settling to 0.1% of a 0.4 V differential output step, extracted | at most 25 | 18.532 | ns | slow | 7.2311 | 18.532 | met on the schematic |
| Differential loop phase margin of each integrator in its integrating phase, with its real load | at least 60 | 69.047 | deg | fast | 69.047 | 69.871 | met on the schematic |
| Common-mode feedback loop phase margin of each integrator, with its real load | at least 45 | 71.013 | deg | fast | 71.013 | 74.477 | met on the schematic |
| Ones-fraction of the bitstream for a +0.25 full-scale DC input over 128 cycles, transistors | at least 0.605, at most 0.645 | 0.61719 |  | typical | 0.61719 | 0.625 | met on the schematic |
| Ones-fraction error against (1 + x)/2 for DC inputs x of -0.5, 0 and +0.5 of full scale over 128 cycles, transistors | at most 0.02 | 0.007812 |  | typical vin_fs=-0.5 | 0 | 0.007812 | met on the schematic |
| Supply power while converting, transistors | at most 1.6 | 0.7428 | mW | typical | 0.7428 | 0.7428 | met on the schematic |
| Time from power-down release to ready, transistors with the sequencer | at most 2 | 1.589 | us | slow | 1.5888 | 1.589 | met on the schematic |
| Bias current error against its final value when ready rises, transistors | at most 1 | 0.034159 | % | slow | 0.00037404 | 0.034159 | met on the schematic |
| Bias current error against its final value 2 us after a 10 us supply ramp with power-down low, transistors | at most 1 | 4.6713e-08 | % | typical | 4.2239e-10 | 4.6713e-08 | met on the schematic |
| Supply current in power-down with the clock running, transistors | at most 1 | 5.9464 | uA | fast | 5.9464 | 5.9464 | missed on the schematic (stretch) |
| Comparator input offset, untrimmed, sigma of 40 fixed-seed mismatch samples at typical | no limit | 3.6231 | mV | typical, sigma of 40 samples | 3.6231 | 3.6231 | measured on the schematic (stretch) |
| Area of the drawn OTA and common-mode feedback core | no limit | 37908 | um2 | the bounding box of ota_core | 37908 | 37908 | measured (stretch) |
| SNDR in 250 kHz for a -6 dBFS tone, model with block parameters and .noise estimates from the same corner | at least 54 | 58.178 | dB | typical | 58.178 | 58.603 | met on the schematic |
| SNDR stretch goal, model | at least 57 | 58.178 | dB | typical | 58.178 | 58.603 | met on the schematic (stretch) |
| Largest difference between the model and the transistor first-integrator waveform over 64 cycles | at most 2 | 1.0959 | % FS | fast | 0.3014 | 1.0959 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Checks made by the self-checking sequencer bench | at least 20 | 284 |  | typical | 284 | 284 | met |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing violations of the sequencer through the stdcell flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and fast Liberty corners | at least 0 | 48.708 | ns | typical | 48.708 | 48.708 | met |
| Worst hold slack of the routed sequencer at the slow and fast Liberty corners | at least 0 | 0.156 | ns | typical | 0.156 | 0.156 | met |
| Timing derate applied early and late in the sequencer's timing | at least 5 | 5 | % | typical | 5 | 5 | met |
| Power-on pulse that clears the sequencer while the supply ramps with pd low, transistors | at least 1000 | 6761.6 | ns | fast | 6761.6 | 7444.1 | met on the schematic |
| End of the power-on pulse after a 10 us supply ramp, transistors | at least 0.5, at most 5 | 1.7623 | us | fast | 1.7623 | 2.9996 | met on the schematic |
| Power-on pulse generator supply current after power-up, transistors | at most 100 | 10.629 | nA | fast | 0.19921 | 10.629 | met on the schematic (stretch) |
| Largest output common-mode error of either integrator against vcm at the end of each phase over the first 8 cycles after ready, transistors | at most 20 | 26.893 | mV | fast_low | 7.0248 | 26.893 | missed on the schematic |
| Distortion of the first integrator's per-cycle increments for a 250 kHz tone at -6 dBFS, transistors | at most -64 | -68.117 | dB | slow level_fs=0.5 | -81.392 | -68.117 | met on the schematic |
| Distortion of the first integrator's per-cycle increments for a 250 kHz tone at full scale, transistors | no limit | -78.48 | dB | typical level_fs=1.0 | -86.605 | -69.021 | measured on the schematic (stretch) |
| N+ areas outside a well farther than 20 um from a substrate tie, the project's own measurement of LU.b on the drawn core | at most 0 | 0 |  | typical | 0 | 0 | met |
| gaps beside wide lines on Metal1 to Metal5 and TopMetal2 narrower than 0.22, 0.24, 0.6 or 5 um, the project's own measurement on the drawn core | at most 0 | 0 |  | typical | 0 | 0 | met |

The drawn OTA core on its own:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain with its common-mode feedback, on the extracted layout of the OTA core | at least 55 | 42.624 | dB | fast_low | 42.624 | 63.06 | missed |

Open items, each with its figure and reason, are in signoff/pending; CI prints them. The switch on-resistances at slow against the plan's budgets are in doc/switches.md.

## Behavioural model

The SNDR rows are judged on the behavioural model (src/maasigmadelta/model.py), because a record long enough for a stable SNDR costs days on transistors. It runs the loop above one clock cycle at a time, in units of the 0.5 V reference, with each integrator built from its own capacitors and OTA:

    v[n]    = sign(x2[n] + (Voff,c + e_c[n]) / Vref)
    q1      = Cs1 (u[n] + (Voff,1 + e_1[n]) / Vref - v[n]) - Cr (x2[n] + e_r[n] / Vref)
    q2      = Cs2a (x1[n] + (Voff,2 + e_2a[n]) / Vref) - Cs2b (v[n] + e_2b[n] / Vref)
    Ci x* + (Ci + S + Cp) g(x*) = Ci x[n] + (Ci + Cp) g(x[n]) + q
    x[n+1]  = settle(x[n], x*)

The fourth line is the charge balance of each integrator in phase 2, with integrating capacitor Ci, sampling capacitors Cs (their sum S) and summing-node wire load Cp. g(x) is the differential input that the OTA needs to hold its differential output at x. We describe the OTA by its static gain, which falls with the output swing:

    A(x) = A0 (1 - a x^2),    g(x) = x / A(x),    dx/dg = A0 (1 - a x^2)^2 / (1 + a x^2)

with x in volts. An AC run at a held output reads the slope dx/dg, the incremental gain, which is about A0 (1 - 3 a x^2), so A0 and a are fitted to ota_ac's three held points (0 and ±0.34 V) by least squares on the logarithm of that slope. With three such points the fit gives A0 the gain at zero output and the slope at ±0.34 V the geometric mean of the two outer gains. The balance is solved by Newton's method in every cycle. The output never reaches 1/sqrt(a), which stands for the OTA's swing. With a = 0 it is the linear integrator x* = p x[n] + q/D with D = Ci + (Ci + S + Cp)/A0 and pole p = (Ci + (Ci + Cp)/A0)/D, so a 40 dB OTA leaks (S/Ci)/(1 + A0 + S/Ci) a cycle. For example the first OTA at typical reads 60.25 dB at zero output and 59.29 dB at ±0.34 V, which gives a = 0.32 /V^2, so its static gain is 3.7% lower at the 0.34 V that x1 reaches at -6 dBFS. At fast_low the same OTA gives a = 3.2 /V^2, and its static gain falls by 37% there, yet the model's SNDR stays at 58 dB, because the loop keeps the in-band part of x1 small.

`settle` slews at the OTA's slew rate and then decays with the closed-loop time constant 1/(2 pi beta GBW), beta = Ci/(Ci + S + Cp), over the time from the DAC edge to the end of phase 2. e_1 holds the kT/C of Cs1 in both phases (4kT/Cs1 differential), the first OTA's white noise integrated over pi/2 beta GBW, and its flicker noise as a seeded 1/f sequence. e_r, e_2a and e_2b are the kT/C of Cr, Cs2a and Cs2b, and e_c is the comparator's noise. Every noise comes from its own seeded generator. ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure is an estimate from .noise.

The model bench (`make model CORNER=slow`, src/maasigmadelta/model_bench.py) runs the blocks at signoff's corner through signoff's netlist, extracted core included, and takes the parameters from them. Both OTA cores take their current from the bias cell, as in the macro, so each runs at its own current at every corner (ib1 is about 6.3, 10, 13.4 and 14.4 uA at slow, typical, fast_low and fast, and ib2 half of it). The other output of the bias cell feeds a copy of the OTA's reference diode.

| Parameter | Block run |
|---|---|
| Cs1, Cr, Ci1, Cs2a, Cs2b, Ci2 and the summing-node wire loads | the cap_cmim and cparasitic instances of int1_network and int2_network in the netlist, each size measured in an AC run at the corner |
| first OTA: A0, a, GBW, DC offset, noise density | ota_ac (bench/ota_ac.sp) on the first OTA core, fed by ib1, in the first integrator's phase 2 load: A0 and a from its three held points, and .noise (without KLU) fitted to K/f + W below GBW/10 |
| second OTA: A0, a, GBW, DC offset | the same deck body (bench/model/ota2_ac.sp) on the second OTA core, fed by ib2, in the second integrator's phase 2 load: Ci2, Cs2a and Cs2b on its summing nodes, and the first integrator's Cr and the comparator (strobe low) on its outputs |
| slew rate of each OTA | each core's output current against a large differential input with its outputs held at vcm, on its own bias current: 2 pi GBW times the largest current over the transconductance |
| transfer window | the clock generator driving both networks: DAC edge to the end of phase 2 |
| comparator offset and noise | comp_offset, and .noise at the comparator's balance point integrated up to 8 MHz |

The model bench at each corner gave these parameters and figures (`signoff sim signoff/modulator.toml model --corner C --samples 0 --out build/h/model-C` on commit 0a6b302, 2026-12-26, extracted OTA cores among schematic blocks):

| Figure | typical | slow | fast | fast_low |
|---|---|---|---|---|
| First OTA: A0 (dB) | 60.25 | 63.04 | 58.25 | 54.56 |
| First OTA: slope at ±0.34 V (dB) | 59.29 | 61.88 | 56.91 | 43.69 |
| First OTA: a (1/V^2) | 0.316 | 0.383 | 0.441 | 3.230 |
| First OTA: GBW (MHz) | 149.7 | 114.9 | 193.0 | 176.1 |
| First OTA: slew rate (V/us) | 144.5 | 82.2 | 236.8 | 196.1 |
| Second OTA: A0 (dB) | 61.89 | 65.65 | 59.19 | 56.77 |
| Second OTA: slope at ±0.34 V (dB) | 61.27 | 64.83 | 58.52 | 53.57 |
| Second OTA: a (1/V^2) | 0.205 | 0.271 | 0.222 | 1.036 |
| Second OTA: GBW (MHz) | 110.8 | 82.6 | 147.7 | 133.7 |
| Second OTA: slew rate (V/us) | 93.0 | 52.4 | 155.3 | 131.5 |
| SNDR of the four tones (dB) | 58.33, 58.53, 58.59, 58.03 | 58.60, 58.15, 58.26, 58.13 | 58.28, 57.88, 58.23, 58.13 | 58.03, 58.30, 58.42, 58.33 |
| model.error_pct (% FS) | 0.901 | 0.543 | 1.066 | 0.495 |
| Second OTA's runs (s) | 127 | 182 | 104 | 77 |
| All block runs (s) | 284 | 314 | 229 | 206 |
| Transistor integrator (s) | 293 | 298 | 286 | 291 |
| Whole bench (s) | 327 | 349 | 317 | 325 |

The second OTA's gain is higher than the first's and its curve flatter, and its GBW and slew rate are about 0.75 and 0.65 of the first's, not the half that the model took before it had a run of its own.

It prints model.sndr_db for a -6 dBFS tone at four frequencies in the band, each from 262144 cycles with its own seed. At that length one tone's SNDR scattered by 0.12 dB (sigma) over six seeds, against 0.27 dB at 65536 cycles (model at fast, parameters from the model bench's run of 58cd2f6). It then runs the first integrator on transistors, with the second integrator, the comparator, the clock generator and the bias around it, open loop for 64 cycles after 12 cycles of reset, driven by a 250 kHz tone at -6 dBFS and by the bits that the model computed for that tone with its noise off. Those bits come from the model with the networks' measured capacitors and an ideal OTA, so that the transistor run can start beside the block runs. The whole model's first integrator then gets the same tone and bits and starts from the transistors' states when reset ends. model.error_pct is the largest difference in x1 at the end of phase 2, in % of the 0.5 V full scale.

The bench runs the second OTA's two runs first, then the first OTA's, the clock generator's and the comparator's, one after another in one thread beside the transistor integrator, so that no more than two ngspice runs go at once. In the runs above each of the second OTA's runs took at most 167 s against the transistor run's 286 to 298 s, and all block runs together took 206 to 314 s, so only at slow did they end after the transistor run, by 16 s. The whole bench took 5.3 to 5.8 minutes a corner, against 4.9 to 5.4 minutes in the CI run of d7d9ee0. The transistor run's 0.5 ns step limit, which fast_low needs, added most of that, and the curved charge balance makes the four SNDR records about 25 s slower.

## Run time

- Ten whole-macro cycles at slow cost 51.8 s with the extracted OTA cores (fingers merged), 48.9 s with their schematics and 153.5 s with Magic's own extraction of one device a finger, so Magic's netlist costs three times as much and the sign-off simulates the merged one. Each figure is the difference between runs of `signoff sim signoff/modulator.toml mod_dc --corner slow -j 1 --at vin_fs=0.25 --at count_to=T` with T = 0.725e-6 and T = 0.1e-6 (`--schematic` for the schematics, and a copy of the configuration without the `extracted` key for Magic's netlist), 2026-12-25, with three to seven other runs on the machine. On an otherwise idle machine the schematic had taken 37.2 s (3.7 s a cycle) before the core was drawn. The plan's 3 s a cycle is missed and stays open as macro-speed.
- `bash .ci/run` on a clean clone of commit c7237a2 with an empty HOME took 48 min 54 s of wall time on 8 cores, 2026-12-26, with other runs beside it for its first 9 minutes, and its processes used 349 core-minutes of CPU (user time of the whole process tree from `/usr/bin/time -v`). The modulator's spec group took 48 minutes (2882 s): with four corners it runs seven mod_dc runs, which took 25 to 30 minutes each with the machine fully loaded, against 12 to 13 minutes in the three-corner run of d7d9ee0 with six of them. That run ended in the faults group, whose model fault did not apply (see Results), so it does not include the model fault's four model runs, about 10 minutes each beside one another. The run of d7d9ee0 at three corners took 33 min 41 s and about 164 core-minutes in its spec group. The 30 minutes that CI aims at and the 200 core-minutes are missed and stand in signoff/pending as ci-time.
- New benches and what they cost in that run: the drawn core's ota_ac (bench/ota_core_ac.sp) runs four bias currents at each corner, 5 to 10 minutes a corner and 11 minutes for its spec group; the modulator's ota_ac on the bias cell took 1 to 2 minutes a corner; the model bench, with its second OTA's own runs, took about 10 minutes a corner with four corners side by side (5.3 to 5.8 minutes a corner on a lighter machine, see the model section).
- sampler took 4.0 to 4.6 minutes a corner and its design deck sampler_split, which saves the plates of Cs1 as well, 4.3 to 5.7 minutes, each run with `-j 1` beside three to six other runs on the machine (2026-12-26). sampler_split is not in CI.

## Pins

| Pin | Direction | Level |
|---|---|---|
| inp, inn | analog in | vcm ± 0.25 V each at full scale |
| vrefp, vrefn | analog in | vcm ± 0.25 V (0.5 V differential) |
| vcm | analog in | 0.55 V: signal, reference and OTA output common mode |
| vcmi | analog in | 0.5 V: OTA input and virtual-ground common mode |
| clk | digital in | 16 MHz, 50% duty |
| pd | digital in | power-down, high active |
| bit | digital out | 1 when the loop's decision is positive |
| ready | digital out | high once the wake-up count has ended |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Getting started

Two commands set everything up on a fresh machine with the design tools installed (ngspice, Verilator, Icarus, Yosys, the OpenROAD flow scripts under $FLOW_HOME, the IHP kit and `signoff`). The first is the main job: it installs the Python package, builds the gm/ID tables, the sequencer's Verilator model and its stdcell netlist, and runs the whole macro on transistors at typical converting DC inputs of -0.5, 0, +0.25 and +0.5 of full scale, printing the ones-fraction, its error and the supply power of each. The second is the test command: it builds everything from source, runs the unit tests and the whole sign-off, and prints the open items.

    make convert
    bash .ci/run

`bash .ci/run` installs what the project uses and then calls `make check`.

| Target | What it does |
|---|---|
| `make install` | installs the Python package and its test tools |
| `make gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos at each corner into gm/ID, ID/(W/L) and intrinsic-gain tables in build/gmid/ |
| `make size GBW=150e6 CL=1e-12 GAIN=60` | writes the OTA parameter file spice/ota_params.spice from those tables |
| `make cosim` | builds the sequencer's Verilator library for ngspice's d_cosim |
| `make seq-netlist` | synthesises the sequencer with the stock flow's synthesis step and writes it as a SPICE subcircuit on the kit's stdcells, build/synth/wakeup.spice, for the powerdown bench |
| `make sim CORNER=slow` | runs the block and whole-macro benches at one corner |
| `make gds` | draws the OTA core from the kit's PCells into build/layout/ota_core.gds, with its picture doc/ota_core_layout.png |
| `make layout` | draws the OTA core, then runs the kit's DRC deck, netgen LVS and Magic's extraction through `signoff run signoff/ota_core.toml --only drc,lvs,pex`, and merges the extraction's fingers (`make extract`) |
| `make extract` | extracts the drawn core with Magic and merges its parallel fingers into build/extracted/ota_core_merged.spice |
| `make crossings` | each block's shortest bench at the crossings of the ranges that the sign-off corners leave out, and the whole macro at two of them (doc/crossings.md), outside CI |
| `make mismatch` | the whole macro at +0.25 of full scale with 5 fixed-seed mismatch samples at typical, outside CI |
| `make convert` | the whole macro converting four DC inputs at typical |
| `make model CORNER=slow` | the model bench at one corner: block runs, the model's parameters (build/model/CORNER/spec/model/CORNER/params.json), its SNDR and its agreement with the transistor first integrator |
| `make spectrum CORNER=slow` | the whole macro on transistors converting a coherent -6 dBFS tone for 2048 cycles after ready (about three hours at slow), then the model for the same tone with its noise off, outside CI |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/datasheet/ from finished runs (RUN, CORE_RUN, SPECTRUM and POWER_RUN, see mk/datasheet.mk) |
| `make test` | the Python unit tests |
| `make check` | everything that CI runs |

## Sign-off

The project needs the `signoff` command, which is installed on the design machines. It runs every bench at the typical, slow, fast and fast_low corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Layout

The drawn block is the OTA core, the OTA with its switched-capacitor CMFB (doc/ota_core_layout.png). layout/ota_core.py places the kit's sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd PCells in rows, each device split into two-finger units, and routes them on Metal2 channels to Metal4 trunks that carry the ports. The four input devices form a common-centroid array with dummies (ABCD over DCBA), the PMOS 2:5 mirrors, the sinks with their replica and the tail with its reference are interdigitated with dummies, and the CMFB capacitors are unit pairs placed P N N P. Tie strips run under every row, inside a substrate ring. Every port is labelled on Metal4 in the top cell, and so are cmc and vbcm, which the OTA benches hold. The CMFB senses on its own pins (sensep, sensen), which the integrator networks join to the outputs, so the loop bench can still break both loops on the extracted core.

The kit's DRC deck, Magic and netgen judge the layout through `signoff run signoff/ota_core.toml`, which also runs ota_ac on the extracted core. That configuration leaves the bias cell out, so its ota_ac (bench/ota_core_ac.sp) feeds the core from a current source at each of the four currents that the bias cell gives the first OTA at the sign-off corners (6.3, 10.0, 13.4 and 14.4 uA) and judges every one of them at every corner. The modulator's ota_ac (bench/ota_ac.sp) feeds it from the bias cell, as the macro does. Both share the circuit and control block in bench/ota_ac.inc. Magic extracts one transistor a finger. The benches simulate that netlist with its parallel fingers merged back into multi-finger devices, every wiring capacitor kept (src/maasigmadelta/merge_fingers.py), because Magic's own netlist ran three times slower in the whole macro and lost the OTA benches' operating point at slow.

## Layout rules

Besides the kit's DRC deck, the project measures LU.b and the wide-metal spacing rules with its own script, which flattens the top cell and prints one count of violations for each rule:

    python3 -m maasigmadelta.rules build/layout/ota_core.gds --cell ota_core

| Figure | What it counts |
|---|---|
| `lu_b_violations` | N+ Activ areas outside NWell with any part beyond the LU.b reach of every contacted substrate tie |
| `wide_metal1_violations` to `wide_metal5_violations`, `wide_topmetal2_violations` | gaps beside a wide line narrower than its rule (M1.e, Mn.e, M1.f and Mn.f, TM2.bR) |
| `wide_metal_violations` | the sum over the metals |

The script also prints the N+ area it checked and the number of ties, so a layout drawn on the wrong layers shows up as an empty check. A missing file, an unreadable GDS or a missing cell ends it with an error and no figures.

The script departs from the kit deck in four places. Every part of an N+ area must lie within reach of a tie, whereas the deck only flags areas that no sized tie touches at all. A tie counts only if it is contacted. TM2.bR, a recommended rule in the deck, is binding here. The spacing checks run without shielding, because with shielding (as the deck runs them) each edge of a wide line is hidden behind its own copy in the wide layer, so a 0.21 um gap between two 0.31 um Metal1 lines goes unflagged.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE file a block (the integrators' switched-capacitor networks and the sequencer's d_cosim wrapper among them), the macro and the OTA parameter file |
| layout/ | the OTA core's layout script, and the configuration that extracts it with Magic |
| crossings/ | the configurations of the crossing and mismatch runs, kept out of signoff/ because CI runs every configuration there |
| bench/ | ngspice testbenches |
| rtl/ | the wake-up sequencer and its d_cosim wrapper |
| src/maasigmadelta/ | sizing, measurements, the behavioural model and its bench, the layout rule script, the finger merger, the writer of the sequencer's stdcell netlist and the datasheet's run reader |
| signoff/ | the sign-off configurations (the modulator and the drawn OTA core), the locked limits and the open items |
| tests/ | unit tests, logic benches, planted faults, the generator of the rule-check layouts (tests/cases/) |
| doc/ | the design review's findings and their tests (design_review.rst), design failures (failures.md), switch on-resistance at slow (switches.md), the crossing runs (crossings.md), the layout's picture, the datasheet's generator and plots (datasheet/) |
