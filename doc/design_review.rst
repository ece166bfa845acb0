Design review findings
======================

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. The first review found R1 to R11 and the plan was
changed for each. The second review, again by reading alone, sent three more
cases (S1 to S3), and each was run here against the first-cut circuits. The
first cut was then reviewed in turn (C1 to C4 from its netlists, benches and a
whole-macro waveform, C5 to C9 from the work planned after it). The review
after the model landed found D1 to D9 from a clean-clone run, the netlists
and a run at ff, 1.08 V, 85 C. This table keeps every case with its fix and
the test or run that covers it today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The phi2 charge path (DAC gate plus virtual-ground gate) was missing
       from the settling budget. At slow an NMOS-only virtual-ground switch
       runs in saturation and the step takes 26 to 35 ns.
     - Serious
     - Every switch is an sg13_lv transmission gate. The virtual-ground gates
       are NMOS-heavy because they sit at vcmi (0.5 V), the DAC gates lean
       to the half that conducts at their reference. The plan's 500 Ohm
       for the two gates together was not reached at slow in this first
       cut, so the settling row holds the switches to account meanwhile.
     - ``int1_settle`` at every corner (16.6 ns at slow on the extracted
       core in the CI run of d7d9ee0, with the first integrator's
       virtual-ground gates at 64 um / 32 um). ``tgate_ron`` gives each
       gate over its signal range; its runs are recorded in
       doc/switches.md (0.77 kOhm for the phi2 path at slow). The
       sampling budget is replaced by the sampler row (C4).
   * - R2
     - Slew and tail current too small for the 0.4 V step at slow.
     - Serious
     - Tail of 200 uA at typical from ``make size``, which adds a slew term.
       The second OTA is the same cell at half the bias current.
     - ``int1_settle`` at slow; ``make size`` and its tests.
   * - R3
     - The settling bench could not make its step and had no valid final
       value.
     - Serious
     - ``int1_settle`` drives its own references at vcm +- 0.4 V, forces the
       bit, runs 48 reset cycles so that the output common mode has
       settled, stretches one phi2 to 344 ns and times to the last exit
       from +-0.4 mV of the value at the end of that phase. It prints the
       x1 before and after the step, which show the 0.4 V step made.
     - ``int1_settle``; the settling measurement's tests, one of which leaves
       the band late.
   * - R4
     - ``ota_ac`` and ``loop`` had no valid operating point with a
       switched-capacitor CMFB.
     - Serious
     - Both benches settle the clocked core in transient first, then hold cmc
       and the inputs at those settled values through 1 GOhm with batteries
       for .op and .ac. Large inductors were tried first and either stalled
       the transient or charged up over it.
     - ``ota_ac`` and ``loop`` at every corner.
   * - R5
     - Closed-loop model against transistors fails on the first flipped bit.
     - Serious
     - The model bench runs the first integrator on transistors open loop
       for 64 cycles, fed a -6 dBFS tone and the bits that the model
       (its measured capacitors, an ideal OTA) computed for it with its
       noise off, and drives the whole model's first
       integrator with the same tone and bits from the states that the
       transistors hold when reset ends. The closed-loop model gives the
       SNDR only.
     - model_agreement at every corner: 1.09% at worst, at fast, in the CI run
       of d7d9ee0 (extracted core). The bench
       found a dynamic offset in the drawn core, which was mended in the
       layout (doc/failures.md, "Behavioural model against the
       transistors"). Closed loop, the whole macro's transistor
       spectrum at slow gave 57.2 dB for a -6 dBFS tone over 2048
       cycles and the model 56.2 dB for the same tone with its noise
       off (``make spectrum CORNER=slow`` on commit 3ca4e3f,
       extracted core).
   * - R6
     - The start-up rows could not fail on a bias stuck at zero current.
     - Serious
     - Final value taken 20 us later in the same run, and a current below
       half of its design value counts as 100% error.
     - ``startup`` and ``wake``; the planted fault ``bias_no_startup``.
   * - R7
     - CI time budget too low by a factor of two or more.
     - Serious
     - Whole-macro benches set ``minutes``. The cost of 10 whole-macro
       cycles at slow is measured and kept in the README.
     - The README's run-time section: 10 whole-macro cycles at slow in
       51.8 s on the extracted cores beside other runs (37.2 s on the
       schematic of the first cut on an idle machine), against the plan's
       30 s (pending as macro-speed), and the CI wall time of the landing
       (33 min 41 s on 8 cores for d7d9ee0, beside one other run, pending
       as ci-time).
   * - R8
     - vcm sat 50 mV below the centre of the slow output window.
     - Minor
     - vcm is 0.55 V, the centre of the output window at slow.
     - ``ota_ac`` judges gain at the output extremes of -6 dBFS.
   * - R9
     - Power-down current left out the sequencer.
     - Minor
     - The sequencer's clock is gated by pd through sg13g2_lgcp_1 in
       synthesis. The powerdown bench runs the synthesised stdcell netlist
       of the sequencer in place of d_cosim, so its current counts.
     - ``powerdown`` at fast, which also prints the sequencer's own share.
   * - R10
     - The first decision after reset was a tie.
     - Minor
     - rst sets the comparator's SR latch to a known state, and the clock
       generator holds the comparator strobe off while rst is high and in
       the first phase 1 after it falls. The first decision is the latch's
       reset value, and the comparator is never strobed on the exact tie
       of the reset state, which had also stopped whole-macro runs with
       'timestep too small' (doc/failures.md).
     - ``mod_dc`` at 0 of full scale (transfer_typical), and ``wake`` at
       every corner, which runs through the reset.
   * - R11
     - Cr was called the smallest cap_cmim, which it is not.
     - Minor
     - Cr is one 12 fF unit, and the other capacitors are sized in
       whole units.
     - ``spice/modulator.spice``.
   * - S1
     - ``ota_ac`` judged gain only at +-0.17 V differential, half of the
       x1 swing at -6 dBFS.
     - Serious
     - ``ota_ac`` judges gain at 0 and at +-0.34 V differential output
       (+-0.17 V on each side).
     - ``ota_ac`` at every corner.
   * - S2
     - With pd low at power-up nothing cleared the sequencer, so ready could
       be high at once.
     - Serious
     - The sequencer has a power-on reset input that clears it exactly as pd
       does, and its bench starts from random flip-flop states.
     - ``seq_bench`` from random flip-flop states with pd low. The pulse
       itself comes from spice/por.spice, whose ``power_on`` bench holds it
       to the project's rows power_on_clear, power_on_release and
       power_on_leak at every corner.
   * - S3
     - Loop stability was checked only in phi2, while the second
       integrator's loop is much faster in phi1.
     - Serious
     - ``loop`` runs each integrator in phi1, in phi2 and in reset, each with
       its real load and fed from the bias cell, and every margin is judged.
       Reset joins the outputs and holds the summing nodes at vcmi, so it
       has no differential loop, and there the bench judges the
       common-mode loop alone and prints the differential return ratio's
       peak.
     - ``loop`` at every corner.
   * - C1
     - The output common mode was still settling when ready rose: 40 mV
       below vcm at typical and 70 mV above it at slow, so the first x1
       peaks after ready left the output window.
     - Serious
     - While rst is high a 450 fF pair with its own phase 1 gates joins
       each CMFB refresh capacitor, so the common mode has settled when
       ready rises. Reset holds the summing nodes at vcmi and joins the
       outputs, so the OTA's input common mode in reset is the one of
       conversion. The replica's current copies the sinks' (the recycled
       current less a share of the tail), so vbcm follows the sinks' need
       within 3.4 mV at every corner, where a copy of the bias branch left
       the conversion common mode 21 to 26 mV above vcm at fast and
       fast_low.
     - The project's row cm_after_ready from ``wake`` at every corner
       (doc/failures.md, "Common mode at ready").
   * - C2
     - Settling had no room left for extraction (23.0 ns at slow against
       25 ns).
     - Serious
     - 1.25 pF sense capacitors behind 375 Ohm in place of 1.5 pF behind
       300 Ohm. 1 pF settled faster but left the extracted core under 60
       degrees of differential margin at fast.
     - ``int1_settle`` at every corner, on the extracted core once it is
       drawn; ``loop`` for the margins that the change moved.
   * - C3
     - ``loop`` and ``tgate_ron`` copied the modulator's switch sizes by
       hand, and the copy had drifted.
     - Serious
     - Each integrator's network is a leaf cell (int1_network,
       int2_network) that the modulator, ``loop``, ``tgate_ron`` and
       ``sampler`` all instantiate.
     - ``loop`` at every corner; signoff lists both networks as cells.
   * - C4
     - The plan's switch budgets in ohms stood in for a figure that nothing
       measured.
     - Serious
     - ``sampler`` measures the distortion of the first integrator's
       per-cycle increments for a 250 kHz tone. The input gates went from
       16 um / 32 um to 48 um / 96 um, which took the figure at slow from
       -54.7 dB to -61.5 dB on the schematic.
     - The project's row sampler_distortion at every corner, still missed
       and pending (-64 dB wanted).
   * - C5
     - The model could not see a capacitor slip, because the loop's
       capacitors were not in the netlist that the model reads.
     - Serious
     - The network cells are listed, so their capacitors reach the model's
       netlist. The model bench reads every cap_cmim of both networks from
       signoff's netlist and measures each size at the corner.
     - The planted fault cs1_tenth_area (Cs1 drawn at a tenth of its area)
       fails the sndr row through the model's parameters in CI
       (CI run of d7d9ee0).
   * - C6
     - A drawn core leaves no inner wire to break the loops.
     - Serious
     - ota_core has sense pins (sensep, sensen) apart from its outputs,
       joined by the networks, and ``loop`` injects between them.
     - ``loop`` at every corner on the extracted core (61.0 degrees at
       worst, at fast, in the CI run of d7d9ee0).
   * - C7
     - Flicker noise read as white would be 12 dB low in band.
     - Serious
     - The model integrates only the white part over the closed-loop
       bandwidth and injects flicker as a seeded 1/f sequence scaled from
       the .noise density (K/f + W fitted below GBW/10).
     - The model's test of the flicker sequence's density in two decades;
       the sndr row at every corner (58.0 dB at worst, at fast, in the CI
       run of d7d9ee0, model).
   * - C8
     - A common-mode row read at the instant ready rises reads zero by
       construction.
     - Minor
     - The row takes the largest error of either integrator at the end of
       each phase over the first 8 cycles after ready.
     - cm_after_ready; the measurement's tests read before each phase end
       and only after ready.
   * - C9
     - An extracted core with one device a finger may double the macro's
       simulation time.
     - Serious
     - Ten whole-macro cycles at slow cost 153.5 s on Magic's netlist and
       51.8 s with its parallel fingers merged (48.9 s on the schematic),
       so the sign-off simulates the merged netlist, which signoff holds
       to the schematic and to Magic's capacitance.
     - The README's run-time section; ``signoff run signoff/ota_core.toml``.
   * - D1
     - The OTA core loses its gain inside the specification's range. At
       ff, 1.08 V, 85 C the extracted core's ota_ac held no point, and the
       three sign-off corners covered only two diagonals of the range.
     - Serious
     - The lock holds a fourth corner, fast_low, in both configurations,
       and every row that runs at every corner runs there. The core is not
       mended at the swing's ends. With the new replica (C1) ota_ac reads
       55.2 dB at the output common mode and 47.6 dB at ±0.34 V
       differential there, because each device of the output stack needs
       0.18 to 0.20 V at 85 C and the PMOS half cannot keep its cascode
       saturated at +0.17 V a side. Six attempts reached 54.0 dB at best
       on the schematic, and the settling row's 0.4 V step keeps the
       first integrator's states from being scaled below 0.8 of today's,
       where about 50 dB would remain (design failures, "OTA at
       fast_low"). A gain-boosted cascode in each output branch would lift
       the row, and it changes the plan, so it goes to its review first.
     - ota_gain at fast_low in both configurations, open in
       signoff/pending; `make size` prints the output range at the bias
       cell's current at each corner.
   * - D2
     - The OTA benches ran on a bench current of 10 uA, where the bias cell
       gives 6.3 uA at slow, 13.4 uA at fast_low and 14.4 uA at fast.
     - Serious
     - ota_ac, ota_offset, loop and the model's OTA runs take their current
       from the bias cell. The drawn core's own configuration leaves the
       bias cell unlisted and runs ota_ac at each of the four currents at
       every corner. `make gmid` and `make size` know the four corners and
       the measured current scale. On the bias cell, ota_ac needed a wider
       search of cmc's hold source at fast, where the CMFB's switches leak.
     - ota_ac, ota_offset and loop at every corner; tests/test_sizing.py.
   * - D3
     - The second OTA's figures were assumed from the first's.
     - Minor
     - The model bench runs the second OTA's core on the bias cell's second
       output in the second integrator's phase 2 load. Its GBW and slew
       rate came out at about 0.75 and 0.65 of the first's, not a half.
     - The model bench at four corners; tests/test_model_bench.py.
   * - D4
     - The model took one gain for every output, so it could not show the
       OTA's distortion, and a curve fitted straight to ota_ac's
       incremental gains would triple its third-order term.
     - Minor
     - Each OTA's static transfer is A0 (1 - a x^2), fitted through the
       incremental gain that it implies at ota_ac's three held points.
     - tests/test_model.py (the third harmonic of an integrator with a
       known static curve against its closed form).
   * - D5
     - A ``make layout`` that runs DRC would break the layout fault, whose
       build then fails and counts as no catch.
     - Minor
     - ``make gds`` draws only, for ``all`` and the fault's build.
       ``make layout`` draws, then runs DRC, LVS and extraction.
     - The fault ota_core_no_row_ties (fails = "drc").
   * - D6
     - The model reads the loop's capacitors by instance name, which a
       drawn network renames, and its summing-node load from cparasitic,
       which a drawn block loses.
     - Serious
     - Each role is the sum of the cap_cmim units between its two nets, and
       the summing-node load is the extracted wiring capacitance on suma and
       sumb. The plates' nets are labelled in the drawings, so a faulty
       drawing's netlist still names them. The model fault cs1_one_unit
       cuts Cs1 to one unit a side in the drawing and the schematic and is
       simulated on the extraction.
     - tests/test_model_bench.py (a unit array, and Magic's renamed netlist
       with dummies and an unjoined unit); the fault cs1_one_unit
       (fails = "spec:sndr"), caught at every corner in the clean-clone CI
       run of b87d9e1 (47.4 to 49.3 dB against 54 dB).
   * - D7
     - A comparator row that allowed a whole period would pass a comparator
       too slow for the DAC phases of the same cycle.
     - Serious
     - signoff/comparator.toml judges the drawn comparator's decision time
       for ±1 mV, strobe to the bit settled at q, against 20 ns, under two
       thirds of the 31.7 ns from the strobe to the rise of the delayed
       phase 2 at fast (the strobe_window bench at four corners).
     - The row decision_time in signoff/comparator.toml: 0.93 to 2.23 ns
       at the four corners in the clean-clone CI run of b87d9e1, extracted.
   * - D8
     - CI at four corners grows past the time aimed at.
     - Minor
     - The model's new block runs run beside its transistor run. The run
       time at four corners is in the README, and in signoff/pending as
       ci-time while it is over.
     - The README's run-time section.
   * - D9
     - A coefficient row cannot see one small missing capacitor unit.
     - Minor
     - The networks are drawn from 125 fF units, so one missing unit of
       Ci1's sixteen moves Cs1/Ci1 by 6.7%, against the 1% row.
     - The faults int1_network_open_unit (fails = "spec:coefficients",
       6.78 to 6.80% at the four corners) and int1_network_open_unit_lvs
       (fails = "lvs"), both caught in the clean-clone CI run of b87d9e1.
