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

## Results

All figures below come from transistor-level schematics with estimated wire loads (the kit's
cparasitic); no block is drawn yet, and the behavioural model is not built yet, so there is no SNDR
figure. Corners: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 85 C.

RESULTS_TABLE

## Run time

RUN_TIME

## Getting started

Two commands set everything up on a fresh machine with the design tools installed (ngspice, Verilator, Icarus, the IHP kit and `signoff`). The first is the main job: it installs the Python package, builds the gm/ID tables and the sequencer's Verilator model, and runs the whole macro on transistors at typical converting DC inputs of -0.5, 0, +0.25 and +0.5 of full scale, printing the ones-fraction, its error and the supply power of each. The second is the test command: it builds everything from source, runs the unit tests and the whole sign-off, and prints the open items.

    make convert
    bash .ci/run

`bash .ci/run` installs what the project uses and then calls `make check`.

| Target | What it does |
|---|---|
| `make install` | installs the Python package and its test tools |
| `make gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos at each corner into gm/ID, ID/(W/L) and intrinsic-gain tables in build/gmid/ |
| `make size GBW=150e6 CL=1e-12 GAIN=60` | writes the OTA parameter file spice/ota_params.spice from those tables |
| `make cosim` | builds the sequencer's Verilator library for ngspice's d_cosim |
| `make sim CORNER=slow` | runs the block and whole-macro benches at one corner |
| `make convert` | the whole macro converting four DC inputs at typical |
| `make test` | the Python unit tests |
| `make check` | everything that CI runs |

## Sign-off

The project needs the `signoff` command, which is installed on the design machines. It runs every bench at the typical, slow and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE file a block, the macro and the OTA parameter file |
| bench/ | ngspice testbenches |
| rtl/ | the wake-up sequencer and its d_cosim wrapper |
| src/maasigmadelta/ | sizing, measurements and (later) the behavioural model |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, logic benches, planted faults |
| doc/ | the design review's findings and their tests (design_review.rst), design failures (failures.md), switch on-resistance at slow (switches.md) |
