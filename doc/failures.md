# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Transmission gates at slow

**Failure.** A 4 um / 8 um transmission gate measured 25 kOhm at 0.55 V and 10 kOhm at 0.5 V at slow (ss, 1.08 V, -40 C), against 2 kOhm in the plan's budget. Run: `signoff sim signoff/modulator.toml tgate_ron --corner slow`.

**Cause.** At slow both thresholds are close to half the supply, so near mid-rail the NMOS and the PMOS half are both in weak inversion. The on-resistance rises about threefold for every 50 mV towards 0.55 V.

**Fix.** The virtual-ground and top-plate gates sit at vcmi and are NMOS-heavy (32 um / 8 um), which gives 1.35 kOhm at 0.5 V and 450 Ohm at 0.45 V at slow. The DAC gate to vrefp is PMOS-heavy and the one to vrefn NMOS-heavy. The input and x1 sampling gates, which must cover the whole signal range, are 16 um / 32 um. We weighed a lower vcmi against the input pair's tail, which keeps only 34 mV across it at slow with vcmi = 0.45 V. The first integrator settled in 20.4 ns at 0.45 V and in 19.5 ns at 0.5 V at slow, so vcmi stays at 0.5 V. The plan's budget of 500 Ohm for the DAC and virtual-ground gates together is not met at slow at either level, and the settling row is what holds the switches to account.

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

**Fix.** Weak absolute holds in those benches. The reset scheme of the integrators, which also ties output to input, is watched in the whole-macro benches.

**Failure.** Driving only half of each sink from cmc trapped the common mode at 0.29 V in reset.

**Fix.** Full cmc control, with the CM margin from NMOS cascodes at L = 1 um.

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

**Fix.** The whole-macro benches set chgtol=1e-12, trtol=15 and reltol=1e-3, which cut the run time by about four. Over 19 cycles at typical both settings followed the loop equations within 0.3 mV on x1 and 1.3 mV on x2 in every cycle. `int1_settle` keeps the default tolerances, since it times a waveform.
