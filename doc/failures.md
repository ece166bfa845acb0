# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from transistor-level schematics with estimated wire loads unless the entry names the extracted core or the model. Entries name their run where the command line was kept. The entries on the OTA, its benches, the bias and the power-on pulse from the first cut were found with those blocks' own benches (ota_ac, ota_offset, loop, startup, power_on), and their exact command lines were not kept.

## Transmission gates at slow

**Failure.** A 4 um / 8 um transmission gate measured 25 kOhm at 0.55 V and 10 kOhm at 0.5 V at slow (ss, 1.08 V, -40 C), against 2 kOhm in the plan's budget. Run: `signoff sim signoff/modulator.toml tgate_ron --corner slow`.

**Cause.** At slow both thresholds are close to half the supply, so near mid-rail the NMOS and the PMOS half are both in weak inversion. The on-resistance rises about threefold for every 50 mV towards 0.55 V.

**Fix.** The virtual-ground and top-plate gates sit at vcmi and are NMOS-heavy (32 um / 8 um), which gives 1.35 kOhm at 0.5 V and 450 Ohm at 0.45 V at slow. The DAC gate to vrefp is PMOS-heavy and the one to vrefn NMOS-heavy. The input and x1 sampling gates, which must cover the whole signal range, are 16 um / 32 um. A lower vcmi was weighed against the input pair's tail, which keeps only 34 mV across it at slow with vcmi = 0.45 V. The first integrator settled in 20.4 ns at 0.45 V and in 19.5 ns at 0.5 V at slow, so vcmi stays at 0.5 V. (Both settling figures were later found to come from a wrong output common mode and are void, see "Common mode after power-down"; the choice of vcmi has not been run again since.) The plan's budget of 500 Ohm for the DAC and virtual-ground gates together is not met at slow at either level, and the settling row is what holds the switches to account.

## Sequencer bench and build

**Failure.** The random-start check of the sequencer proved nothing, because Verilator's `--x-initial unique` left the `ready` output flip-flop at zero in all 32 copies.

**Cause.** The output port's own flop was not randomised.

**Fix.** The state lives in an internal flop (`awake`), and ready and rst are assigned from it.

**Failure.** A clear held high from time zero never ran the reset branch in Verilator, so the flops kept their random state.

**Cause.** An asynchronous clear that is high at time zero has no rising edge in event-driven simulation. Silicon resets on the level.

**Fix.** The bench raises pd at 1 ns, as a supply ramp would. In d_cosim the inputs start at 0, so the edge is always there.

**Failure.** `ngspice vlnggen` took Verilator's options for its own and exited 0 on a failed build.

**Cause.** vlnggen passes only what follows `--` on to Verilator, and does not check the result.

**Fix.** Verilator's options follow `--`, and make tests that the library exists before renaming it.

**Failure.** Verilator stopped under `-Wall` and Icarus warned when files with and without a timescale were mixed.

**Fix.** The RTL and the wrapper carry `timescale 1ns / 1ps`.

**Failure.** The stock flow stopped with PDN-0185 on a core too narrow for the TopMetal straps.

**Fix.** The floorplan is fixed at a 110 um die and a 70 um core.

**Failure.** vvp refused a file compiled by the older iverilog in /usr/bin.

**Fix.** The reset test is compiled on every run with the iverilog on PATH.

## OTA

**Failure.** The plain folded cascode gave 47 to 53 dB at the ±0.17 V output points at slow. Run: `signoff sim signoff/modulator.toml ota_ac --corner slow` on the first cut.

**Cause.** The kit's NMOS has an intrinsic gain of only 25 to 35 near saturation, even at L = 2 um, so the cascoded output resistance is low.

**Fix.** A recycling folded cascode. Each input device is split in two, and one half drives a cascoded PMOS diode whose 2:5 mirror feeds the opposite folding node. That raises gm at the same tail current.

**Failure.** One wide finger drew far too little current (150 um gave 4 uA where about 0.9 mA was expected).

**Cause.** PSP in this kit misbehaves for single fingers far beyond the characterised width.

**Fix.** Every finger is at most 5 um wide.

**Failure.** The output common mode sat 60 to 76 mV low.

**Cause.** The recycled halves run with a lower drain voltage, and the mirror lost current to channel-length modulation.

**Fix.** Cascoded recycling diodes, and a CMFB replica sized from the estimated branch and bias currents.

**Failure.** At slow the tail carried only 70% of its mirror ratio.

**Cause.** 0.09 V of drain-source voltage at L = 0.5 um.

**Fix.** L = 1 um and 22 units, both taken from the gm/ID tables.

**Failure.** The sinks sat at 0.24 to 0.32 V, which starved the low-side cascode at fast (41 to 53 dB).

**Fix.** The cascode bias diode is sized from the tables, which puts the sinks at 0.16 to 0.21 V.

**Failure.** Phase margin of 37 to 53 degrees in phi1 and in reset, mostly in the second integrator.

**Cause.** In those states the feedback factor is high and the output load light.

**Fix.** 1.5 pF CMFB sense capacitors behind about 300 Ohm of rppd, whose zero near 350 MHz adds phase.

**Failure.** A 30 to 50 ns settling tail at slow.

**Cause.** The 1 um / 2 um gates that switch the CMFB refresh capacitors onto the outputs sat in their mid-rail dead zone, about 100 kOhm.

**Fix.** 8 um / 16 um gates and 150 fF refresh capacitors.

## OTA benches

**Failure.** A 1 GH inductor hold stopped the transient with "timestep too small", and a 1 kH hold ramped its current during the transient and dragged cmc.

**Fix.** The benches hold nodes through 1 GOhm with batteries set to the settled charges.

**Failure.** Whenever the inputs were tied to the outputs at DC (the loop holds, unity feedback, reset), the operating point fell into a state with inputs, recycled currents and outputs all near 0 V.

**Fix.** Weak absolute holds in those benches. The integrators' first reset also tied each output to its input and was watched in the whole-macro benches. The reset now holds the inputs at vcmi (see "Common mode at ready").

**Failure.** Driving only half of each sink from cmc trapped the common mode at 0.29 V in reset.

**Fix.** Full cmc control, with the CM margin from NMOS cascodes at L = 1 um.

**Failure.** The loop bench built its switches from a private two-finger gate at sizes (4 um / 8 um and 8 um / 16 um) that no longer matched spice/modulator.spice, so its margins were for a load the macro does not have, and its 64 um gates would have been 32 um fingers.

**Fix.** loop.sp includes the project's tgate and gives every switch the size that spice/modulator.spice draws for the same role, with the macro's estimated wire loads and the comparator's 0.5 um input gates on x2. Margins at slow, typical and fast after the change: differential 83.2, 75.7 and 74.2 degrees, common mode 69.9, 69.5 and 69.6 degrees at worst (`signoff sim signoff/modulator.toml loop --corner C`, schematic).

**Failure.** The loop bench fed both OTA cores from ideal 10 uA and 5 uA sources, while the macro feeds them from the bias cell, which gives the first OTA about 6.3 uA at slow and 14.4 uA at fast. Its margins were therefore read at a current that no corner of the macro has.

**Fix.** loop feeds both cores from the bias cell, powered up, and prints the first OTA's current as bias1_ua. With the reset of that time (each output tied to its own summing node) it read, on the extracted core:

| Corner | bias1_ua | pm_diff_deg | pm_cm_deg |
|---|---|---|---|
| typical | 9.99 | 62.66 | 71.76 |
| slow | 6.33 | 67.99 | 74.11 |
| fast | 14.39 | 61.22 | 70.60 |
| fast_low | 13.37 | 60.68 | 71.51 |

The worst differential margin was the second integrator in reset at every corner. Runs: `signoff sim signoff/modulator.toml loop --corner C --out build/h/loop-C` for each corner C, 2026-12-26, on commit f326733. The CI run of d7d9ee0 had read 60.96 degrees at fast with the ideal 10 uA source.

## OTA at fast_low

**Failure.** At fast_low (ff, 1.08 V, 85 C) ota_ac prints no figure on the extracted core: each held point misses by more than 2 mV, and the gains read 23.0 to 43.2 dB. The schematic core does the same. Runs: `signoff sim signoff/ota_core.toml ota_ac --corner fast_low` and the same with `--schematic`, 2026-12-26, at 10 uA. With the bias cell's own current (14.4 uA) ota_ac also lost its hold at fast (`signoff sim signoff/modulator.toml ota_ac --corner typical,slow,fast,fast_low -j 4`, 2026-12-26, extracted core).

**Cause.** Two. The hold at fast was the bench's: ota_ac searched cmc only 50 mV either side of the clocked CMFB's settled value, and at 14.4 uA the DC balance lies further away. With a 150 mV window the same run holds every point at fast (58.2 dB at the output common mode, 56.9 dB at ±0.34 V differential). At fast_low the core itself runs out of headroom. A hand deck of the schematic core in ota_ac's load, with the summing nodes and cmc set by DC bisection to an output common mode of 0.55 V and to each differential point (no transient), at the bias cell's current at each corner (6.33, 9.99, 14.39 and 13.37 uA for slow, typical, fast and fast_low), gives these operating points at the output common mode:

| Device at 0.55 V out | fast_low: vds, vdsat (V) | typical: vds, vdsat (V) | slow: vds, vdsat (V) |
|---|---|---|---|
| tail | 0.177, 0.173 | 0.151, 0.139 | 0.101, 0.103 |
| PMOS mirror (load_mp) | 0.225, 0.204 | 0.202, 0.166 | 0.153, 0.120 |
| PMOS cascode | 0.305, 0.175 | 0.448, 0.140 | 0.377, 0.100 |
| NMOS cascode | 0.368, 0.176 | 0.385, 0.138 | 0.413, 0.098 |
| sink | 0.182, 0.180 | 0.165, 0.141 | 0.137, 0.101 |

and these gains at 0 and ±0.34 V differential output: 55.0, 48.0 and 47.6 dB at fast_low, 58.2 and 56.2 dB at fast, 63.0 and 61.8 dB at slow, 60.3 and 59.4 dB at typical. At fast_low the bias cell gives 1.34 times its typical current, and the output branches carry 1.53 times their typical current (88 against 58 uA), because the recycled half gains on the direct half at 85 C. Each of the four devices of the output stack then needs 0.175 to 0.204 V, where the weak-inversion floor at 85 C is about 0.125 V (`make gmid`, fast table). At +0.17 V on one output the PMOS mirror and cascode share 1.08 - 0.72 = 0.36 V and need 0.38 V, so the cascode enters triode, while the sink sits at the edge of saturation already at the common mode. The clocked CMFB also holds the output common mode 24 mV above vcm there (ota_ac's settled 0.574 V), which takes the same amount from the PMOS side.

**Fix.** None found that holds 55 dB at ±0.34 V at fast_low. Attempts, each with the same hand deck at the four corners (schematic, 2026-12-26), changing only the named devices (fingers kept at their width):

- PMOS mirror and diode 1.6 times wider, sinks and their replica 1.6 times, NMOS cascodes 1.5 times, the PMOS bias diode 0.7 and the NMOS one 0.8 of their width: 55.6, 49.0 and 48.5 dB at fast_low; 58.5 and 56.5 dB at fast.
- The same with the PMOS cascodes at L = 0.25 um, the NMOS cascodes 1.5 times wider again and the sinks 1.3 times: 54.5, 48.5 and 48.0 dB at fast_low, and typical fell to 58.0 and 57.4 dB.
- The first attempt at 0.8 and at 0.7 of the bias cell's current: 56.3 and 51.6 dB, then 56.6 and 52.9 dB at fast_low.
- The first attempt with the PMOS cascodes 1.5 times wider, the mirror 1.25 times again, the NMOS cascodes and sinks 1.3 times, at 0.8 of the current: 57.7, 52.3 and 51.9 dB at fast_low, the best figure.
- The cascode bias diodes chosen by `make size` to centre the mirror's and sink's margins over the four corners (pbias 1.5 um, nbias 1.12 um): 55.2, 49.6 and 49.4 dB at fast_low, and 0.2 dB lower at the other corners.

`make size` now predicts the gain and output range at the bias cell's current at each corner (spice/ota_params.spice, header): 54.7 dB and a range of 0.36 V to 0.62 V at fast_low (body effect left out), against the 0.38 V to 0.72 V that the held points need. A search with the sizing's own functions over every length of the four stack devices (0.13 to 2 um), each at gm/ID 12 to 22 at typical, found no stack that leaves more than 7 mV for both PMOS devices together at fast_low with the outputs at 0.55 ± 0.17 V, taking 50 mV for the PMOS cascode's body effect (the difference between the tables and the operating points above). A lower current does not change this at a fixed gm/ID, since vdsat follows the current density. The weak-inversion floor of about 0.125 V a device leaves at most 0.11 V for both PMOS devices there before body effect. The fix that the analysis points to is a smaller swing at the OTA's outputs (the first integrator's states scaled further, so that x1 peaks at about ±0.13 V a side), or a supply floor above 1.08 V. Both change the plan and go to its review first. ota_gain stays open at fast_low.

**Failure.** With the replica of the next entries in place ("Common mode at ready"), which brings the output common mode to within 1 mV of vcm at fast_low, ota_gain still reads 55.2 dB at the output common mode and 47.6 dB at ±0.34 V differential output at fast_low (`signoff sim signoff/modulator.toml ota_ac --corner typical,slow,fast,fast_low -j 4`, 2026-12-26, extracted core, 58.3 and 56.3 dB at fast, 60.3 and 59.4 dB at typical, 62.9 and 61.6 dB at slow).

**Cause.** The two limits of the entry above meet. The output stack's saturation voltages add up to about 0.73 V at fast_low, and ±0.17 V a side takes 0.34 V more out of 1.08 V. The swing can shrink only a little, because the settling row asks a 0.4 V differential step of the first integrator. With its coefficient scaled by k, that step needs 1.6/k V of differential input less reference, and with the input and the references at most ±0.5 V a side around vcm the difference reaches 2 V, so k can fall no lower than 0.8. x1 would then peak at 0.27 V differential at -6 dBFS, where the same run's gain curve (quadratic in the output through 55.2 and 47.6 dB) gives about 50 dB.

**Fix.** None within the plan's OTA. One more attempt on the schematic: a hand deck of the OTA alone at the bias cell's current at each corner, its output common mode held by a servo and its incremental gain taken from two operating points 2 mV apart, reproduces ota_ac's figures of the entry above within 0.4 dB. In it the output common mode was moved to the centre of the window at 1.08 V (0.51 V), with the stack of the fourth attempt above at 0.8 of the bias cell's current: 58.0 dB at the output common mode and 54.0 dB at ±0.34 V at fast_low, the best figure yet, while fast fell to 55.2 dB at ±0.34 V, since 0.51 V lies near the bottom of its window at 1.32 V. The same stack at the full current gave 57.4 and 51.1 dB at fast_low. So six attempts and the analysis leave the row out of reach for a folded cascode without gain boosting at this swing. A gain-boosted cascode in each output branch would let its current source run at its saturation voltage and its cascode near triode. That is a change of the OTA's topology and of the plan, which goes to its review first. Until then ota_gain stands in signoff/pending in both configurations with its best figure.

## Integrator benches

**Failure.** Once tgate_ron took its gates from the network cells, every point of its DC sweep fell back to a transient operating point, and the run at slow took 62 s instead of 4 s. Run: `signoff sim signoff/modulator.toml tgate_ron --corner slow`.

**Cause.** In each copy of a network most gates are held open, so the capacitor plates behind them have no DC path.

**Fix.** A 1 TOhm shunt on every node (`rshunt=1e12`), which draws under 1 pA against the 100 nA or more that a measured path carries.

**Failure.** The sampler bench was first planned with the bit forced to alternate. The loop equations show that this cannot hold x1 in range for a 250 kHz tone: the first integrator sums the input too, and over the 32 cycles of a half period of the tone x1 reaches 2.5 times full scale (1.27 V differential) at -6 dBFS, far past the ±0.34 V that the OTA is sized for, while x2 runs into the rails. The row would then have judged the OTA in overload, and x2's clipping would have reached x1's increments through the resonator.

**Fix.** The bench forces the bits that the ideal loop equations give for the same tone, computed in its control block, so x1 stays within about ±0.19 V differential at the reading points, as in the modulator. The bits and x2 then enter every increment, so the measurement fits them out by least squares together with the tone, its harmonics, a constant and the Nyquist component. Without the x2 term, a synthetic record whose 3rd harmonic is 60 dB down reads about -52 dB in the unit tests.

**Failure.** The sampler row misses its -64 dB at slow: -54.9 dB at -6 dBFS, made of odd harmonics (3rd -55.8 dB, 5th -64.1 dB, 7th -67.6 dB). Run: `signoff sim signoff/modulator.toml sampler --corner slow --at level_fs=0.5`, schematic.

**Cause.** The harmonics stay within 0.5 dB when x1, its square and cube, and the previous bit are fitted out as well, so they do not come from the OTA's output swing or from the DAC's history. At full scale they fall relative to the tone (3rd -58.5 dB), which is what crossover distortion does. That points to the input gates, whose dead zone near mid-rail at slow (6.2 kOhm at vcm against about 300 Ohm at the ends of the range) leaves a signal-dependent part of each sampling step unsettled, as "Switch on-resistance at slow" estimated.

**Fix.** Partly. The cause is the sampling delay, set by the input gate's resistance with Cs1, which follows the signal. Attempts at -6 dBFS, each `signoff sim signoff/modulator.toml sampler --corner C --at level_fs=0.5` on the schematic core, with x1 now read as phase 1 ends (where the second integrator samples it) instead of as phase 2 ends, which changed the figure at slow by 0.2 dB:

- 16 um / 32 um input gates: -54.7 dB at slow.
- 48 um / 96 um: -61.5 dB at slow, -67.5 dB at typical and -62.0 dB at fast.
- 96 um / 192 um: -64.7 dB at slow and -62.8 dB at fast, and the run at typical stopped with 'timestep too small' at 4.19 us.

The gates are 48 um / 96 um. On the extracted core with 1.25 pF sense capacitors the figure is -61.4 dB at typical and -55.3 dB at fast, and the run at slow stopped with 'timestep too small' at 1.85 us (`signoff sim signoff/modulator.toml sampler --corner slow,fast,typical -j 2 --at level_fs=0.5`). What sets the figure at fast is not found. The row stands in signoff/pending.

**Failure.** At fast and full scale the sampler run stopped with "Timestep too small" at 7.25 us, at the node vrefp. Run: `signoff sim signoff/modulator.toml sampler --corner fast --at level_fs=1.0`, with the whole-macro tolerances (chgtol = 1e-12).

**Cause.** Not found. The same run with the default charge tolerance went through and read -61.4 dB, but took 21.6 min where the other runs took 7 to 9.5 min.

**Fix.** None yet. The bench keeps the whole-macro tolerances. With the default ones the figure at typical and -6 dBFS moved from -61.0 dB to -58.7 dB, and the part of the increments that the fit leaves unexplained grew from 184 uV to 251 uV rms, so at typical and fast the figure is set by that remainder and not by clean harmonics. At slow the remainder is 57 uV rms.

**Failure.** With 48 um / 96 um input gates the sampler row still missed at slow, -62.791 dB at -6 dBFS against -64 dB, while typical, fast and fast_low read -64.342, -64.791 and -65.307 dB, as in the CI run of d7d9ee0 at slow, typical and fast. Runs: `signoff sim signoff/modulator.toml sampler_split --corner C --at level_fs=0.5 --out build/h/split-C` for each corner C, 2026-12-26, extracted OTA core. sampler_split simulates the same circuit as sampler and prints the same distortion_db. These runs used the deck's first version, which wrote x1's traces and the voltage across Cs1 into two files that were then joined into its sampling.txt for `python3 -m maasigmadelta.measure sampling`.

**Cause.** The sampling, through the input gates. sampler_split reads the differential voltage across Cs1 0.5 ns before each end of phase 1, while the top plates still sit at vcmi, and fits its harmonics apart from those of x1's increments. What the sampled values leave in the increments is the transfer's share.

| Corner | Increments | Sampled voltage | Transfer's share |
|---|---|---|---|
| slow | -62.8 dB | -63.6 dB | -74.0 dB |
| typical | -64.3 dB | -104.0 dB | -64.3 dB |
| fast | -64.8 dB | -123.2 dB | -64.8 dB |
| fast_low | -65.3 dB | -106.4 dB | -65.3 dB |

At slow the 3rd and 5th harmonics of the sampled voltage (142 uV and 76 uV) match those of the increments scaled back to Cs1 (148 uV and 75 uV). All of the sampled error is the voltage across the input gate while Cs1 tracks the tone, since the drops across the 100 Ohm source and the top-plate gate are linear to about 0.5 uV. Both halves of the gate are in weak inversion near vcm at slow, where a 48 um / 96 um gate has 2.07 kOhm against 0.30 kOhm at 0.45 V, so Cs1 lags the input by 2.3 ns at the tone's zero crossings and by 1.0 ns at its peaks (doc/switches.md, "Sampling delay of the input gates"). The earlier finding that harmonics of the input gates do not explain the part left at slow came from fits of the increments alone, which can't tell the sampling from the transfer.

**Fix.** Wider input gates. Each attempt was run as `signoff sim signoff/modulator.toml sampler_split --corner C --at level_fs=0.5 --out build/h/aN-C`, 2026-12-26, extracted OTA core, and the chosen one again with the row's own command, `signoff sim signoff/modulator.toml sampler --corner C --at level_fs=0.5 --out build/h/sampler-C`, which gave the same figures to the last digit.

| Attempt | Change | slow | typical | fast | fast_low | Sampled voltage at slow |
|---|---|---|---|---|---|---|
| 1 | input gates 96 um / 192 um | -67.337 dB | -63.690 dB | -64.553 dB | -64.936 dB | -68.6 dB |
| 2 | input gates 72 um / 144 um | -65.570 dB | -63.743 dB | | | -66.6 dB |
| 3 | as 1, virtual-ground gates 32 um / 16 um (typical only) | | -62.848 dB | | | |

The gates are 96 um / 192 um. The first integrator's settling at slow stays at 16.6 ns and the differential loop margin at fast at 60.96 degrees (`signoff sim signoff/modulator.toml int1_settle --corner slow --out build/h/a1-settle-slow` and `signoff sim signoff/modulator.toml loop --corner fast --out build/h/a1-loop-fast`). The row now holds at slow, fast and fast_low and misses at typical by 0.3 dB, for the reason in the next entry. Attempt 3 tested whether the virtual-ground gates' charge injection sets the figure at typical. It does not.

**Failure.** At typical, fast and fast_low the sampler row stays within 1.3 dB of its limit although the sampled voltage there is clean, and it moves by about 0.6 dB when the input gates change (-64.342 dB at typical with 48 um / 96 um, -63.690 dB with 96 um / 192 um, -63.743 dB with 72 um / 144 um). Runs as in the entry above.

**Cause.** A leak of the first integrator, most of it from the OTA core's CMFB. sampler_split fits the coefficient of x1 in its own increments beside the tone and prints it as leak_per_cycle. A leak is linear, but x1 holds the tone's harmonics, so the row's fit, which takes out the bits and x2 but not x1, reads a leak as distortion. The ideal loop with the bench's forced bits and a leak of 8.5e-4 a cycle alone gives -63.4 dB in the same measurement, and 2.5e-4 gives -74.1 dB (the loop equations in Python through maasigmadelta.measure.harmonic_distortion_db, as in the unit test test_unfitted_leak_reads_as_distortion, 2026-12-26). The OTA's finite gain accounts for only part of the leak, (Cs1 + Cr) / (Ci1 A), with A read as the ratio of x1 to the summing node's differential voltage 0.5 ns before phase 2 ends in the 48 um / 96 um runs, whose first deck also saved the summing nodes.

| Corner | OTA gain in the loop | Leak from the gain | Leak, 48 um / 96 um | Leak, 96 um / 192 um |
|---|---|---|---|---|
| slow | 62.8 dB | 1.9e-4 | 1.6e-4 | 1.1e-4 |
| typical | 60.1 dB | 2.5e-4 | 8.5e-4 | 8.7e-4 |
| fast | 58.0 dB | 3.2e-4 | 6.8e-4 | 7.6e-4 |
| fast_low | 53.7 dB | 5.3e-4 | 7.0e-4 | 6.2e-4 |

Following the coefficient of x1 in the summing node's charge through the cycle, in the traces of the run `--out build/h/split-typical`, shows that the extra leak arrives when phase 2 ends. The CMFB's phase-2 gates on the sense side (8 um / 16 um, in the OTA core) switch on the same edges as the virtual-ground gate. They put a charge that follows x1 onto the outputs while the virtual-ground gate still conducts, and Cs1 takes its share of that charge away. Halving the virtual-ground gate (attempt 3) left the leak as it was. That fits, because ph2b rises before ph2 falls, so the CMFB's PMOS halves release their charge while the virtual-ground gate's NMOS half is still fully on, whatever its size. To confirm it, the run folder of `--out build/h/a1-typical` was copied with its run.sp and cells.spice, the four sense-side gates in the extracted core (X7 and X143, NMOS 8 um with 4 fingers, X91 and X152, PMOS 16 um with 4 fingers) were cut to one finger of 1 um and 2 um, and the copy was run by hand with `PDK=ihp-sg13g2 ngspice -b run.sp` beside the kit's .spiceinit, then `python3 -m maasigmadelta.measure --folder . sampling sampling.txt` (2026-12-26). The leak fell from 8.7e-4 to 2.7e-4 and the row's figure at typical from -63.690 dB to -70.205 dB. An unchanged copy of the 48 um / 96 um run at typical (`--out build/h/split-typical`, the deck's first version, with its two trace files joined), run the same way, gives -64.342 dB as signoff did, and with the cut gates -70.058 dB.

**Fix.** None in the integrator networks. The CMFB is part of the OTA core and is left as it is here. The row stays pending at typical with -63.690 dB until the core's sense-side gates or their timing change.

**Failure.** The measurement behind that figure was wrong for a case with a known answer: a linear integrator with a leak and no nonlinearity at all read as -63.4 dB of distortion.

**Cause.** The distortion command fitted the tone, its harmonics, the bits and x2, but not x1. A leak adds a multiple of x1 to every increment, and x1 holds the integral of the bits, whose pattern has components at the tone's harmonics.

**Fix.** The distortion command fits x1 at the start of each cycle beside the bits and x2, and prints the fitted leak as leak_per_cycle. Its tests check that the ideal loop with a leak of 8.5e-4 a cycle now reads under -120 dB, and that a 3rd harmonic 60 dB under the tone still reads -60.0 dB with that leak present. On the row's own run folders above (96 um / 192 um gates, `--out build/h/sampler-C`), the corrected command gives -68.3, -79.7, -80.5 and -75.3 dB at slow, typical, fast and fast_low, with leaks of 1.1e-4, 8.7e-4, 7.6e-4 and 6.2e-4 a cycle (`python3 -m maasigmadelta.measure --folder FOLDER distortion sampler.txt`, 2026-12-26). The leak itself stays in the circuit. It is the pole of a 49 dB integrator at typical, where the OTA alone would give 55 to 60 dB, and the model does not take it yet, since it reads its poles from the OTA's gain.

## Bias

**Failure.** In power-down at fast and 85 C the bias still drew current through the wide side of the beta multiplier, with its gate clamped off.

**Cause.** Long NMOS devices leak more than short ones in this kit, about 10 nA for each um of width at fast and 85 C, and xnb is 64 um wide.

**Fix.** An 8 um NMOS switch (xopen) between xnb's source and rdeg opens the path in power-down. When on it adds about 1% of rdeg.

## Power-on reset

**Failure.** A thin-oxide MOS capacitor as the power-on delay held the delay node below its trip level at 85 C.

**Cause.** About 100 um2 of thin oxide leaks tens of nA at 85 C, as much as the megohm charge path supplies.

**Fix.** The delay capacitor is a cap_cmim. The remaining limit, a restart soon after the supply is removed, is written at the top of spice/por.spice: the delay node keeps 0.1 to 0.3 V for a millisecond or more, which shortens the pulse, and a supply ramp slower than about 50 us needs pd held high until it has settled.

## Operating point of the macro

**Failure.** Every bench with the clock generator and both integrators stopped with "Transient op failed, timestep too small". Run: `signoff sim signoff/modulator.toml int1_settle --corner slow`.

**Cause.** The default solver's gmin stepping fails on the clock generator's non-overlap loop, and the switched-capacitor CMFB leaves cmc and the capacitor plates with no DC path, so the transient fallback fails on the two integrators together.

**Fix.** The transient benches of the integrators and the macro use KLU and a 1 TOhm shunt on every node (`.option klu rshunt=1e12`). The shunt draws a few pA.

## Whole-macro benches

**Failure.** The first whole-macro runs drove the references at vcm ± 0.125 V, a 0.25 V differential reference, where full scale needs 0.5 V.

**Cause.** The bench took the reference as the span of one side.

**Fix.** vrefp and vrefn sit at vcm ± 0.25 V. The DAC gates then see 0.8 V and 0.3 V, away from the mid-rail dead zone.

**Failure.** Ten cycles of the whole macro took about 140 s at typical with the project's default tolerances, against the plan's 3 s a cycle. Run: a 0.3 us cut of `mod_dc` with `.option acct`.

**Cause.** About 880 accepted and 340 rejected time points a cycle. The charge tolerance (chgtol 1e-14) held the step short on every fF node through the clock generator's delay chains, whose 176 transistors are 40% of the macro.

**Fix.** The whole-macro benches set chgtol=1e-12 and reltol=1e-3, which cut the run time by about four. They first also set trtol=15, but ngspice resets trtol to 1 whenever XSPICE devices are in the circuit (the run log says "Reducing trtol to 1 for xspice 'A' devices"), so that setting did nothing and was taken out. Over 19 cycles at typical both settings followed the loop equations within 0.3 mV on x1 and 1.3 mV on x2 in every cycle. `int1_settle` keeps the default tolerances, since it times a waveform.

**Failure.** The whole macro runs at 3.7 s a cycle at slow, 24% over the plan's 3 s. Runs on an otherwise idle machine, 2026-12-25, schematic, with the final gate sizes: `signoff sim signoff/modulator.toml mod_dc --corner slow -j 1 --at vin_fs=0.25 --at count_to=T` took 4.6 s for T = 0.1 us (netlisting, operating point and the 100 ns of power-down) and 41.8 s for T = 0.725 us, so 10 cycles cost 37.2 s. Before the wider virtual-ground and reset gates the same runs took 3.9 s and 39.0 s (3.5 s a cycle), and 74.8 s for 20 cycles. The 160-cycle mod_dc run at slow took 10 min 11 s with five other whole-macro runs beside it, 3.8 s a cycle.

**Cause.** reltol had to go back from 1e-3 to 1e-4, because the looser setting stopped runs at slow and fast with 'timestep too small' (entry above); at 1e-3 the run at slow that stopped at 2.47 us had gone at about 2.4 s a cycle beside seven other runs. The clock generator's delay chains and drivers are still 40% of the macro's transistors, and each clock edge passes through all of them.

**Fix.** None yet. `minutes` is 30 for mod_dc, 15 for wake and 10 for powerdown, about three times the longest run seen, so that nothing hangs. Cutting the clock generator, whose stdcell delay cells each hold a dozen devices, is the next step.

**Failure.** Both decks that measure inside a control block lost figures: wake printed `insertnumber: fails` for every `.meas ... param=` line, and every deck with a control block ran its transient twice. Run: `signoff sim signoff/modulator.toml wake --corner slow`.

**Cause.** When a control block calls `run`, ngspice cannot write the results of `.meas param=` lines back into the netlist, and in batch mode it runs the netlist's own analysis again after the control block. A comparison written `a < b` inside the control block was read as a redirection from a file named `b)`, so the start-up check never ran.

**Fix.** The measures of wake are control-block `meas` and `let` lines, with the supply and design current passed in by `.csparam`, comparisons use `lt` and `or`, and the control blocks that run the netlist's own analysis end with `quit`. That halves the time of int1_settle, mod_dc, wake and tgate_ron.

**Failure.** Whole-macro runs stopped with "Timestep too small" and a step of about 1e-21 s: mod_dc at slow at 2.47 us and fast at 7.88 us, wake at typical at 2.38 us and at fast at 0.57 us. Runs: `signoff sim signoff/modulator.toml mod_dc --corner slow --at vin_fs=0.25` and the same for wake.

**Cause.** Two causes were found. In reset the comparator was strobed every cycle on an exact tie, since both integrators are shorted and x2p equals x2n. The saved waveforms of the stop at 0.57 us show the StrongARM outputs hanging at 0.73 V for a nanosecond and the run stopping as they part. The same tie was the first decision after reset (review finding R10). The other stops fell during conversion, 0.48 ns after a falling clock edge at slow, with no tie at the comparator: every node saved up to the last accepted point was inside the rails, and the last accepted steps had grown to 164 ps across the clock edge under reltol = 1e-3.

**Fix.** The clock generator holds the comparator strobe off while rst is high and in the first phase 1 after it falls, through a latch that takes rst in phase 2 and is cleared by en. The first decision is now the SR latch's reset value, and x2 has moved by a quarter of the reference before the first strobe. The whole-macro benches went back to the project's reltol = 1e-4 and keep gmin = 1e-11. Runs of mod_dc at slow and fast with reltol = 1e-3 still stopped (at 2.03 us and 7.06 us) after the clock generator's fix, and a 1e-17 F shunt capacitor on every node (`cshunt`) did not stop them either; with reltol = 1e-4 both corners ran their 160 cycles.

**Failure.** With reltol = 1e-4 the operating point of mod_dc at slow failed: gmin stepping, source stepping and the transient operating point all ended in NaN on the references and the bias, with the kit's rppd model warning that its voltage limit was passed. Starting from zero charge (`uic`) instead did not serve: the power-on pulse then holds the sequencer for microseconds, and `.ic` on the pulse's delay node was not applied to the kit's capacitors.

**Cause.** With every block off in power-down, many nodes hold only leakage and the 1 TOhm shunt, so the matrix is very badly conditioned.

**Fix.** mod_dc and wake use a 10 GOhm shunt (`rshunt=1e10`), with which the operating point at slow converges. It draws at most 0.12 nA a node, about 1e-5 of the full-scale charge of a cycle at a virtual ground. powerdown keeps 1 TOhm, since it measures leakage, and its operating point at fast converges with it.

## Common mode after power-down

**Failure.** int1_settle at slow measured an output step of 0.378 V where 0.4 V was driven, and settled in 18.0 ns against 19.5 ns before. Run: `signoff sim signoff/modulator.toml int1_settle --corner slow`, with the clock generator enabled 10 ns into the run.

**Cause.** The operating point put the first OTA's output common mode at 0.97 V at slow, and the switched-capacitor CMFB, whose refresh capacitors are a tenth of its sense capacitors, corrects only about a tenth of the error each cycle. After the bench's 8 reset cycles the common mode was still 0.4 V high and one output ran out of headroom. The whole macro shows the same slow recovery: out of power-down at slow the common mode starts near 0.8 V and is still 70 mV above vcm when ready rises (saved waveforms of mod_dc at slow, typical and fast, first 2.2 us).

**Fix.** int1_settle runs 48 reset cycles before its step, and starts in power-down like the macro: pd and the clock generator's enable rise 10 ns in.

**Failure.** With the common mode settled, x1 stood 47 mV off zero at the end of the reset at slow, and the step started from -0.271 V instead of -0.2 V.

**Cause.** The integrators' reset gates were 4 um / 8 um, about 25 kOhm near vcm at slow. The DAC still moves its charge into Ci1 every cycle of the reset, and 25 kOhm with 2 pF (50 ns) could not take it away within the 62.5 ns cycle.

**Fix.** 16 um / 32 um reset gates in the first integrator and 8 um / 16 um in the second, about 12 ns with their Ci. x1 was then within 2 mV of zero at the end of the reset. That reset has since been replaced ("Common mode at ready").

**Failure.** With both fixes in, the first integrator settled in 30.3 ns at slow against 25 ns. The figures of 19.5 ns and 18.0 ns before had been measured from the wrong common mode and are void.

**Cause.** The side of the summing node that the DAC edge kicks up is carried by the PMOS half of the virtual-ground gate, which was only 8 um; the tail after 12 ns decayed with about 5.4 ns, four times the OTA's own time constant.

**Fix.** Attempts at slow, each a whole int1_settle run with only the first integrator's virtual-ground gates changed: 32 um / 24 um gave 25.7 ns, 48 um / 24 um 24.3 ns, and 96 um / 96 um, as a bound on what the switch can give, 21.8 ns. The gates are 64 um / 32 um, which gives 23.0 ns at slow, 12.2 ns at typical and 9.0 ns at fast (`signoff sim signoff/modulator.toml int1_settle --corner C`, schematic).
 The macro's recovery stays open (`cm-at-ready` in signoff/pending): a reset-time precharge of the sense capacitors, or larger refresh capacitors while rst is high, would settle it within the wake-up count.

## Common mode at ready

**Failure.** Out of power-down the output common mode of both integrators was 40 to 70 mV off vcm when ready rose, and at -6 dBFS the first x1 peaks after ready left the output window at slow.

**Cause.** The CMFB's refresh capacitors are a tenth of its sense capacitors, so each cycle corrects about a tenth of the error, and the power-down state leaves the outputs 0.3 to 0.4 V off.

**Fix.** While rst is high a 450 fF pair joins each refresh capacitor, four times the normal share. Attempts, each a `signoff sim signoff/modulator.toml wake --corner slow` run (schematic) reading the largest common-mode error of either integrator at the end of each phase over the first 8 cycles after ready:

- The pair in series with a phase 2 gate and an rst gate on each plate. ota_ac then lost its operating point (inputs at 0.02 V, output common mode at 0.37 V), because the pair's inner nodes float in phase 2 at DC. The pair is now held at vcm - vbcm outside reset.
- The held pair with 2/4 um top-plate joins and the first cut's 1/2 um refresh gates: 32.0 mV at slow. The error fell by only 9 to 13% a cycle, because vcm sits in the gates' mid-rail dead zone at slow and the pair moved almost no charge.
- 4/8 um refresh gates and 8/16 um joins on the vcm side: 6.6 mV at slow, with the error falling by 15 to 17% a cycle in reset.
- With those gates the error at fast was 21.5 mV against 20 mV, and 7.0 mV at typical (`signoff sim signoff/modulator.toml wake --corner typical,fast -j 2`). At fast it was not a settling error: both integrators had settled in reset to 22 mV above vcm, and after ready they moved to 15 mV above it. The output common mode sits at vcm plus the difference between the cmc that the sinks need and the replica's vbcm, and `make size` rounds the sink-to-replica finger ratio down to 4.5 from the 4.65 that the predicted currents ask. Drawing the sinks 15% wider against the replica (22 fingers to 4) gave 11.2 mV at slow and 10.9 mV at fast (`signoff sim signoff/modulator.toml wake --corner fast,slow -j 2`, schematic).
- The smaller sense capacitors of the next section moved the settled common mode down by about 15 mV at every corner, so with the wider sinks it sat 14 to 19 mV below vcm after ready (18.9, 18.6 and 13.1 mV at slow, typical and fast, `signoff sim signoff/modulator.toml wake --corner slow,typical,fast -j 3`). The sinks went back to the plain ratio of 18 fingers to 4.
- Refresh gates back at 1/2 um, with the pair given its own 4/8 um phase 1 gates, so that the wider gates' charge injection no longer lands on the refresh capacitors in every cycle: 15.0, 12.8 and 21.2 mV at slow, typical and fast (`signoff sim signoff/modulator.toml wake --corner slow,typical,fast -j 3`, schematic). The row is still missed at fast and stands in signoff/pending.

What was left then was not settling but two offsets. In conversion the common mode settled about 12 mV below vcm at slow, 5 mV below at typical and 8 mV above at fast, because the replica's vbcm tracks the sinks' need only to that spread. In reset each integrator's output was tied to its own input, so the input pair sat at about vcm instead of vcmi, and the common mode settled 10 to 15 mV higher than in conversion (23 mV above vcm at fast). The first readings after ready took the reset value. The entry below changes the reset. A replica that copies the recycling branches would narrow the spread, and it has not been tried.

**Failure.** The row still read 26.3 mV at fast, 11.5 mV at slow and 9.2 mV at typical (CI run of d7d9ee0, 2026-12-26, extracted core).

**Cause.** The reset's offset of the entry above: with each output tied to its own summing node, the OTA's input common mode in reset was not the one of conversion.

**Fix.** Reset holds both summing nodes of each integrator at vcmi and joins its two outputs, all through transmission gates on rsti. The OTA then sees its conversion input common mode, and x1 and x2 still end the reset at zero. In reset the OTA runs open loop, and its gain into the join's resistance multiplies Ci onto the summing nodes. The DAC charge that still arrives every reset cycle then decays only as fast as the summing-node gates and the join allow, which set the sizes. Attempts, all on the extracted core, 2026-12-26:

- Summing nodes to vcmi through 32/8 um gates, outputs joined by 16/32 um in the first integrator and 8/16 um in the second. The row read 24.2 mV at fast and 7.4 mV at slow, but x1 and x2 were still 37.3 mV and 20.5 mV off zero when ready rose at slow (`signoff sim signoff/modulator.toml wake --corner C --out build/h/wake-C`). At fast the post step failed for a missing PYTHONPATH and was run by hand on the same run folder as `python3 -m maasigmadelta.measure --folder RUN cm cm.txt`. int1_settle at slow started its step from -0.245 V instead of -0.2 V (`signoff sim signoff/modulator.toml int1_settle --corner slow --out build/h/settle-slow`).
- Hand runs of that int1_settle deck at slow (`ngspice -b run.sp` in copies of its run folder, with t0 cut to 0.875 us and the gates edited in cells.spice), reading x1 25 ns after the DAC edge of a reset cycle, where the attempt above read -50 mV. The deck's references sit at vcm +- 0.4 V. A 32/8 um gate between the two summing nodes gave -15 mV, joins of 48/96 um and 24/48 um gave -17 mV, and both together -2.2 mV. A 64/16 um gate between the summing nodes with 32/32 um and 16/16 um joins gave -5.2 mV.
- Both together went in (commit 39aa359). x1 and x2 were within 1 mV of zero when ready rose at every corner. The runs were `signoff sim signoff/modulator.toml B --corner C --out build/h/DIR` for wake (wake2-C), int1_settle (settle2-C) and loop (loop4-C). mod_dc ran as `signoff sim signoff/modulator.toml mod_dc --corner C --out build/h/moddc-C` at slow and fast, where signoff ran all four inputs, with `--at vin_fs=X` for each input at typical, and with `--at vin_fs=0.25 -j 1` at fast_low. Its transfer error stayed at 0.0078 at worst at typical (0.0078, 0 and 0.0078 for -0.5, 0 and +0.5 of full scale), and its power at typical read 0.736 mW.

| Corner | cm_error_mv | x1, x2 at ready (mV) | settle_ns | pm_diff_deg | pm_cm_deg | pm_cm_reset_deg | ones_fraction |
|---|---|---|---|---|---|---|---|
| typical | 7.63 | 0.00, 0.01 | 13.26 | 69.87 | 72.23 | 80.62 | 0.625 |
| slow | 6.85 | 0.92, 0.75 | 18.65 | 69.56 | 74.48 | 87.28 | 0.617 |
| fast | 23.74 | 0.00, 0.00 | 9.49 | 69.04 | 71.01 | 78.90 | 0.625 |
| fast_low | 26.93 | 0.00, 0.00 | 7.23 | 69.09 | 71.92 | 79.60 | 0.617 |

The row is now met at slow and typical and still missed at fast and fast_low. What is left there is the common mode of conversion itself, which the reset now copies. The table below gives the first integrator's common mode against vcm at the end of phase 2 (phase 1 in brackets), in reset and after 50 cycles of conversion, from `signoff sim signoff/modulator.toml wake --corner C --at clock_stop=5u -j 1 --out build/h/wake2-C-long`. No reset can bring those corners under 20 mV.

| Corner | In reset (mV) | After 50 cycles (mV) | Second integrator, in reset and after 50 cycles (mV) |
|---|---|---|---|
| fast | 24.3 (22.9) | 21.0 (17.7) | 12.5 and 6.9 |
| fast_low | 27.2 (26.0) | 26.2 (24.1) | 15.3 and 10.6 |

That offset is set by the replica's vbcm against the sinks' need. ota_ac's own transient put the output common mode at 0.577 V at fast and 0.580 V at fast_low (`signoff sim signoff/modulator.toml ota_ac --corner C -j 1 --out build/h/ota_ac-C`), and in the same runs its held output points missed by more than 2 mV, so the gain row has no figure at those corners with the OTA core and ota_ac of f83b563. The 1 to 3 mV that the first integrator's reset value still sits above its conversion value (5 to 6 mV for the second) was not traced.

The loop bench follows the new reset. There the outputs are joined and the summing nodes held, so the differential return ratio has no crossing (its peak is 0.34 at slow and 0.003 to 0.013 at the other corners). In reset the bench measures the common-mode loop alone and prints its margin as pm_cm_reset_deg and the differential peak as reset_diff_peak, and it would measure a differential margin there too if that peak reached one. pm_diff_deg now covers phase 2 and phase 1, and its worst case is the second integrator in phase 1. The first integrator's settling at slow went from 16.6 ns (CI run of d7d9ee0) to 18.65 ns, which we put down to the new gates' junctions on x1 and on the summing nodes. It was not split further.

**Failure.** The offset of conversion itself: the output common mode sat 21 to 26 mV above vcm at fast and fast_low (entry above).

**Cause.** The replica branch copied the bias branch, while the sinks carry the recycled current times 3.5 less half the tail. The recycled half's share of the tail rises from 45% at typical to 47% at fast_low, and the subtraction turns that into 14% more sink current than the bias branch's scaling gives. vbcm then sits 21 to 24 mV below the cmc that the sinks need at fast and fast_low and 5 mV above it at slow (hand deck of the schematic OTA, the entry "OTA at fast_low").

**Fix.** The replica's current now copies the sinks'. Two PMOS devices, each of half the diode's width on one of the two diodes and cascoded as the diodes are, copy the recycled current, and an NMOS device on ib takes a share of the tail from it. The rest flows into the replica sink, six fingers of the sink's width. A seventh of the tail would match in proportion, but the share device drains at vbcm, well above the tail's drain, and the share that centred vbcm on the sinks' need at the four corners in the hand deck was 0.108 of the tail's width, in six fingers. Four wider fingers left slow 8 mV away from the other corners. With the new replica the hand deck puts vbcm within 3.4 mV of the sinks' need at every corner (against -5 to +24 mV before), and the copy costs about 33 uA more per OTA at typical. `make size` writes the new devices and the core was redrawn (DRC clean, LVS match). On the extracted core, ota_ac's transient now holds the output common mode at 0.551, 0.558, 0.549 and 0.551 V at typical, slow, fast and fast_low (0.574 V at fast_low before), and the row reads 7.6, 5.9, 12.1 and 11.0 mV at typical, slow, fast and fast_low (`signoff sim signoff/modulator.toml wake --corner typical,slow,fast,fast_low -j 4` and the same with ota_ac, 2026-12-26, extracted core, the transmission gates still without junction areas). The row is met at every corner.

## Settling margin

**Failure.** The first integrator settled in 23.0 ns at slow against 25 ns on the schematic, with extraction still to come.

**Cause.** Each OTA output carried a 1.5 pF CMFB sense capacitor, three times the integrator's own load in phase 2, and the constant-gm bias gives only 6.3 uA of its 10 uA at slow, so part of the step is slewing.

**Fix.** Attempts, each a run of `signoff sim signoff/modulator.toml int1_settle --corner slow` on a clone with one change (schematic), and `loop` at the three corners where the margins could move:

- The first OTA's bias at 12.5 uA instead of 10 uA, sense capacitors unchanged: 20.9 ns.
- Sense capacitors of 1.0 pF behind the same 300 Ohm: 19.9 ns, but the second integrator's differential margin in reset fell to 61.4 degrees at fast.
- 1.0 pF behind 450 Ohm, which puts the zero back near 350 MHz: 64.9 degrees at worst (second integrator in reset, fast), and 19.9 ns with the wider CMFB gates of the entry above.
- 1.25 pF behind 375 Ohm: 21.4 ns. With the first OTA's bias at 12.5 uA as well: 19.4 ns.

The core first kept 1.0 pF behind 450 Ohm, which met the 21 ns aim with no more supply current. On the extracted core, whose routing puts about 110 fF on each folding and diode node where 5 to 8 fF had been estimated, the differential margin then fell to 58.0 degrees at fast and 59.9 degrees at typical (`signoff sim signoff/modulator.toml loop --corner fast,typical -j 2`). Runs of `loop --corner fast` on the extracted core, each with the layout redrawn: 1.0 pF behind 700 Ohm gave 60.8 degrees, 1.25 pF behind 375 Ohm 64.4 degrees and 1.5 pF behind 300 Ohm 68.3 degrees. The core keeps 1.25 pF behind 375 Ohm.

**Failure.** Every transmission gate in the integrators' networks was simulated with zero junction areas, because spice/tgate.spice gave its devices no as, ad, ps or pd, so the settling figure left out the gates' diffusion on x1 and on the summing nodes.

**Cause.** The gate's subcircuit sized its fingers from wn and wp but not their diffusions, and ngspice defaults them to zero.

**Fix.** spice/tgate.spice now gives each device the areas and perimeters of fingers of about 2 um, with each end taking half of the diffusions. The first integrator then settles in 19.98 ns at slow against 18.53 ns in the CI run of c7237a2, and the sampler's distortion at slow stays at -68.1 dB (`signoff sim signoff/modulator.toml int1_settle --corner slow` and `sampler --corner slow,fast_low --at level_fs=0.5`, 2026-12-26, extracted core). The margin against 25 ns is 5 ns.

## Power-down current

**Failure.** The macro draws 3.71 uA in power-down at fast (ff, 1.32 V, 85 C) with the clock running, against the stretch goal of 1 uA.

**Cause.** The split by block (`signoff sim signoff/modulator.toml pd_split --corner fast`, schematic, each block on its own supply) gives 1.27 uA in each integrator, 1.04 uA in the clock generator, 29 nA in the bias, 29 nA in the comparator, 35 nA in the output buffers and 11 nA in the power-on pulse generator, 3.68 uA in all. In each OTA the NMOS current sources are off only by their gate at vss, and at ff and 85 C a long NMOS leaks about 9 nA for each um of width at zero gate voltage: the 149 um tail carries 1.3 uA and the two 76 um sinks 0.46 uA each (an operating point of one OTA core with ib at 0, ff, 85 C). The clock generator's 176 stdcell transistors leak about 1 uA together.

**Fix.** None yet. A short-channel footer switch under each OTA's NMOS sources, opened by pd as xopen does in the bias, would remove most of the OTAs' share, and the clock generator needs a gated supply that still holds every phase low. Both change the drawn core or the clock generator and were not attempted then.

**Failure.** With the sequencer's stdcell netlist in place of d_cosim the macro draws 4.17 uA in power-down at fast. Run: `signoff sim signoff/modulator.toml powerdown --corner fast`.

**Cause.** The sequencer's 25 cells take 0.47 uA of it. In a run of the netlist alone at fast (ff, 1.32 V, 85 C, pd high) they leak 0.26 uA with the clock held low or high, and 0.44 uA with the clock running, because the clock gate's internal clock inverters switch on every edge even while the gate is closed.

**Fix.** None yet. The sequencer's netlist was only brought into the bench.

**Failure.** The first powerdown run with the stdcell sequencer did not finish in its 10 minutes at fast. A hand run of the same deck had reached 1.3 ns after 3 minutes. Run: `signoff sim signoff/modulator.toml powerdown --corner fast`.

**Cause.** The generated netlist fed its cells through a 0 V source between vdd and an inner supply node, so that the bench could read the sequencer's own current. With KLU that source held ngspice to steps of about 30 ps with about 40 Newton iterations each, even for the sequencer alone with static inputs (391 time points and 15289 iterations for 10 ns). Without KLU, or without the source, the same 10 ns took 63 time points and 151 iterations. We did not find out why KLU reacts this way.

**Fix.** The 0 V source sits between the cells' ground and vss, where the same sequencer-alone run takes 63 time points and 151 iterations, and the whole powerdown run at fast takes 44 s. Averaged over whole clock periods the ground current equals the supply current, since the charge that clk puts on the cells' inputs comes back on the other edge.

**Failure.** Of the 4.17 uA that the macro draws in power-down at fast, 1.03 uA is leakage in the clock generator. Runs: `signoff sim signoff/modulator.toml pd_split --corner fast --out build/h/pd_split-fast -j 1` (1033 nA in the clock generator, 1289 nA and 1282 nA in the two integrators, 3.71 uA for the blocks together) and `signoff sim signoff/modulator.toml powerdown --corner fast --out build/h/powerdown-fast -j 1` (4.17 uA), both on commit 3798899, 2026-12-26, schematic clock generator with the extracted OTA core.

**Cause.** Most of it is channel leakage in the six phase drivers. In power-down every true phase is low and every complement high, so each driver has 23.5 um of PMOS and 14.8 um of NMOS turned off across the whole supply. At fast an off sg13_lv PMOS of minimum length leaks about 4.2 nA per um and an NMOS about 1.8 nA per um (operating point of the inv_16's two devices), and one driver alone with 0.4 pF on each output draws 130 nA. The six drivers take about 780 nA, and the other cells of the block share the remaining 250 nA.

**Fix.** In each driver, the pull-ups of the three inverters whose outputs are low in power-down take their supply through a PMOS header, and the pull-downs of the two whose outputs are high take their ground through an NMOS footer. Both switches open while en is low (the header's gate is en inverted, the footer's en buffered by two inv_2). Each output is still held by its on device, so the phases stay low and the complements high as before. The gated inverters are written out as transistors with the stdcells' sizes, because a stdcell ties its bulk to its supply pin. The header is 18 um and the footer 12 um, both at 0.13 um.

| Figure, run | Before | With the header and footer |
|---|---|---|
| Clock generator in power-down, pd_split at fast | 1033 nA | 447 nA |
| All blocks in power-down, pd_split at fast | 3.71 uA | 3.12 uA |
| Macro in power-down (idd_ua), powerdown at fast | 4.17 uA | 3.59 uA |
| First integrator settling, int1_settle at slow | 16.57 ns | 16.54 ns |
| First integrator settling, int1_settle at fast | 9.13 ns | 9.14 ns |
| ready_us, bias_error_pct and cm_error_mv, wake at slow | 1.589 us, 0.059 %, 11.51 mV | 1.589 us, 0.059 %, 11.71 mV |
| ready_us, bias_error_pct and cm_error_mv, wake at fast | 1.589 us, 0.020 %, 26.32 mV | 1.589 us, 0.021 %, 26.27 mV |

The "before" figures of int1_settle and wake are the CI run of d7d9ee0 (doc/datasheet.md), whose circuits are those of 3798899. The new figures come from these runs on 2026-12-26, schematic clock generator with the extracted OTA core:

    signoff sim signoff/modulator.toml pd_split --corner fast --out build/h/pd_split-fast-c2 -j 1
    signoff sim signoff/modulator.toml powerdown --corner fast --out build/h/powerdown-fast-c2 -j 1
    signoff sim signoff/modulator.toml int1_settle --corner slow --out build/h/int1_settle-slow-c2 -j 1
    signoff sim signoff/modulator.toml int1_settle --corner fast --out build/h/int1_settle-fast-c2 -j 1
    signoff sim signoff/modulator.toml wake --corner slow --out build/h/wake-slow-c2 -j 1
    signoff sim signoff/modulator.toml wake --corner fast --out build/h/wake-fast-c2 -j 1

In the two slow runs the post step failed because the shell had no installed maasigmadelta package. Their ngspice runs had finished, and the post commands were run by hand in the run folders (`python3 -m maasigmadelta.measure settle x1.txt` and `python3 -m maasigmadelta.measure cm cm.txt`, with PYTHONPATH at the clone's src and SIGNOFF_DIR at the run folder). ready_us and bias_error_pct come from the deck itself. The fast runs had PYTHONPATH set and ran whole. The cm_error_mv row was missed at fast before this change and still is.

The non-overlap was checked with a scratch deck outside the repository: pd_split's netlist with pd low, rst released, both integrators and the macro's phase wire loads, run by hand with `ngspice -b` at 0.1 ns steps, edges of the eleventh cycle. Gaps are from the delayed phase of one side falling to the other side's phase rising, at half the supply.

| Corner | Phase 1 gap, before / after | Phase 2 gap, before / after | Rise of ph1 (10 to 90 %), before / after |
|---|---|---|---|
| typical | 1.08 / 1.20 ns | 1.04 / 1.20 ns | 0.17 / 0.30 ns |
| slow | 1.62 / 1.80 ns | 1.59 / 1.80 ns | 0.23 / 0.40 ns |
| fast | 0.83 / 0.92 ns | 0.79 / 0.90 ns | 0.13 / 0.25 ns |

Measured at the switches' own thresholds the gaps grow less. From ph2db rising to 90 % of the supply to ph1b falling to 90 %, the PMOS side's gap went from 0.93 to 0.94 ns at typical (phase 1) and from 0.58 to 0.61 ns at fast (phase 2, the smallest gap of all). In the fast power-down run of the same deck no true phase rose above 2 uV and no complement fell below 1.319996 V.

Other sizes, from the same scratch decks and from one driver alone with 0.4 pF on each output (ff, 1.32 V, 85 C):

- Stdcells left whole, their supply and ground pins on the gated rails, header 36 um and footer 24 um: 49 nA a driver, 562 nA for the clock generator, ph1 rising in 0.31 ns at slow. With a header that wide the gated rail settled only 50 mV below vdd, so the stack hardly worked. That netlist also put the NMOS bulks on the gated ground, which the common substrate does not allow.
- 12 um and 8 um, inverters written out: 24 nA a driver, 411 nA for the clock generator, but ph1 rose in 0.48 ns at slow and the gated rail dipped to 0.90 V on the edge. The further 36 nA was not worth the slower edges.
- 36 um and 24 um at 1 um length: 34 nA a driver. The long sg13_lv NMOS leaks more per um than a minimum one, and the footer carried 23 nA with only 5 mV across it.

What is left in each driver is set by the stack effect. With the switch off, the gated node moves only about 60 mV before the switch's leakage equals that of the devices behind it, so each driver keeps about 30 nA of its 130 nA. A thick-oxide sg13_hv_pmos header leaks about 350 times less than an sg13_lv one of the same width at fast, but it drives 24 times less current at slow, so it would have to be several hundred um wide.

**Failure.** With the phase drivers gated, the clock generator still leaked 447 nA at fast (pd_split above). A scratch deck of the clock generator alone in power-down at fast (ff, 1.32 V, 85 C, clock running, rst high), with each cell's supply taken through its own 0 V source and averaged over 200 ns, gave 414 nA in all (`ngspice -b`, 2026-12-26). The largest shares were:

| Cells | Leakage |
|---|---|
| each phase driver | 30 nA |
| rstib's inv_8 | 37 nA |
| the reset latch (dlhr) | 21 nA |
| cmp's inv_4 | 19 nA |
| the six delay cells together | 65 nA |
| rsti's inv_8 | 12 nA |

**Cause.** The last stages of cmp, rsti and rstib hold their outputs in power-down as the phase drivers do, with their off devices across the whole supply.

**Fix.** These three stages are written out as transistors too, with a PMOS header under the pull-ups of cmp's inv_4 (4.5 um) and rstib's inv_8 (9 um) and an NMOS footer under the pull-down of rsti's inv_8 (6 um), each as wide as the device it cuts and switched by the drivers' gate_off and gate_on. Runs on 2026-12-26, schematic clock generator with the extracted OTA core:

| Figure | Phase drivers gated | Reset and strobe stages gated as well |
|---|---|---|
| Clock generator in power-down, pd_split at fast | 447 nA | 393 nA |
| All blocks in power-down, pd_split at fast | 3.12 uA | 3.07 uA |
| Macro in power-down (idd_ua), powerdown at fast | 3.59 uA | 3.53 uA |
| int1_settle at slow | 16.54 ns | 16.54 ns |
| int1_settle at fast | 9.14 ns | 9.14 ns |
| wake at slow (ready_us, bias_error_pct, cm_error_mv) | 1.589 us, 0.059 %, 11.71 mV | 1.589 us, 0.059 %, 11.79 mV |
| wake at fast (ready_us, bias_error_pct, cm_error_mv) | 1.589 us, 0.021 %, 26.27 mV | 1.589 us, 0.021 %, 26.28 mV |

The runs, each whole with PYTHONPATH set:

    signoff sim signoff/modulator.toml pd_split --corner fast --out build/h/pd_split-fast-a2 -j 1
    signoff sim signoff/modulator.toml powerdown --corner fast --out build/h/powerdown-fast-a2 -j 1
    signoff sim signoff/modulator.toml int1_settle --corner slow --out build/h/int1_settle-slow-a2 -j 1
    signoff sim signoff/modulator.toml int1_settle --corner fast --out build/h/int1_settle-fast-a2 -j 1
    signoff sim signoff/modulator.toml wake --corner slow --out build/h/wake-slow-a2 -j 1
    signoff sim signoff/modulator.toml wake --corner fast --out build/h/wake-fast-a2 -j 1

The scratch deck of the non-overlap gave the same gaps at typical as before this step (1.20 and 1.20 ns), and in its power-down run at fast rsti stayed at 1.319996 V or above and rstib and cmp at 2 uV or below.

Two rows that depend on the clock's edges were run on the same circuit as well. The sampler row at slow gave -68.39 dB at -6 dBFS (leak 1.4e-4 a cycle) against -68.3 dB before (`signoff sim signoff/modulator.toml sampler --corner slow --at level_fs=0.5 --out build/h/sampler-slow-a2 -j 1`, 2026-12-26). mod_dc at typical for +0.25 of full scale gave a ones-fraction of 0.617 (79 of 128 bits) against 0.625 in the CI run of d7d9ee0, one bit apart and inside the row's 0.605 to 0.645, and a supply power of 0.743 mW against 0.736 mW (`signoff sim signoff/modulator.toml mod_dc --corner typical --at vin_fs=0.25 --out build/h/mod_dc-typical-a2 -j 1`, 2026-12-26). The 6 uW more is likely the slower turn-on edges, which keep the drivers' crowbar current flowing longer, but it was not split out.

The delay cells and the reset latch stay stdcells. The delay cells set the non-overlap gap, which a header would move. The macro still misses the stretch goal of 1 uA at 3.53 uA, because the two OTA cores take 2.57 uA of it.

**Failure.** In the clean-clone run of c7237a2 the macro drew 5.95 uA in power-down at fast, against 3.53 uA with the gated clock generator before the integrators' new reset (`signoff run signoff/modulator.toml` through `bash .ci/run`, 2026-12-26).

**Cause.** The two integrators. pd_split at fast now gives 2.49 uA in each integrator against 1.27 uA before, 0.40 uA in the clock generator and 5.49 uA in all (`signoff sim signoff/modulator.toml pd_split --corner fast --out build/pd_split_fast`, 2026-12-26, extracted core). The new reset holds each OTA's summing nodes at vcmi while rst is high, which it is in power-down, so the input pairs sit at 0.5 V above tails that are off only by their gates, where the old reset tied each input to its own output. That mechanism was not traced device by device.

**Fix.** None yet. The stretch row stays missed with 5.95 uA.

The mechanism was then traced on the core with the new replica. pd_split at fast gave 2.66 uA in each integrator and 5.83 uA in all (`signoff sim signoff/modulator.toml pd_split --corner fast --out build/h/pd_split_rep`, 2026-12-26, extracted core). A copy of that run's deck, with the drain current of every device of the first OTA core printed at its end, shows that the OTA simply runs on its tail's off-current. With ib at 0 V the 149 um tail still passes 1.31 uA at ff and 85 C, the input pairs at vcmi carry it, the PMOS diodes take their share and mirror it 2.5 times, so each mirror carries 0.79 uA and each output branch 0.47 uA, and the bias diodes and the replica's copy run at 0.09 to 0.26 uA. Before the new reset the inputs were tied to the outputs, which let the pairs turn off. Cutting it needs the PMOS gate lines (the two diodes and vbpc) pulled to vdd in power-down, which needs pd as a port of the OTA core and a redraw of it. That was not done, since the row is a stretch, and it stays missed with 5.83 uA on the schematic run above.

## OTA core layout

**Failure.** The first DRC run of the drawn core found 534 Metal2, 128 Metal3 and 28 Metal4 pieces under the 0.144 um2 minimum area (M2.d, M3.d, M4.d), and two ring contacts 0.18 um apart at a corner (Cnt.b). Run: `signoff run signoff/ota_core.toml --only drc,lvs`.

**Cause.** A pad between two vias is a piece of its own, and a 0.29 um square holds only 0.084 um2. A Metal4 trunk with a single track was no larger. The contact rows of the ring's sides met at the corners.

**Fix.** Pads between two vias are 0.29 um by 0.52 um, every trunk reaches 0.3 um past its last track, and the contact rows of the ring's top and bottom start 1 um from the corners.

**Failure.** The first routing put 200 to 230 fF of wiring on the folding and diode nodes (8 fF and 5 fF were estimated), 37 fF of it from inp to foldp alone. Run: `signoff extract signoff/ota_core.toml ota_core` at 9570b27.

**Cause.** Every row started at the left edge, so the tracks of the narrow rows ran up to 80 um side by side to reach the trunks.

**Fix.** The rows are drawn flush against the trunks, with a 0.7 um track pitch and 1 um between trunks. The folding and diode nodes now carry 103 to 112 fF.

**Failure.** ota_gain gave no value on the extracted core at typical and slow: ota_ac printed "the held output missed its point by more than 2 mV", and at slow also "the CMFB has not settled in the transient", with gains from -31 to 63 dB at slow where the schematic gives 59.6 to 61.3 dB. Fast gave 57.9 to 58.8 dB. Runs: `signoff run signoff/ota_core.toml` at 9570b27, 4f2342e and 741d1ee.

**Cause.** Magic extracts every finger as a transistor of its own, 334 of them against the schematic's 57 multi-finger devices. On that netlist about a third of the bench's operating points fail gmin and source stepping at slow and fall back to a transient operating point, which leaves the summing nodes, held only through 1 GOhm, at a wrong common mode (0.44 V against 0.50 V at slow). The wiring is not the cause. The schematic split into single fingers, with no wiring at all, fails the same way (5 of the first 24 operating points at slow), while Magic's netlist with its fingers merged back into multi-finger devices, every capacitor kept, converges and gives 60.2, 61.3 and 58.7 dB at 0 V differential output at typical, slow and fast (hand runs of the signoff decks with one thread).

**Fix.** Both changed. ota_ac starts every operating point from a nodeset of the summing nodes at vcmi and the outputs at vcm, and the sign-off simulates Magic's netlist with its parallel fingers merged (`make extract`, src/maasigmadelta/merge_fingers.py), set as the core's `extracted` netlist. `signoff run signoff/ota_core.toml` then passed whole, with 57.9 dB at fast as the lowest gain and ota_ac taking about a minute for the three corners (2026-12-25, extracted).

## Integrator network layouts

**Failure.** The first routing of the first integrator's network put 30.6 fF between ta and ba, 80 fF between suma and x1p, 19.8 fF between tra and bra (more than Cr's own 12 fF) and 63 fF between suma and sumb. That would have moved Cs1/Ci1 by about 2% and more than doubled Cr. Run: `signoff extract layout/extract.toml int1_network` on the first cut.

**Cause.** Top-plate and bottom-plate tracks shared each channel over the array, and their trunks ran side by side.

**Fix.** Each unit's bottom-plate tab sits below it, and every other array row is flipped, so that each channel carries only top plates or only bottom plates. The quiet nets (suma, ta, tra) run between vss shields, apart from the driven ones, and the trunks go quiet, vss, then driven. A flipped unit is turned round by 180 degrees, because with a plain flip its tab stubs landed at the same x as the facing row's and shorted suma to sumb and x1p to x1n (LVS). The extraction now gives 14.6 fF between suma and x1p and 3.6 fF between ta and ba, almost all of it the units' own plate-to-plate edge (0.88 fF a unit), which scales with the unit count and leaves the ratios alone.

**Failure.** In the second integrator's network the ta and da trunks ran side by side in the spine, with 6.3 fF between them (about 4 fF of it wiring, a 1.7% error in Cs2b/Ci2), and suma, sumb, ta and tb ran side by side across the capacitor channel (20 fF suma to sumb, 11 fF ta to tb). Run: `signoff extract layout/extract.toml int2_network` on the first cut.

**Cause.** The spine and the channel were ordered by net, not by what each net couples into.

**Fix.** A grounded shield trunk runs between ta and da (2.4 fF left, nearly all the units' own edge), each side's top-plate pair is kept together with shields and a 2.7 um gap between the sides (10 fF and 0.3 fF left), and XSjoin was moved out past the summing-node switches.

**Failure.** Both networks' first DRC runs flagged Metal2 under the 0.144 um2 minimum area (M2.d) on switches of one or two fingers. Run: `signoff run signoff/int1_network.toml --only drc,lvs`, and the same for int2_network.

**Cause.** The Metal2 strap on a single drain strip is one via pad, 0.29 um square (0.084 um2).

**Fix.** Such straps are drawn 0.5 um tall.

**Failure.** A planted fault on the first network's drawing (one unit of Ci1 left unjoined) was not caught by its coefficient row: the bench still read sixteen units on each side. Run: `signoff run` of a copy of signoff/int1_network.toml with the fault given twice, once with fails = "spec:coefficients" and once with fails = "lvs" (2026-12-27). LVS caught it.

**Cause.** With an `extracted` key, signoff simulates that file under a fault too, and the fault's build (`make gds`) draws but does not remake it, so the row ran on the unfaulted netlist. `signoff extract` cannot remake it either, since it writes no netlist for a layout that LVS rejects.

**Fix.** The networks' and the comparator's own configurations simulate Magic's netlist directly, without the key. Their benches are short, so one device a finger costs little there, and under the fault the row then read 15 units and caught it (6.8% at every corner). The modulator keeps the merged netlists for speed, so its model fault (cs1_one_unit) cuts Cs1 in the schematic with the drawing, LVS still matches, and its build remakes the merged netlist (`make gds extract`). At slow the model bench then read 47.6 to 49.2 dB against 58.1 to 58.5 dB unfaulted (`signoff sim signoff/modulator.toml model --corner slow` on a copy with the patch applied and on the unpatched checkout, 2026-12-27).

**Failure.** In the same fault run, the build of the fault that expected LVS failed with FileNotFoundError on /tmp/rfnmos_code_pre.py, which signoff counts as no catch.

**Cause.** The kit's PCell library writes and deletes files of fixed names in the temporary folder while it loads, and the two faults' builds loaded it at the same time.

**Fix.** layout/kit.py loads the library with a temporary folder of its own for each process. Four drawings started at once then all finished.

**Failure.** On the drawn networks the sampler row at slow moved from -68.15 dB (CI run of 350f9c1, schematic networks with 10 fF estimated on each bottom plate) to -66.60 dB, and int1_settle from 19.98 to 20.45 ns. Both are still met. Run: `signoff sim signoff/modulator.toml int1_settle loop sampler --corner slow --samples 0` on 8162c34.

**Cause.** The wiring on Cs1's bottom plates. The sampler at slow and -6 dBFS read -68.17 dB with the first network as its schematic in units (no wiring) and -68.48 dB with the extraction less every capacitor on ba and bb, against -66.60 dB with all of it (hand runs of copies of the configuration, 2026-12-27). ba carries 183 fF of wiring: 53 fF to inp, which the input gate bridges while it samples, and about 130 fF to nets that hold still. That lengthens the input gate's tracking time constant by about a quarter against Cs1's 0.5 pF, and the tracking error follows the gate's signal-dependent resistance. It is not the 43 fF between ba and x1p, which x1 could have kicked while the DAC gate drives ba: with a vss shield between their tracks that coupling fell to 2.8 fF and the row read -66.59 dB, so the shield was not kept. The summing nodes' 185 fF of wiring (15 fF estimated) slows the settling a little.

**Fix.** None needed for the rows, which keep 2.6 dB and 4.5 ns of margin at slow. Shorter bottom-plate tracks over the array would win back part of the 1.5 dB.

## Comparator layout

**Failure.** The first cut of the drawn comparator, its input pair an ABBA row with dummies, shorted clk to outn, outp, set, clr and other nets in LVS. Run: `signoff extract layout/extract.toml comparator`.

**Cause.** The lower row's stubs went up and the upper row's went down, both on Metal3, and overlapped wherever two terminals lined up in x.

**Fix.** The tracks are on Metal3, the lower row's stubs on Metal2 and the upper row's on Metal4.

**Failure.** The extracted comparator had a systematic offset of +1.15 mV at typical, +0.65 mV at slow and +1.65 mV at fast and fast_low (`signoff sim signoff/modulator.toml comp_offset --corner typical,slow,fast,fast_low --samples 0`, 0.5 mV steps, 2026-12-27), where its schematic reads about zero. A 1 mV input was then decided wrongly at typical, fast and fast_low, so the decision-time bench found no flip at all.

**Cause.** Mirrored about the differential axis, the ABBA row maps xm1 onto xm1 and not onto xm2, so dp's wiring and dn's were not mirror images. The StrongARM is very sensitive to imbalance on the nodes that its pair discharges. With the extracted capacitors removed group by group (hand runs of comp_offset at typical with 0.1 mV steps), the offset went from 1.33 mV with all of them to 0.03 mV with none, 0.73 mV without clk to dp and dn (2.566 against 2.505 fF), 0.73 mV without dp and dn to vss (4.65 against 4.55 fF), and 1.03 mV without clk to outp and outn (1.433 against 1.460 fF).

**Fix.** The input pair is a cross-coupled quad in two rows (xm1 xm2 over xm2 xm1, dummies at the row ends), so that the mirror maps every xm1 unit onto an xm2 unit, and every dp/dn, outn/outp and inp/inn track is split or twisted at the axis, with vss shields round each twist. Two twists were needed before the couplings matched: a crossing all on Metal4 passed 0.37 um from the tail stubs and left dn 0.22 fF more on tail, and stacked twists faced each other across the axis. Every dp/dn coupling now matches within 0.005 fF and every outn/outp one within 0.009 fF, and the offset reads 0.03 mV at all four corners (0.1 mV steps). The decision time for 1 mV is 0.93 to 2.23 ns (`signoff sim signoff/comparator.toml decision --corner typical,slow,fast,fast_low`, 2026-12-27, extracted).

**Failure.** The rst track of the SR latch's gating shrank to a single via pad, under the Metal3 minimum area (M3.d).

**Cause.** The rst gates of xm15 and xm16 sit at the same x.

**Fix.** A track shorter than 0.3 um is drawn longer.

## Rows on the drawn blocks

Four rows moved by more than their noise when the networks and the comparator were drawn, between the clean-clone CI runs of 350f9c1 (schematics with estimated wire loads) and b87d9e1 (all four blocks extracted). All stay met. Settling and the sampler are in "Integrator network layouts".

**Failure.** The differential phase margin rose from 67.7 degrees (fast) to 69.8 degrees (slow), and the power at typical from 0.796 to 0.809 mW.

**Cause.** The summing nodes now carry 185 fF of wiring in the first network and 82 fF in the second, where 15 fF was estimated. That lowers each integrator's feedback factor and so its loop bandwidth, which buys phase. The clock and DAC lines inside the two networks carry 1.15 pF of extracted wiring between them (sum of the C elements on the 14 clock nets of both extractions), where the networks had none of their own and the modulator's 60 fF a phase stood for the wiring between blocks. About 0.8 pF of it toggles every cycle, some 18 uW at 1.2 V and 16 MHz, close to the 12 uW seen.

**Fix.** None needed. The clock lines between the blocks keep their estimate until the top cell is drawn.

**Failure.** The model's agreement with the transistor first integrator moved from 1.20% (typical) to 0.73% (fast).

**Cause.** Not traced. Both sides changed together: the model now reads the drawn units and the summing nodes' 187 fF of wiring from the same netlist that the transistor run simulates.

**Fix.** None needed; the row's limit is 2%.

**Failure.** The comparator's offset sigma over 40 samples (a stretch row with no limit) rose from 3.62 to 4.52 mV.

**Cause.** The sample draw, not the layout. Mismatch is drawn device by device in netlist order, and Magic's netlist lists the devices in another order, so the 40 samples are another set. The schematic in its own order reads 3.75 mV, and the same schematic with its devices in the extraction's order reads 4.90 mV (`signoff sim` of comp_offset at typical with 40 samples on copies of the configuration, 2026-12-27). A 40-sample sigma of this comparator spreads by at least that much.

**Fix.** None.

**Failure.** The stretch row sampler_distortion_full_scale (no limit) has no figure in the clean-clone CI run of b87d9e1: the sampler's run at slow and full scale stopped with 'timestep too small' at 4.8 us, on node vrefp, and signoff keeps no value of a row with a failed run. Typical, fast and fast_low read -75.2, -84.6 and -79.7 dB in their run folders.

**Cause.** A solver accident on these netlists, not a circuit fault: a rerun by hand (`signoff sim signoff/modulator.toml sampler --corner slow --at level_fs=1.0 --samples 0` in the CI clone) stopped at the same time point, while the same bench ran through at -68.08 dB on the first-cut comparator and at -68.07 dB with a shield added in the first network.

**Fix.** None yet. It stands in signoff/pending as sampler-full-scale-slow.

## Behavioural model against the transistors

**Failure.** The model's first integrator, driven open loop with the transistors' input and bits, missed the transistor x1 by 12 mV at the first compared cycle at slow (2.4% of full scale). Run: `signoff sim signoff/modulator.toml model --corner slow`, 2026-12-25, extracted core.

**Cause.** The reset of that time did not leave x1 and x2 at zero. The DAC still pumped both integrators every reset cycle through the reset switches, which left x1 at 8 to 10 mV when reset fell.

**Fix.** The model starts from the transistors' x1 and x2 at the first compared phase 2, read from the same run. The whole difference then stayed under 1.1% at slow.

**Failure.** The transistor run of that comparison stopped with 'timestep too small' at 2.69 us at slow (trouble with node vcm). A run with 100 pF on vcm, vcmi, vrefp and vrefn stopped the same way at 2.13 us.

**Cause.** Not found. The whole-macro benches run through with the same options, and the sampler bench, which is close to this one, stops the same way in some runs.

**Fix.** reltol of 5e-5 in that deck, which ran through, and in about two thirds of the time that the failing run had reached its stop (hand runs of the model bench's deck at slow, one thread each).

**Failure.** ota_ac could not hold its output at the second OTA's 5 uA at fast: its summing nodes drifted to 0.79 V through the 1 GOhm holds and the held point missed by more than 2 mV. Run: `signoff sim signoff/modulator.toml model --corner fast`, 2026-12-25.

**Cause.** The bench's holds are sized for the first OTA's bias.

**Fix.** The model no longer runs ota_ac for the second OTA. It takes the first OTA's gain (the second's own was higher at typical and slow, 61.3 against 58.7 dB at typical) and half its GBW and slew rate (the second's own GBW was 0.6 of the first's).

**Failure.** At fast the model missed the transistor x1 by 2.75% of full scale against the 2% row, with 1.92% at typical and 1.26% at slow. Runs: `signoff sim signoff/modulator.toml model --corner fast` (and typical, slow), 2026-12-25, extracted core as drawn at a64f80d.

**Cause.** A least-squares fit of the transistor increments found about 0.6 mV a cycle on x1 and 2 mV on x2 that the model did not have, most of it while phase 1 held the integrator. The same bench with the schematic core (`--schematic`) gave 0.43% and no such term. In the drawn core the tracks of each channel ran in stub order, and ph2 and ph2b lay beside sensep only: 7.2 and 8.2 fF to sensep against 1.9 and 2.0 fF to sensen. Each phase-2 edge then kicked the two outputs unequally, a dynamic offset of about 2.4 mV at the first integrator's input that the DC offset in ota_ac cannot show.

**Fix.** The layout script orders each channel's tracks with the shared nets first, then the p nets, then their n partners mirrored, and the clocks last behind an empty track. The couplings became 0.88 and 0.93 fF to sensep and 1.29 and 1.40 fF to sensen, and the agreement at fast 1.09% (`signoff sim signoff/modulator.toml model --corner fast`, 2026-12-26, extracted core of 58cd2f6). The core grew from 37687 to 37908 um2 and `signoff run signoff/ota_core.toml` still passes. In the CI run of e42e966 the first integrator settled in 16.6 ns at slow (21.8 ns before), and the worst differential loop margin fell from 64.4 to 61.0 degrees at fast, 1 degree above its row, so the next change to the core's routing must rerun `loop` at fast.

**Failure.** Once ota_ac took its current from the bias cell (14.4 uA for the first OTA at fast, 13.4 uA at fast_low), it lost its hold at both 85 C corners. At fast it read 23.5 dB at zero output and missed that held point by more than 2 mV, and at fast_low it read 16.7, 27.5 and 35.2 dB and missed all three (`signoff sim signoff/modulator.toml ota_ac --corner fast,fast_low -j 2 --samples 0 --out build/h/ota_ac-fast`, 2026-12-26, commit f83b563, extracted core). The model bench could not run at all, because it still replaced the line `.param iref=10u noise_run=0`, which the split of ota_ac had removed, and its slew deck still had an ideal 10 uA source.

**Cause.** Leakage through the 1 GOhm holds. At 85 C the CMFB's switches leak enough to put cmc 0.1 to 0.3 V away from its hold source, and the node follows the source only weakly: at fast a source of 0.45 V gave cmc 0.27 V, and 0.25 to 0.6 V at the source moved cmc from 0.238 to 0.283 V (operating points of the same deck by hand). The held points searched the source within 50 mV of the transient's cmc, which is a node voltage, so the source that they needed (about 0.47 V) lay outside the window and the output common mode stayed at 0.6 to 1 V. The earlier failure of the second OTA at an ideal 5 uA at fast had the same cause from the other side. There the leakage into cmc kept the node above 0.2 V, while the sinks needed less, so the first search ended at its lower edge (0.1 V) with the outputs at 0.18 V. When the clocks started, the CMFB lifted the outputs by 0.38 V, Ci1 carried that step onto the summing nodes, and the 1 GOhm holds could not pull them back within the 2.5 us transient (0.796 V at its end; the deck of f83b563 with a 5 uA source in place of the bias cell, at fast by hand).

**Fix.** Every search of the cmc hold source spans -0.5 to 1.5 V, and after the transient a bisection finds the source that puts cmc where the transient left it. fast then read 58.25, 56.91 and 56.91 dB (`signoff sim signoff/modulator.toml ota_ac --corner fast,fast_low -j 2 --samples 0 --out build/h/ota_ac-final-ff`, commit d21c4d8). Typical and slow print the figures of before within 0.005 dB: 60.247, 59.294 and 59.286 dB at typical against 60.246, 59.293 and 59.285 dB, and a GBW of 149.72 MHz as before (`--corner typical,slow --out build/h/ota_ac-final-ts` on d21c4d8 against `--out build/h/ota_ac-base` on f83b563). The summing nodes also sit below their sources, by 5.5 mV at typical, 18 mV at fast and 28 mV at fast_low (by hand, printed from the same deck). Correcting their sources for it moved the gain at typical by 0.03 dB, so that correction was dropped to keep ota_ac's figures.

**Failure.** With cmc reachable, the two outer held points at fast_low still missed their output common mode, by 12.3 and 2.8 mV (the same deck with each pass printed, at fast_low by hand).

**Cause.** At fast_low the common mode moves with the differential output, by 34 mV between zero and 0.34 V, and the bench bisected cmc and the differential input in turn, two passes each. Each pass left about a third of the error before it.

**Fix.** At each trial cmc the differential input is brought to its target by secant steps first, and then the common mode decides the bisection. A trial whose common mode is more than 50 mV off is decided at once, which took the run at typical from 337 to 243 operating points with the same figures (commit 7b49b4c). fast_low then held all three points at 54.56, 43.71 and 43.67 dB (`--out build/h/ota_ac-final-ff`), so the ota_gain row now misses at fast_low on the core itself.

**Failure.** The second OTA's run missed its +0.34 V point at slow (`signoff sim signoff/modulator.toml model --corner slow --samples 0 --out build/h/model-slow`, 2026-12-26, commit 4b5ce37, extracted core).

**Cause.** Three of its operating points failed gmin stepping within ngspice's default 100 iterations, and then source stepping too. ngspice fell back to a transient operating point, which left the outputs at 0.36 V with no differential gain, and the bisection took the wrong side there. A DC sweep of the same hold source (each point starting from the last) showed a smooth common mode through its target.

**Fix.** `.option itl1=500` in ota_ac's body. The same run then needed no fallback, and held 65.65, 64.83 and 64.83 dB. The second OTA's ac run at slow takes about 167 s this way, because every operating point of its 3 uA core goes through gmin stepping.

**Failure.** With noise_run set, ota_ac read its two outer gains with the single-sided drive that its noise run sets up, 58.66 and 59.97 dB at typical against 59.29 and 59.29 dB without it (`signoff sim signoff/modulator.toml model --corner typical --samples 0 --out build/h/model-typical` on commit 4b5ce37, against ota_ac at typical). The model took the lowest of the three gains before, so it took 58.66 dB in place of 59.29 dB at typical.

**Fix.** The differential drive is restored after the noise run (commit c8dfaed).

**Failure.** The transistor integrator run stopped at fast_low with 'timestep too small' at node vrefp at 4.31 us, in the 69th cycle (`signoff sim signoff/modulator.toml model --corner fast_low --samples 0 --out build/h/model-fast_low`, 2026-12-26, commit c8dfaed).

**Fix.** A 0.5 ns step limit on its transient. By hand, the deck ran through in 266 s that way, and in 295 s with a reltol of 3e-5 in its place.

**Failure.** A unit test of the model's leaky integrator (its in-band noise against the linear NTF, within 0.5 dB) failed at 0.52 dB when the integrator's charge transfer summed its terms in another order, although the sum was the same.

**Cause.** The loop is chaotic, so a last-digit change in x1 gives another bitstream, and this test sat close to its limit.

**Fix.** The linear transfer adds its terms in the old order, and the test passes as before.

**Failure.** In the clean-clone CI run of b7b6bd5 the planted model fault (Cs1 at a tenth) was not caught: its transistor integrator run at slow stopped with 'timestep too small' at 3.878 us, trouble with node vrefp, so the sndr row had one run without a value (2026-12-26).

**Cause.** A solver accident, not the circuit. A copy of that run's deck, changing only the tolerance or the step limit, ran through at reltol 1e-4, at 3e-5 and at 5e-5 with a 0.25 ns step limit, and stopped at the same instant at 5e-5 with 0.5 ns (hand runs of the fault's integrator deck, 2026-12-26). The same deck at 1e-4 had stopped in the 43rd cycle at slow before, on the first cut's networks.

**Fix.** The deck runs at reltol 3e-5. The model bench then ran through at all four corners without the fault (worst agreement 1.20% at typical, worst SNDR 58.07 dB at fast_low) and with it (sndr 39.3 to 43.2 dB, so the fault is caught), `signoff sim signoff/modulator.toml model --corner typical,slow,fast,fast_low -j 4` on the main tree and on a clone with the fault's patch applied, 2026-12-26, extracted core. Each corner's integrator run takes about a fifth longer.

## CI time

**Failure.** `bash .ci/run` on a clean clone of e42e966 took 48 min 38 s on 8 cores against the 30 minutes aimed at (2026-12-26, one whole-macro spectrum run beside it). The run of 8bd28e6, with up to five other runs beside it, took 57 min 38 s.

**Cause.** The model bench adds three runs of 7 to 8 minutes, and its planted fault reruns them after signoff's spec group, where nothing else runs beside them. Each mod_dc run took 20 to 21 minutes against about 13 in the idle runs of the day before, and signoff starts the project's own rows (the sampler) and the model's late, after the long whole-macro runs.

**Fix.** Three changes went in: the model bench starts its transistor run of the first integrator beside its block runs, the sampler bench resets for 12 cycles instead of 24, and `make check` runs the two configurations side by side. Two more were timed and dropped. mod_dc at slow for 20 cycles (the difference of runs with count_to 2.45 us and 1.2 us) took 124 s at reltol 1e-4, and at 5e-5 the shorter run alone took 145 s against 116 s. A 4 ns step limit changed nothing (110.6 s against 110.5 s for the 20 cycles, both runs side by side). All were `signoff sim signoff/modulator.toml mod_dc --corner slow --at vin_fs=0.25 --at count_to=T` beside other runs. The miss stays open as ci-time.

**Failure.** Two more ways to shorten the whole-macro runs failed (2026-12-26, commit 3ca4e3f with the deck changes below, extracted core, each `signoff sim signoff/modulator.toml BENCH --corner CORNER --samples 0` with up to nine other runs on the machine). ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, and mod_dc, wake and spectrum carry the sequencer as d_cosim; the front-end variable `xtrtol` overrides that cut (the run log then says "Override trtol to 7 for xspice 'A' devices").

**Cause.** With `set xtrtol=7` before `run`, mod_dc at slow took 449 s against 631 s for the unchanged deck beside it, with the same ones-fraction (0.625) and the same first 85 bits. But the same change stopped mod_dc at typical for vin_fs = -0.5 with 'timestep too small' at 3.44 us, and the spectrum bench at slow at 12.1 us, where the decks at trtol 1 run through; wake ran at all three corners and mod_dc at fast ran through. The longer steps that trtol 7 allows fall across the clock edges, as the reltol of 1e-3 did (entry "Whole-macro benches"). The sequencer as its synthesised stdcell netlist (build/synth/wakeup.spice, as powerdown has it) in place of d_cosim removes the XSPICE devices altogether, but the run at slow took 819 s, slower than with d_cosim; the 25 cells add 392 transistors (counted from the kit's stdcell netlist) to every time point.

**Fix.** Neither was kept: a setting that lost two of ten runs (six of mod_dc, three of wake, one of spectrum) to 'timestep too small' fails CI more often than the time it saves is worth. The decks keep d_cosim at trtol 1, and the miss stays open as ci-time.

**Failure.** `bash .ci/run` on a clean clone of d7d9ee0, with the same circuits and benches as e42e966, took 33 min 41 s on 8 cores (2026-12-26, one spectrum run beside it throughout and a power_split run for the first 6 minutes): the spec group 26.3 minutes, the faults group 6.9 minutes. The same run of f614fd5, whose changes since are documents only, took 33 min 39 s on an otherwise idle machine (spec group 25.5 minutes, faults 7.8 minutes).

**Cause.** The mod_dc runs took 12.3 to 13.4 minutes each against 20 to 21 in the run of e42e966; why they were slower then was not found. The ngspice runs of the spec group, sampled every 30 s from its fifth minute to its end, add up to 163.5 core-minutes, about 7.4 of the 8 cores the whole time, so no other order of the runs would finish it much sooner. The model fault then reruns the model bench at three corners, 4.9 to 5.4 minutes each, after the spec group.

**Fix.** None found then: under 30 minutes needs less simulation, most of it in the six 160-cycle mod_dc runs (the whole-macro cycle cost, open as macro-speed) and the model bench's 77-cycle integrator run. The miss stays open as ci-time.

**Failure.** With the fourth corner, `bash .ci/run` on a clean clone of c7237a2 took 48 min 54 s on 8 cores and 349 core-minutes of CPU (2026-12-26, `/usr/bin/time -v` around the whole run, with an empty HOME), and it stopped in the faults group before the model fault's runs, which add about 20 minutes more.

**Cause.** The spec group of the modulator took 48 minutes. It now holds seven mod_dc runs, a fourth model, wake and sampler run and the second OTA's runs inside the model bench, and with more runs than cores each mod_dc run took 25 to 30 minutes where it took 12 to 13 beside five others. The drawn core's configuration now runs ota_ac at four bias currents at every corner, 11 minutes beside the modulator's group.

**Fix.** None yet. The miss stays open as ci-time with these figures.

**Failure.** `bash .ci/run` on a clean clone of 350f9c1 took 1 h 5 min 51 s on 8 cores and 390 core-minutes (2026-12-26, one spectrum run beside it), against 48 min 54 s and 349 core-minutes for c7237a2, whose run stopped before its model fault's runs.

**Cause.** Mostly the model fault's four model benches, which that run never reached (16 minutes after the spec group), and a little more simulation in every run: four more devices in each OTA core, the gates' junction capacitance, and the integrator deck's tighter tolerance in the model bench.

**Fix.** None. The miss stays open as ci-time with these figures.

**Failure.** With the networks and the comparator drawn, `bash .ci/run` on a clean clone of b87d9e1 took 1 h 18 min 39 s on 8 cores and 512 core-minutes (2026-12-27, nothing else on the machine), against 1 h 5 min 51 s and 390 core-minutes for 350f9c1.

**Cause.** Three more configurations run beside the modulator's (about 15 core-minutes with their DRC, benches and faults), the model fault's build now extracts the first network, and every macro run carries the drawn blocks' wiring: ten cycles at slow cost about 7% more with them than with only the cores drawn (README, "Run time"). Added up over the run folders, mod_dc took 154 core-minutes against 130, int1_settle 49 against 37, ota_offset 41 against 23 and ota_ac 21 against 10, with five configurations competing for the cores where there had been two.

**Fix.** None. The miss stays open as ci-time with these figures.
