Design review
=============

The plan was reviewed twice by readers who had only the specification and the
plan. The first review (R1 to R10) changed the plan before any circuit was
drawn. The second (S1 to S5) came after the plan was fixed. Each of its cases
whose part exists was run on the shortest simulation that shows it, and the
others stand on the pending list with the rule that they set.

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
       every corner.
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
     - Not built yet. The decision deck runs at code 0000 and the row is
       pending.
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
     - agree bench (transistor half now); the model half is pending.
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
     - Not built yet; the trim procedure is pending.
   * - S1
     - The tester trims once, but each corner re-trims at its own supply and
       temperature, which hides a code that fails hot or cold.
     - risks model_enob and decision_time
     - The tester trims at 1.08 V and 27 C with the corner's process, the
       code is frozen, and the rows are judged at the corner's own supply and
       temperature.
     - Not built yet; the rule stands in the pending entry of the trim
       procedure.
   * - S2
     - In reset the input pair can pull an output node to a NAND threshold at
       1.08 V, so a far-away next sample overwrites the SR latch before the
       encoder captures it.
     - risks every whole-converter row at the slow corners
     - The SR latch's inputs are gated with CLKC, so it holds through reset.
     - decision deck after a full-scale sample on the other side, at every
       corner, held to the project's own row sr_hold_in_reset (Q moved by
       3.2 mV at ss_hot and 3.3 mV at ss_cold).
   * - S3
     - Encoder slack means nothing without arrival times for T, which may
       change up to 700 ps after the strobe.
     - risks the flow's slack rows
     - The flow gets minimum and maximum input delays for T and fails on
       unconstrained inputs.
     - Not built yet; the rule stands in the pending entry of the flow.
   * - S4
     - No row judges offset or decision time on the extracted slice.
     - blocks the "after extraction" clause
     - A configuration of kind analog for the slice holds offset_sigma and
       decision_time on the extracted netlist.
     - Not built yet; the drawn slice is pending with that configuration.
   * - S5
     - Built as first described, the dcc strobes on the hold edge, because
       the NAND's rising edge follows its direct input's falling edge.
     - blocks ENOB
     - clock_gen inverts CLK before the dcc input.
     - duty bench prints hold_to_strobe_ps at every corner, held to the
       project's own row strobe_after_hold (1177 ps at tt, 1283 ps at
       ss_hot).
