Design review
=============

The plan was reviewed twice by readers who had only the specification and the
plan. The first review (R1 to R10) changed the plan before any circuit was
drawn. The second (S1 to S5) came after the plan was fixed. Each of its cases
was run on the shortest simulation that shows it once its part was built.

The first cut was then reviewed against its own runs (V1 to V13). The changes
that followed to the comparator, the clocking, the preamplifier and the ladder
were reviewed once more by a reader who had only the specification and a
description of the changes (W1 to W5). The pipelined encoder, the merged
extraction of the slice, the converter decks' time-step tolerance and the
model's calibration runs went to another such reader (X1 to X7). Three readers then
took the signed-off converter of commit ca005be, its model and measurement code, and
its drawn slice (Y1 to Y15), and one more reader the revised plan (Z1 to Z5).
Case P1 came from a run of the duty bench at the crossings of passives against
transistors.

Severity says what the fault would have cost: *blocks* means a row of the
specification could not be met, *risks* means a row could be lost at a corner
or in a long run, and *schedule* means CI time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.08 V a plain transmission gate near 0.6 V conducts
       almost nothing, so the hold node cannot follow the input.
     - blocks ENOB
     - The NMOS gate of each transmission gate is bootstrapped to VIN + VDD
       while tracking, with the PMOS in parallel.
     - track_hold bench (input-dependent part of the tracking time constant
       and SNDR of the held samples), run once at each corner with signoff
       sim outside CI, since it holds no row; sine run of the whole converter
       at tt in CI.
   * - R2
     - A plain inverter's delay spreads threefold over corners, so code 1111
       at ss_hot removes the reset phase.
     - blocks trim rows
     - The delay inverter is current-starved from IBIAS, so a unit step
       depends on the capacitor and the supply only.
     - duty bench at every corner: trim_span, trim_monotonic and
       reset_1111_ps.
   * - R3
     - The NAND's high time is T/2 + \|d\|, so a negative skew at code 0000
       makes the first step negative.
     - blocks trim_monotonic
     - The delayed path carries a fixed lag of half a unit and drives the
       lower NMOS of the NAND.
     - duty bench prints the signed skew at code 0000 and min_step_pts at
       every corner. With the delayed clock moved back to the upper NMOS the
       span fell by at most 0.6 points and no row failed (duty bench at tt,
       ss_hot and ff_cold, schematic, commit 6e46e9c), so no row guards the
       order of the stack, and the planted dcc fault swaps trim bits instead.
   * - R4
     - A strobe 150 to 300 ps after the hold edge sees a preamplifier still
       carrying part of the previous sample.
     - risks ENOB and model agreement
     - The T/H holds for 1.4 ns and the strobe comes from the opposite CLK
       edge, about 1.1 ns after the hold edge.
     - duty bench prints hold_to_strobe_ps at every corner, held to a row of
       the project's own; sine run at tt.
   * - R5
     - Comparator 1 runs its lower pair at 0.61 V, which leaves the tail
       under 0.2 V at ss_cold.
     - risks offset and gain at codes 0 and 31
     - Load drop at most 0.3 V and tails sized for the lower pair at ss_cold.
     - offset deck at positions 1, 16 and 31 outside CI, on an earlier
       sizing: 1.68, 1.68 and 1.69 mV at tt and 1.56 to 1.57 mV at ss_cold.
       Decision deck at ss_hot: 431, 428 and 425 ps. The spread is within
       noise, so CI runs position 31 for offset and position 1 for decision.
   * - R6
     - "At the trimmed code" needs the model's trim search, and benches share
       no results.
     - blocks decision_time
     - decision becomes a command bench that builds the model at ss_hot and
       searches the code itself.
     - decision bench at ss_hot: the tester's search froze code 0000 and
       the slice decided in 472 ps (CI run of commit 94d66be).
   * - R7
     - The offset budget left out the kit's dl, dw and factuo terms and had
       no comparator line.
     - blocks offset_sigma
     - Matched devices use L of at least 0.5 um in the preamplifier and
       0.3 um in the latch, and the total is designed to 2.2 mV.
     - offset bench, 30 mismatch samples at four corners at 1.08 V.
   * - R8
     - Without an SNDR budget, 1.5 dB of agreement is small against what a
       model leaves out.
     - risks model_enob and model_agreement
     - An SNDR budget with the T/H at -40 dBc, and a noiseless model for the
       agreement run.
     - agree bench, both halves: 30.19 dB on the transistors against
       30.29 dB on the model at tt (CI run of commit 94d66be).
   * - R9
     - The runs the rows ask for do not fit 30 minutes of CI.
     - schedule
     - The cost of one whole-converter time point is measured and the
       benches are sized from it.
     - design notes (measured cost); README (CI wall time).
   * - R10
     - "The lower code on a tie" depends on rounding.
     - risks the procedure's tests
     - Two SNDR values within 0.01 dB tie, and the model uses the same noise
       at every code.
     - tests/test_trim.py, with a tie, the best code first and last, and a
       missing or garbled table; the model bench gives every code of the
       search one noise seed.
   * - S1
     - The tester trims once, but each corner re-trims at its own supply and
       temperature, which hides a code that fails hot or cold.
     - risks model_enob and decision_time
     - The tester trims at 1.08 V and 27 C with the corner's process, the
       code is frozen, and the rows are judged at the corner's own supply and
       temperature.
     - model and decision benches: the duty and timing decks of the search
       run at 1.08 V and 27 C, and the corner's own runs take the frozen
       code (CI run of commit 94d66be).
   * - S2
     - In reset the input pair can pull an output node to a NAND threshold at
       1.08 V, so a far-away next sample overwrites the SR latch before the
       encoder captures it.
     - risks every whole-converter row at the slow corners
     - The SR latch's inputs are gated with CLKC, so it holds through reset.
     - memory bench after a full-scale sample on the other side, at every
       corner, held to the project's own row sr_hold_in_reset (first shown
       on the decision deck, 3.2 mV at ss_hot and 3.3 mV at ss_cold).
   * - S3
     - Encoder slack means nothing without arrival times for T, which may
       change up to 700 ps after the strobe.
     - risks the flow's slack rows
     - The flow gets minimum and maximum input delays for T and fails on
       unconstrained inputs.
     - flow bench: T arrives between 0.10 and 0.70 ns, and an unconstrained
       port fails the bench; setup slack +0.109 ns and hold slack
       +0.116 ns (CI run of commit 94d66be).
   * - S4
     - No row judges offset or decision time on the extracted slice.
     - blocks the "after extraction" clause
     - A configuration of kind analog for the slice holds offset_sigma and
       decision_time on the extracted netlist.
     - slice configuration: DRC, LVS and 527.5 ps at ss_hot on Magic's
       extracted netlist. The offset bench of the converter's configuration
       simulates the extracted slice with its fingers merged (CI run of
       commit 94d66be).
   * - S5
     - Built as first described, the dcc strobes on the hold edge, because
       the NAND's rising edge follows its direct input's falling edge.
     - blocks ENOB
     - clock_gen inverts CLK before the dcc input.
     - duty bench prints hold_to_strobe_ps at every corner, held to the
       project's own row strobe_after_hold (1177 ps at tt, 1283 ps at
       ss_hot).
   * - V1
     - sr_hold_in_reset read 3.2 mV against 120 mV at ss_hot, inside
       signoff's guard for a figure printed in the wrong unit.
     - risks CI
     - The row moved to a memory bench of its own, which lists the figure in
       its as_printed.
     - memory bench at every corner (1.6 to 2.2 mV, extracted slice, CI run
       of commit 9c3fb18).
   * - V2
     - The comparator needed about 0.6 ns of reset at ss_hot, because its
       reset pulse started about 150 ps after CLKC fell, and code 1111
       leaves 605 to 645 ps.
     - risks every row at code 1111
     - The reset pulse now discharges into CLKC itself, so it starts with the
       clock edge. A project row holds a 12.5 mV input after an opposite
       full-scale sample, with clock_gen at code 1111, at every corner.
     - memory bench, row longest_code_decision: no wrong decision at any
       corner on the extracted slice, resolved in 537 ps at ss_hot and
       291 ps at tt (CI run of commit 9c3fb18).
   * - V3
     - The track phase was 374 ps at ss_hot against 600 ps, and the T/H was
       never run with the real TRK there.
     - risks ENOB at the slow corners
     - Tracking starts from the dcc output beside the CLKC tree, with a
       stronger TRK driver. The track_hold bench takes TRK and TRKB from
       clock_gen in its clocked run.
     - duty bench track_ps (665 ps at ss_hot); front_end bench at every
       corner; track_hold bench at every corner with signoff sim.
   * - V4
     - Only the typical corner had a transistor sine.
     - risks the model's corner figures
     - make sine-corners runs the sine at ss_hot, ss_cold and ff_cold and an
       11.7 MHz tone at tt, and the results are kept in the design notes.
     - make sine-corners (design notes, Corner sines).
   * - V5
     - CI took 43 minutes and was heading to 47.
     - schedule
     - Time points were measured on the 20 ns window, the ramp's over-range
       is 1.5 LSB, the converter decks run at a relative tolerance of 2e-3,
       and the two configurations start side by side.
     - design notes, Run time. The aim of 20 minutes is not met: the
       clean-clone run took 2,963 s, because the extracted slice's
       finger-by-finger devices cost more than the levers saved. With the
       fingers merged and the whole-converter runs at a trtol above 1 it
       took 1,649 s (commit 94d66be), and 2,136 s for the same work on a
       slower run (commit c55cac5).
   * - V6
     - The slice benches clocked the comparator with 30 ps edges.
     - risks offset_sigma and the decision rows
     - A kit inverter drives CLKC in the offset, decision and slice benches,
       sized to the bank's edges.
     - edges within 5 % of the duty deck's at every corner (design notes).
   * - V7
     - The model, dnl and decision benches could not do their block runs in
       their budgets.
     - schedule
     - Offsets are found once per run in one deck of 31 slices, five steps
       over 24 mV, and serve the tester's model too. The T/H comes from a few
       held steps, and the decision command runs at ss_hot only. The runs
       still take 1.4 to 4 times their budgets.
     - model, dnl and decision benches (CI run of commit 4c1bbd6, design
       notes, Run time).
   * - V8
     - dnl_yield as drafted measured one die 200 times.
     - blocks dnl_yield
     - Each instance draws its offsets with its own seed from the sigma and
       quadratic trend of the run's 31 offsets, and the bench prints that
       sigma and the worst DNL beside the yield.
     - dnl bench, 96.5 to 100 % over eight runs (CI run of commit 4c1bbd6).
   * - V9
     - The crossings left out the skewed processes.
     - risks trim_nominal and the SR latch
     - sf and fs at 1.08 V, hot and cold, join the crossings.
     - make crossings (design notes, Crossings).
   * - V10
     - A fault aimed at a model row would take longer than the rest of CI.
     - schedule
     - The dcc fault is caught by the duty bench and the layout fault by the
       slice's LVS. The TRK driver fault moves the model's held share and is
       caught by the front_end bench, and the encoder fault by the logic
       bench.
     - All four faults in CI (commit 4c1bbd6), 224 s for the converter's
       three.
   * - V11
     - The encoder's d_cosim output came 1 ns late, so every code was read
       one sample late.
     - risks the ramp rows and the model agreement
     - The d_cosim model has a 150 ps delay, near the kit's flip-flop clock
       to output, and the ramp prints its middle transition.
     - ramp bench, middle_transition_mv at every corner.
   * - V12
     - The end thresholds sat about 0.7 LSB inside the full scale.
     - risks ramp_code_error at the crossings
     - A 3.1 kohm ladder makes the 10 ohm feeds small, and the ramp prints
       its end transitions.
     - ramp bench, first_transition_mv and last_transition_mv at every
       corner.
   * - V13
     - Near Nyquist the converter kept only 56 to 85 % of its input, and ENOB
       missed 4.3 bits at the slow corners.
     - blocks model_enob
     - The stage that kept the previous sample was found with short runs:
       the late track start and the preamplifiers' drain overlap, which fed
       their settling back onto the floating hold node. Tracking now starts
       from the dcc output, and Miller dummies cancel the overlap.
     - front_end bench, row held_share at every corner; make sine-corners.
   * - W1
     - TRK and TRKB now rise about 30 ps before CLKC reaches the array, so
       the PMOS half of the T/H may start to move the hold node before the
       comparators are cut off from their preamplifiers.
     - risks decisions near a threshold
     - None needed. The hold node moves by under 2 mV until 60 ps after CLKC
       crosses VDD/2 at ss_hot, the preamplifier output lags it by about
       0.3 ns, and the pair's tail is cut off one local inverter after CLKC.
     - front-end scratch deck at ss_hot (hold-node trace); ramp and sine
       at every corner.
   * - W2
     - A 3.1 % share at ss_hot errs by one LSB on a sample next to a
       threshold after a full-scale opposite one, and the dummies may
       over-neutralise.
     - risks ENOB at ss_hot
     - The share is a linear gain loss of about 0.5 dB near Nyquist. The
       dummies were sized on the extracted slice over four corners, and the
       model is to carry the share per corner.
     - front_end bench (2.5 % at ss_hot, 1.5 % at tt, extracted slice, CI
       run of commit 9c3fb18);
       make sine-corners.
   * - W3
     - The reset margin at code 1111 was shown with an ideal clock, while
       each comparator's reset pulse now loads CLKC's falling edge.
     - risks decision_time and the trim search
     - The memory bench clocks the slice with clock_gen at code 1111 and its
       real CLKC loads.
     - memory bench at every corner; duty bench (reset at code 1111 of 627
       to 708 ps).
   * - W4
     - The feed error is a pure gain error, and the larger ladder settles a
       kick four times slower.
     - risks the thresholds
     - Kept. The end thresholds must lie within a quarter LSB at every
       corner, and the kick is watched on the ramp and the sines.
     - ramp bench end transitions; make sine-corners.
   * - W5
     - The crossings named in the plan pair slow devices with fast passives
       and the other way round, which are the benign pairings for the trim.
     - risks trim_span and the reset at code 1111
     - None needed. The four corners already pair ss with wcs and ff with
       bcs passives.
     - duty bench at the four corners (13.1 points at ff_cold).
   * - X1
     - The merged netlist of the slice is guarded only by signoff's match and
       its check that half of Magic's capacitance stays, so a merge that lost
       junction capacitance would make every decision look faster.
     - risks decision_time
     - The merge script sums areas and perimeters net by net and has tests on
       a two-finger device with a shared drain. Against Magic's own netlist
       the merged slice decides 8 % faster (482 against 528 ps at ss_hot),
       because PSP gives a multi-finger device about 7 % less gate and 22 %
       less drain capacitance than the same fingers apart (one 4 x 10 um
       device at tt). Kept for its CPU time and written down. The slice's own
       row stays on Magic's netlist.
     - tests/test_merge_fingers.py; resolve bench at tt and ss_hot against
       the slice configuration's decision bench.
   * - X2
     - The held share at ss_hot sits close to its 3 % row, so a small change
       of the T/H's drive or load could fail it.
     - risks held_share
     - None yet. The front_end bench reads 2.13 % at ss_hot on the merged
       slice and the model's front-end fit 3.1 % with an m = 31 load. The
       planted TRK fault reads 10 %.
     - front_end bench at every corner.
   * - X3
     - The front-end fit on two input levels cannot see a level-dependent
       pedestal or gain, and the model leaves out the input-dependent
       tracking delay, so it has no T/H distortion.
     - risks model_enob
     - None needed. The T/H's held samples of a 238 MHz tone give 53.9 to
       60.1 dB SNDR at the four corners, so its distortion is more than
       20 dB under the quantisation, and the model matches the transistor
       sine at tt within 0.13 dB.
     - track_hold bench (design notes, Track-and-hold); agree bench.
   * - X4
     - The 31-slice offset deck and the other calibration runs exceed the
       budgets of the model, dnl and decision benches, and CI passes 30
       minutes.
     - schedule
     - The offset deck runs at a relative tolerance of 1e-3, which found the
       same 31 trip points as 1e-4, with five bisection steps, and starts its
       search from one written operating point. CI took 1,649 s on commit
       94d66be and 2,136 s for the same work on commit c55cac5, and the
       model commands at ss_cold and ff_cold still take a third more than
       their budget.
     - design notes, Run time.
   * - X5
     - A search window centred on the ideal threshold would clip the end
       comparators, whose taps sit inside the ideal thresholds.
     - risks dnl_yield
     - Already so. Each window is centred on the slice's own tap difference
       from the deck's operating point, and a slice that ends in the last
       interval of its window fails the run.
     - tests/test_calibrate.py (the window check).
   * - X6
     - The strobe may move with the trim code, which would shift the
       encoder's input timing on a trimmed die.
     - risks the flow rows and the trim rows
     - Measured: the strobe moves by 14 ps from code 0000 to 1111 (ss, 1.08 V,
       27 C, timing decks of the decision bench). CLKD is taken from the first
       CLKC stage, so it moves with the strobe and T keeps its delay against
       it.
     - decision bench's timing decks.
   * - X7
     - A tone at 240.8 MHz is not coherent in 4096 samples.
     - schedule
     - Already so. The model's tone is bin 1973 of 4096, 240.85 MHz, and the
       agree bench's is bin 61 of 128.
     - model bench; agree bench.
   * - Y1
     - The model gives every trim code the memory of a typed law, so every
       code ties and the search freezes code 0000, while the tester's own
       timing runs show the memory falling with the code.
     - blocks the trim procedure
     - Open. The model's terms per code are not built yet and stand in
       signoff/pending (model_per_code_terms). The offset bench now gives the
       offset at codes 0000 and 1111 that they need.
     - none yet.
   * - Y2
     - The reset pulse eats the input stage's gain window as the code rises,
       and the offset sigma grows from 2.63 to 3.75 mV at ss_hot.
     - blocks offset_sigma on a trimmed die
     - The pulse's last two stages are wider, so it lasts 426 instead of
       596 ps at ss_hot, and the latch switches keep their slow edges. With
       the dcc of P1 the window at code 1111 at ss_hot is about 290 ps,
       where it was none. The offset bench
       bisects every sample at codes 0000 and 1111 and prints the shift, and
       the project row offset_sigma_code_1111 holds the code-1111 sigma at
       all five corners. At ss_hot it reads 3.38 mV (2.56 mV at code 0000)
       and stays in pending with the attempts listed in the design notes.
     - offset bench, rows offset_sigma and offset_sigma_code_1111 (clean-clone CI run of c170124).
   * - Y3
     - The offset misses its limit with ff devices at 1.08 V and 125 C.
     - blocks offset_sigma
     - The locked limits carry ff_hot for every row. With the shorter pulse
       the offset there reads 2.74 mV at ff_hot and 2.81 mV at the crossing
       with typical passives, on the extracted slice.
     - every row at ff_hot (clean-clone CI run of d4ddfb1).
   * - Y4
     - The held-share row is measured at three quarters of full scale, and its
       figure also carries the T/H's gain and pedestal.
     - blocks held_share at ss_hot
     - Open, in signoff/pending (held_share_full_scale).
     - none yet.
   * - Y5
     - The ladder taps are still moving at the strobe, and two thresholds are
       off by a fifth of an LSB at ss_hot.
     - risks ENOB near Nyquist
     - Fifteen cap_cmim capacitors across the tap pairs T(32 - k) and T(k).
       The largest threshold error at the strobe is 1.32 mV at ss_hot, against 3.8 mV
       before, and the ladder's comment says how it settles.
     - front_end bench, row threshold_error_at_strobe (clean-clone CI run of d4ddfb1).
   * - Y6
     - The slice benches feed the slice from ideal sources instead of the
       track-and-hold and the bank.
     - risks offset_sigma and the memory rows
     - The offset bench holds its input on the track-and-hold with clock_gen's
       TRK, takes its thresholds from the ladder and carries the other 30
       slices on the hold nodes (2.89 against 2.67 mV at ss_hot on the same
       slice). The memory deck keeps its ideal source, because through the
       T/H the held share of a full-scale opposite sample, about 16 mV at
       position 1, exceeds its 12.5 mV test input. The decision bench's timing
       deck keeps its source too. Both stand in signoff/pending
       (real_chain_slice_benches), and the track_hold bench still has fixed
       drains.
     - offset bench (clean-clone CI run of d4ddfb1).
   * - Y7
     - Seven mutations of the calibration code pass the tests.
     - risks every model row
     - Open, in signoff/pending (calibration_log_tests).
     - none yet.
   * - Y8
     - The deck reader accepts nan, inf and a name printed twice, and the
       decision time's worst-of picks the finite one.
     - risks decision_time
     - Open, in signoff/pending (deck_reader_checks).
     - none yet.
   * - Y9
     - No model figure catches the T/H driver fault.
     - the specification asks for one circuit fault that moves the model
     - Open, in signoff/pending (fault_model_figure).
     - none yet.
   * - Y10
     - The bootstrapped switch takes its gate 2 V above the bulk, and XP and
       PP undershoot as tracking starts.
     - reliability, no row
     - Open, in signoff/pending (track_hold_operating_area).
     - none yet.
   * - Y11
     - The comparator pair and its loads are not matched in the drawing.
     - risks offset in silicon
     - The comparator pair is ABBA on single fingers with a dummy finger at
       each end, both latch rows carry end dummies, and the two loads lie
       side by side at the left edge, each as two 43 um halves folded ABBA
       with its output head at the pair's height.
     - slice configuration (DRC, LVS, decision); scripts/pair_balance.py.
   * - Y12
     - PW and LT couple more onto one latch node than the other, and the
       quad's output columns differ in length.
     - risks offset_sigma at ss_hot
     - The latch tracks cross on the axis, TS rises up the axis and the
       quad's output columns are equal. PW now couples 0.148 and 0.153 fF
       onto XP and XM, LT 0.337 and 0.336 fF, and PP and PN carry 17.50 and
       17.54 fF. TS still couples 0.046 fF more onto XM than onto XP.
     - scripts/pair_balance.py; offset bench with no mismatch.
   * - Y13
     - The extraction gives the Miller dummies several times their drawn
       junctions, and their width was tuned on that.
     - risks held_share
     - merge_fingers gives a device whose drain and source are one net the
       diffusion its fingers draw, with a test on such a device. On that
       netlist the held share reads 0.10 to 2.30 % over the five corners, so the dummies keep 30 um.
     - tests/test_merge_fingers.py; front_end bench (clean-clone CI run of d4ddfb1).
   * - Y14
     - The slice has no fill and no fill exclusion.
     - risks matching after chip fill
     - NoMetFiller covers the quad, the pair, the latch and the loads. The
       kit's Activ and GatPoly exclusion (datatype 23) makes Magic drop the
       wiring under it, so it is not drawn and stands in signoff/pending
       (slice_fill_exclusion).
     - slice layout.
   * - Y15
     - The model bench and the decision bench run two different searches.
     - risks decision_time and model_enob
     - Open, in signoff/pending (one_tester_procedure).
     - none yet.
   * - Z1
     - CI would need about 280 CPU-minutes with the fifth corner and the new
       offset runs.
     - schedule
     - The code-1111 offsets come from the code-0000 samples, four steps
       around each first trip point. The offset search reads the latch 0.45 ns
       after the strobe with a 50 ps step limit, 20 s a sample against 54 s.
       CI took 2,713 s of wall time and about 310 CPU-minutes, over both aims.
     - design notes, Run time.
   * - Z2
     - ff_hot was measured with typical passives, and the locked corner has
       bcs ones.
     - risks trim_span
     - The duty and offset benches ran at the locked ff_hot first (11.71
       points, 3.01 mV). The delayed path's restoring stage now trips against
       a copy of the bias, which narrows the span's spread to 12.10 to 15.25 points,
       and the reset at code 1111 grew by 86 to 125 ps at the slow corners.
     - duty bench at every corner (clean-clone CI run of d4ddfb1).
   * - Z3
     - A deck cannot judge the offset at a code that a command chooses.
     - blocks judging at the frozen code
     - Each offset sample is bisected at codes 0000 and 1111 at all five
       corners, and the bench prints the shift. Its rms is in the design notes.
     - offset bench (clean-clone CI run of d4ddfb1).
   * - Z4
     - The 31-slice calibration deck cannot take its input through one T/H.
     - risks the model's runs
     - Open. Its sources still sit at the input common mode, in
       signoff/pending (calibration_held_common_mode).
     - none yet.
   * - Z5
     - A bound on each tap is the wrong figure for the thresholds.
     - risks the ladder row
     - The project row bounds the differential threshold t(k) - t(32 - k) at
       the strobe against its DC value, 2.5 mV at every corner.
     - front_end bench, row threshold_error_at_strobe (clean-clone CI run of d4ddfb1).
   * - P1
     - With ss devices and bcs passives at 1.08 V the span is 10.98 points.
     - blocks trim_span
     - A PMOS share in the trip, a full reset of dly and a leading direct
       clock give 13.10 points.
     - signoff/trim_crossings.toml (CI run of c170124).
