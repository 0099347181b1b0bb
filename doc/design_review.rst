=====================================
wrasse-tdc design review
=====================================

1 Method
========

The plan was reviewed before design work against the requirements alone.
Each finding below was shown by a concrete case worked through the plan,
and the plan was fixed before the first circuit was written. A second
reading of the plan added the cases in section 3. No requirement was eased.

2 Findings on the plan
======================

The table below lists each finding with its severity, the fix that the
design carries and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Flip-flops 16 to 31, clocked by the leading edge, sample their data
       tap before the pulse reaches it and signal completion about 0.4 ns
       after injection for every input.
     - blocking
     - Each flip-flop is clocked by the trailing edge (the rising inner node
       of its clock stage), so the leading edge has always passed its data
       tap. The flip-flop precharges while the pulse covers its clock stage.
     - ``function`` bench, mode F inputs of 0 and 0.25 ns, whose codes must
       differ by about 0.25 ns over the LSB.
   * - R2
     - An injector gate in the loop adds a 33rd delay, so flip-flops whose
       taps straddle it time 17 stages and half the codes go missing.
     - blocking
     - The entry gate is stage 0 of the 32, an asymmetric pair with a NOR
       input, matched to the other stages.
     - ``ring`` bench prints all 32 tap-to-tap delays and their spread.
   * - R3
     - The pulse outlives ``done``, so a lap count can race the capture and
       the pulse re-enters after clear.
     - blocking
     - ``done`` captures both half-lap counts and the samples at once, the
       decode reads the counter farther from the detecting stage, ``clear``
       resets every stage at once, and the capture registers are
       double-buffered.
     - Not yet. A sweep that places detections at taps 0, 7, 15, 16 and 31
       and checks that no second capture follows is listed in
       ``signoff/pending`` (``case-detect-taps``).
   * - R4
     - A late or missing stop hangs the channel; a reset or range change
       during a conversion has no effect on the core.
     - blocking
     - ``busy`` and ``abort`` ports, a watchdog of 45 ns (mode F) and 245 ns
       (mode W), overrange flags instead of wrapping, calibration only after
       ``busy`` is low, and ``clear`` flushing the power-up state.
     - ``make review-cases``: no stop in either mode, a reset and a range
       change during a conversion and an unknown power-up ring state, each
       followed by a conversion that must give a good code. It runs outside
       CI because of its length, and its run is not recorded yet.
   * - R5
     - Rounding the calibration difference up changes nothing, so mode W
       steps back by 1 LSB at each coarse boundary.
     - blocking
     - K is the difference of the two calibration codes plus one.
     - Model row ``w_monotonic`` (pending until the model exists).
   * - R6
     - Conversion time left out the sixteen-stage detection latency.
     - blocking
     - The budget counts ((T_in + m)/LSB + 16) stage delays plus the
       flip-flop and OR tree.
     - Row ``f_conversion_time`` at every corner.
   * - R7
     - With a two-stage gap and m at 5 sigma the ff_cold stage delay window
       was under 1 ps.
     - serious
     - Trailing-edge clocking needs one stage of gap for evaluation only.
     - ``ring`` bench prints the gap of the widest pulse in stages.
   * - R8
     - A 9-bit synchronous counter on count bit 0 misses timing at the slow
       corner.
     - serious
     - Two TSPC dividers give bits 0 and 1; the sequencer counts bits 2 to 9.
     - Flow slack rows (pending until the flow exists).
   * - R9
     - Thirteen whole-channel runs and 80 model runs exceed the CI budget.
     - serious
     - Nine whole-channel runs. The first whole-channel deck (``function``
       at tt, 530 ns of circuit time) took 27.5 minutes of one core, above
       the 15 minutes planned, so the budget is still open (listed).
     - CI log duration and the ``cpu-budget`` pending row.
   * - R10
     - Sequencer clock power put the total above the plan's line.
     - minor
     - Budget of 1.5 mW, under the specification's 2 mW.
     - Row ``power`` (pending until the routed sequencer's report exists).

3 Cases from the second reading
===============================

The second reading of the plan raised five cases. The table below gives
the state of each in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - State
     - Covered by
   * - S1
     - TSPC count bits lose their cleared state during a long idle.
     - Fixed. Both dividers are held in reset as a static level whenever
       the coarse ring is stopped, with every internal node driven.
     - TSPC hold run of 300 ns at ss_hot with under 0.03 V drift, block
       benches in doc/notes/detect.rst. A millisecond idle was not run.
   * - S2
     - The clocked watchdog can abort a good conversion or the next slot.
     - Open and listed in ``signoff/pending``.
     - None yet.
   * - S3
     - No timing check covers the ``done`` capture against the lap edges
       and ``clear`` in the routed sequencer.
     - Not built yet (the flow is a later part). Listed.
     - None yet.
   * - S4
     - Rows that call for the extracted PS ring could pass on the
       schematic ring.
     - Not built yet (the layout is a later part). Listed.
     - None yet.
   * - S5
     - K is measured over a different fine span from the one at a coarse
       boundary.
     - Open and listed. The calibration stop now follows the first coarse
       edge by the pulse former's delay instead of a quarter period, which
       narrows but does not remove the shift.
     - None yet.
