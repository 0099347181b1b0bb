=====================================
wrasse-tdc design review
=====================================

1 Method
========

The plan was reviewed before design work against the requirements alone.
Each finding below was shown by a concrete case worked through the plan,
and the plan was fixed before the first circuit was written. A second
reading of the plan added the cases in section 3. The first cut was then
reviewed by reading its netlists and by short block runs (section 4), and
the plan revised after that review was read once more (section 5). The
drawn channel was reviewed by reading and by runs (section 6). No
requirement was eased.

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
     - Each flip-flop is clocked by the trailing edge (the falling tap of
       its clock stage, through the tap's node inverter), so the leading
       edge has always passed its data tap. The flip-flop precharges while
       the pulse covers its clock stage.
     - ``function`` bench, mode F inputs of 0 and 0.25 ns, whose codes must
       differ by about 0.25 ns over the LSB.
   * - R2
     - An injector gate in the loop adds a 33rd delay, so flip-flops whose
       taps straddle it time 17 stages and half the codes go missing.
     - blocking
     - The entry gate is stage 0 of the 32, an asymmetric pair with a NOR
       input, matched to the other stages.
     - ``ring`` bench prints all 32 tap-to-tap delays and their spread.
       The ring bench of this revision gives 1.1 ps (tt) to 3.2 ps (ff_cold).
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
     - ``busy``, ``start_flag``, ``handed`` and ``abort`` ports, a watchdog
       of 45 ns (mode F) and, in mode W, a check at 205 ns for a handed-over
       stop with a 300 ns backstop, overrange flags instead of wrapping, a
       range change and calibration only after ``busy`` is low, and
       ``clear`` flushing the power-up state.
     - Sequencer smoke test (``make test``). ``make review-cases``: no stop
       in either mode, a reset and a range change during a conversion, a
       conversion started about 2 ns after the re-arm of the last, and an
       unknown power-up ring state, each followed by a conversion that must
       give a good code. It runs outside CI because of its length. At tt on
       ef51a4f it met all nine cases.
   * - R5
     - Rounding the calibration difference up changes nothing, so mode W
       steps back by 1 LSB at each coarse boundary.
     - blocking
     - K is the difference of the two calibration codes plus one, and
       the calibration stop comes from its own coarse node (hand-over
       note).
     - Model row ``w_monotonic`` (pending until the model exists).
       ``make stop-sweep`` at tt and ss_hot: codes rise at every step.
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
     - Project row ``ring_gap`` (at least 1.5 stages) on the ``ring``
       bench at every corner.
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

The second reading of the plan raised five cases, numbered C1 to C5 here.
The table below gives the state of each in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - State
     - Covered by
   * - C1
     - TSPC count bits lose their cleared state during a long idle.
     - Fixed. Both dividers are held in reset as a static level whenever
       the coarse ring is stopped, with every internal node driven.
     - TSPC hold run of 300 ns at ss_hot with under 0.03 V drift, block
       benches in doc/notes/detect.rst. A millisecond idle was not run.
   * - C2
     - The clocked watchdog can abort a good conversion or the next slot.
     - Fixed in the sequencer and the core (finding S10). The abort is
       gated by the start flag and capture bank of its own conversion.
     - Sequencer smoke test in CI, and ``make review-cases`` at tt (all nine
       cases met on ef51a4f).
   * - C3
     - No timing check covers the ``done`` capture against the lap edges
       and ``clear`` in the routed sequencer.
     - Not built yet (the flow is a later part). Listed as
       ``case-done-capture``.
     - None yet.
   * - C4
     - Rows that call for the extracted PS ring could pass on the
       schematic ring.
     - Fixed. The ring was re-sized for its drawn wiring and its matching
       and redrawn, and the channel's configuration simulates its
       extraction in ``ring``, ``code_w``, ``function`` and ``full_ring``.
       The injector's replica keeps the schematic stages, whose wire
       estimates are the extracted loads (5.8 fF a tap, 3.9 fF an inner
       node).
     - ``signoff run`` of both configurations in CI. The ring
       configuration adds DRC, LVS and the planted contact fault.
   * - C5
     - K is measured over a different fine span from the one at a coarse
       boundary.
     - Partly (finding T4). DFF1 is held through ``cal_set`` in both
       calibration conversions, so both residues are those of a real
       coarse boundary, 18 to 38 ps from it (hand-over note). With the
       re-sized ring the boundary step at tt differs from K by 1.5 LSB,
       over the 1 LSB allowed (``case-calibration-span``).
     - ``make stop-sweep`` outside CI: 0.5 LSB at most at tt and ss_hot on
       the second-cut ring, 1.5 LSB at tt on 8123f61.

4 Review of the first cut
=========================

The first cut was reviewed by reading its netlists, benches and notes and
by short single-block runs. The table below lists the ten findings, their
fixes and their state in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - S1
     - The flip-flops loaded the ring nodes directly, and their input
       capacitance depends on their state, so the shrink per stage ran from
       15.7 ps in the first lap to 4.4 ps near the threshold at tt and small
       inputs coded 4 to 5 LSB off a fitted line.
     - blocking
     - Fixed. Every ring node drives the next gate, its clear device and
       one minimum inverter. Flip-flops, lap outputs and dummies hang behind
       the inverters, and the replica stages carry the same inverters and
       loads.
     - ``ring`` bench: shrink of laps 1, 2 and 3 (row ``ring_laps``, within
       5%) and the worst of eight conversions from 0 to 1.5 ns against their
       line (row ``ring_line``, at most 2 LSB), at every corner.
   * - S2
     - The ring bench's ``lsb_ps`` (second lap) was not the LSB that the
       codes use.
     - blocking
     - Fixed. ``lsb_ps`` is the slope of input against stages to detection,
       fitted over the conversions that clear the first lap, with the
       injector, completion detector and clear timer in place.
     - Row ``fine_lsb`` on the new figure.
   * - S3
     - No sizing of the first-cut stage fits 5 to 14 ps at all four
       corners (bare stage 6.25 to 18.3 ps).
     - blocking
     - Fixed. The shrink is made by two low-Vt pfet stacks of equal
       topology, and low-Vt nfets keep the nfet lead-trail difference
       within 2 ps at every corner. The bare stage of the re-sized ring
       spreads 1.94:1 over the corners and 1.87:1 over ten crossings of
       supply, temperature and skewed process, so no trim is needed
       (doc/notes/ring.rst).
     - Row ``fine_lsb`` at every corner on the extraction.
       ``make stage-crossings`` outside CI.
   * - S4
     - The offset margin was about 5 ps, so a zero input clipped to code 0.
     - serious
     - Fixed. The replica carries the ring's node inverters and loads and
       the extracted wire loads, and two lead inverters in the injector
       set the margin near half a stage, so a zero input codes 7 to 12 on
       the extracted ring. The ring stages are six times as wide as in
       the second cut, so over seeds 1 to 20 the per-stage shrink sigma
       stays under its 20 % budget and a zero input codes at least 6
       (mismatch note).
     - Project row ``ring_zero_code`` (at least 3) at every corner.
       ``make mismatch`` outside CI.
   * - S5
     - The hand-over stops the coarse ring about 0.1 ns from an edge of the
       count node, so a late DFF1 adds a coarse period.
     - serious
     - Fixed. DFF1 is clocked by coarse node 6, DFF2 by node 14 a quarter
       period later, and the count by node 4, so the enable falls 0.21 to
       0.29 periods from either edge of the count node at tt, ss_hot and
       ff_cold, and the count node rises exactly once more whatever the
       flip-flops' delays. DFF1 carries a 0.42 um nfet that bridges its
       sense nodes while the clock is high (hand-over note, sections 1
       and 5).
     - ``make stop-sweep``: fourteen mode W stops over one coarse period
       after calibration rise by 8 to 10 LSB at every step at tt and ss_hot
       (worst step 1.6 LSB from the mean). ``make aperture``: 0.55 % of
       stop phases leave DFF1 within half the supply at DFF2's clock at tt
       (0.80 % without the bridge); not measured at ss_hot
       (``saff-aperture``). Neither runs in CI.
   * - S6
     - A half-period guard leaves no slot margin at ss.
     - serious
     - Partly fixed. DFF2 samples a quarter period after DFF1, which cuts
       the residue by 0.23 ns (tt) to 0.33 ns (ss_hot). The pair's own
       delays add 0.21 to 0.47 ns to the quarter period, so the residue
       still reaches 1.42 ns at tt and 1.99 ns at ss_hot against the plan's
       1.25 and 1.71 ns (``case-guard``).
     - ``make handover`` (guard and residues at tt, ss_hot and ff_cold).
       Model row ``slot_end`` (pending until the model exists).
   * - S7
     - Results were labelled with the sequencer's present mode, so a late
       mode F result was taken as mode W.
     - serious
     - Fixed. A range change drains the conversion in flight, including one
       that the core took in the cycle before ``arm`` fell, each result
       carries the mode latched at its own start, and the bench scripts match
       results to starts in order and fail on a result left over or of the
       wrong mode. The cases bench found the drain missing at first
       (sequencer note, entry 6).
     - ``function`` at every corner, whose range change now falls 20 ns
       into the 1.5 ns mode F conversion. Sequencer smoke test.
   * - S8
     - The planted fault could not be caught while its row failed at the
       slow corners.
     - serious
     - Fixed on the schematic ring. ``fine_lsb`` holds at the four
       corners, and the fault swaps the stage's two pull-up stacks. The
       ring bench now ends its run at a full ring and takes the lap-1
       shrink from two passes of tap 0; in a patched copy it read -18.74
       (tt), -27.64 (ss_hot), -23.12 (ss_cold) and -13.36 ps (ff_cold)
       (``signoff sim``, ring note section 3).
     - The faults check of ``signoff run`` in CI.
   * - S9
     - Whole-channel decks took 25 to 35 CPU-minutes each and CI 44
       minutes.
     - serious
     - Partly fixed. Every whole-channel deck caps its step at 1 ns instead
       of the 50 ps print step, and the idle stretches are shorter. The
       ``function`` deck at tt took 842 s of one core (channel note, entry
       11). The conversions themselves are still 1.5 to 3 CPU-minutes each
       (``cpu-budget``).
     - Each bench's run time in the CI log.
   * - S10
     - The mode F watchdog fires after a finished conversion and reports a
       result for a conversion that never started.
     - serious
     - Fixed. The watchdog times each start of the core's start flag and
       stops on that conversion's capture, and its abort is gated without a
       clock by the flag and capture count of that conversion (sequencer
       note, entries 4 and 10).
     - Sequencer smoke test: a done 4 ns before the watchdog followed 2 ns
       after clear by the next start. The bench scripts fail on a result
       that matches no start. ``make review-cases`` at tt: a 1.49 ns mode F
       conversion and the next start 40 ns after it both give their codes,
       and no abort follows.

5 Review of the revised plan
============================

The revised plan was read once more by arithmetic alone. The table below
gives its five findings and their state in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - T1
     - The mode F time left out the input and offset before the trailing
       edge enters the ring.
     - blocking
     - Budget corrected in the plan. The ring's LSB now sits near the plan's
       12.7 ps at ss, which sets the conversion time there.
     - Row ``f_conversion_time`` at every corner.
   * - T2
     - A 200 ns conversion could overrun its slot at ss, and a clock-timed
       watchdog has no valid setting.
     - blocking
     - Partly fixed. The mode W watchdog checks for a handed-over stop at
       about 205 ns and aborts only a conversion that has none, with a
       300 ns backstop. The quarter-period guard is still open
       (``case-guard``).
     - Model row ``slot_end`` (not built), and a no-stop slot followed by a
       good one in the sequencer smoke test and the cases bench.
   * - T3
     - A replica on the trailing-edge path would make m negative.
     - serious
     - Already so: the replica passes a rising tap edge, on the leading-edge
       path.
     - Project row ``ring_zero_code``.
   * - T4
     - Calibration spans a stretch of the fine ring about one lap away from
       a coarse boundary's.
     - serious
     - Fixed. DFF1 never samples in calibration. It is set through
       ``cal_set`` from the start in one conversion, and in the other held
       reset until coarse node 11's second edge, between DFF2's first and
       second edges, and set from then on. The calibration stop comes from
       node 7, so the two residues lie within 38 ps of the guard and of the
       guard plus one period (hand-over note, section 2).
     - ``make stop-sweep``: the step across the coarse boundary is within
       0.5 LSB of the other steps at tt and ss_hot.
   * - T5
     - Idle cuts alone cannot bring a whole-channel deck to 15 CPU-minutes.
     - serious
     - Accepted by the plan. The step cap was cut first, since three
       quarters of the time points of ``function`` at tt were the idle floor
       of the 50 ps cap. Each bench's time is recorded in the channel note
       (entry 11) and the CI log (``cpu-budget``).
     - CI log.

6 Review of the drawn ring and the hand-over
============================================

The channel with the drawn and extracted ring, the reworked hand-over, the
watchdog tied to its conversion and the drain on a range change (d4b799e)
was reviewed by reading its netlists, sequencer and benches, by runs of its
decks with new timelines and by a synthesis of the sequencer. Every
transistor row was met at the four corners, and the faults lay where the
sequencer meets the pulse former and the budgets. The table below gives the
seven findings and their state in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - U1
     - The mode W check read the hand-over about 190 to 195 ns after the
       start, so a 200 ns input (handed over at 201.4 ns at tt, 202.0 ns
       at ss_hot) was aborted and reported overrange.
     - blocking
     - Fixed. The check reads the hand-over at count 41 and sees every
       hand-over made by 205.3 ns after the start, and aborts a slot
       without one 215.3 to 220.3 ns after its start. The backstop fires
       240.3 to 245.3 ns after the start, inside the slot (sequencer
       note, entry 7).
     - ``logic`` bench (row ``logic_bench``): a stop handed over at 200 ns
       plus each corner's guard, at five clock phases 1 ns apart, gives
       its code at every corner's timing; a slot without a stop and the
       backstop fire inside their windows. ``make review-cases``,
       ``cases_slot``: a 199.5 ns input at tt and ss_hot, then a start
       250 ns after it.
   * - U2
     - A stop with no start set the stop flip-flop, which sampled ``arm``,
       and in mode W filled the ring, so the next two conversions gave no
       result. A stop 0.4 ns before its start gave a valid code.
     - blocking
     - Fixed in the pulse former. The stop flip-flop samples a stop enable,
       high once the start flip-flop is set or while an armed start is
       rising. The start leg is one gate from the pin, and two inverters
       on both clocks let it settle before a stop that comes with its
       start is sampled (crossings note, section 5.5).
     - Pulse former block bench at sixteen points (stray, early and
       coincident stops); ``function`` (a zero input in mode F at every
       corner); ``make review-cases``, ``cases_stop`` (a stray stop, then
       two good conversions) and ``cases_slot`` and ``cases_stop`` (a stop
       0.4 ns before its start in both modes).
   * - U3
     - After a range change the drain lowered ``arm``, and the stop of the
       mode W conversion in flight sampled it low, so the conversion was
       aborted and flagged.
     - serious
     - Fixed by the stop enable of U2, which does not read ``arm`` once
       the start is taken. The start flip-flop also holds its own state,
       so a second start during the drain cannot undo it.
     - ``make review-cases``, ``cases_stop``: the range changed 50 ns into
       a 100 ns mode W input. Pulse former block bench (stop and second
       start after ``arm`` fell). ``logic`` bench (range changes in flight).
   * - U4
     - In the two arm states of calibration the user's start passed the
       start gate and was decoded as a calibration conversion, and K was
       taken unchecked.
     - serious
     - Fixed. The sequencer's new output ``cal_hold`` is high through
       every calibration state, and the pulse former holds off the user's
       start and stop by that level. K is accepted only from 80 to 140
       codes, 0.8 and 1.25 times the coarse period over the LSB at the
       corners, and the calibration runs again outside that window
       (sequencer note, entry 8).
     - ``logic`` bench: starts and stops in each of the six calibration
       states, and K forced outside the window. ``make review-cases``,
       ``cases_stop``: starts every 3 ns through the first calibration's
       first states, and K equal to the next calibration's.
   * - U5
     - 314 of the sequencer's 440 flip-flops ran on the free-running
       200 MHz clock, about 2.8 mW at tt against 2 mW for the channel.
     - blocking
     - Fixed in the logic. Only the start and range synchronisers see
       every clock edge; the rest runs through the kit's clock gate, and
       the code arithmetic is serial. The estimate of the synthesised
       netlist without clock tree is 0.254 mW at tt with 4 MS/s mode W
       activity (sequencer note, entry 9).
     - ``make seq-power`` (estimate). The routed figure and the power row
       need the sequencer's flow, which is not built yet
       (``signoff/pending``).
   * - U6
     - CI took 77 minutes on 8 cores and 452 CPU-minutes on one machine,
       before the model, logic and flow benches.
     - serious
     - Open. The whole-channel decks are cut in the work on the
       sequencer's flow and power row (``cpu-budget`` in
       ``signoff/pending``).
     - The CI log's times.
   * - U7
     - The built-in offset is about 0.4 stage delays short of sixteen ring
       stages, so the zero code rests on the flip-flops' timing, and no
       detection threshold enters the mismatch.
     - serious
     - Open. The model is to carry each detector's threshold from seeded
       block runs and state the replica's margin from it.
     - Model rows ``fine_inl`` and ``fine_dnl`` over 20 seeds, not built
       yet (``signoff/pending``).
