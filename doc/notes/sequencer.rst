==========================
Sequencer: design failures
==========================

Each entry gives the symptom, its cause and the fix, for failures met while
the sequencer and its co-simulation were brought up (Icarus smoke test and
a transistor-free ngspice deck).

1. Ports wider than 32 bits in d_cosim
======================================

Symptom
   Inputs landed on the wrong bits: clk appeared on bit 9 and the upper
   bits stayed high-impedance.
Cause
   The Icarus side of d_cosim holds each Verilog port in one 32-bit word.
Fix
   The co-simulation wrapper splits its 42 inputs and 44 outputs into ports
   of at most 32 bits. The deck still connects the nodes most significant
   bit first, in the order of the wrapper's table.

2. Two rising edges from one clock edge
=======================================

Symptom
   Reset was released one clock early (abort fell at 26 ns, not 31 ns).
Cause
   With separate low and high thresholds, ``adc_bridge`` passed each edge as
   0, x, 1, and Icarus took both steps as rising edges.
Fix
   Every input bridge has a single threshold at half the supply.

3. Code arithmetic too slow for 200 MHz
=======================================

Symptom
   A first synthesis and placement at the slow library corner showed
   -4.9 ns of slack.
Cause
   The multiply and add mapped to ripple chains, and the bank select sat in
   front of the decode.
Fix
   A stage that copies the bank first, a carry-save product, a fast final
   add, separate sum and code stages, and stage registers without load
   enables. That estimate (no clock tree, no routing, no derate) showed
   +0.01 ns; the flow with its 5% derate is not built yet.

4. Abort after a finished conversion
====================================

Symptom
   At ff_cold a 1.49 ns mode F input was done 30 ns after its start and
   ``busy`` fell at 31 ns, yet ``abort`` rose 42.5 ns after the start, and
   the sequencer then reported a second result, flagged overrange, with no
   start behind it.
Cause
   The watchdog counted from the synchronised rise of ``busy`` and was only
   cancelled by the synchronised capture, which came two to three clock
   cycles after ``done``. A ``busy`` low for less than a clock period
   between two conversions was never seen, so one count could span two
   conversions, and the abort could land on the next one.
Fix
   The core toggles ``start_flag`` on every rising ``busy`` and reports
   ``handed`` once the hand-over pair has passed the stop. The watchdog
   starts on each synchronised change of the flag and stops on the
   conversion's capture. A start or a capture in the same cycle wins over
   the count. The ``abort`` output is gated, without a clock, by the start
   flag and the capture bank select that were current when the timed
   conversion started, so a ``done`` or a new start that has not yet passed
   the synchronisers still drops the abort. In mode W the watchdog aborts
   at about 205 ns only a conversion with no stop handed over, and a
   handed-over conversion runs to a 300 ns backstop. The smoke test holds
   the cases (a done 4 ns before the mode F watchdog with the next start
   2 ns after ``clear``, a mode W slot without a stop followed by a good
   one, a handed-over conversion that runs past 205 ns) and fails on any
   result or abort that matches no conversion.

5. Results labelled with the present mode
=========================================

Symptom
   At ff_cold the last mode F result of the ``function`` bench was logged
   as mode W (channel note, entry 9).
Cause
   The sequencer left the run state on a range change at once, while a
   conversion was still in flight, and the co-simulation wrapper labelled a
   result with the sequencer's ``mode`` at the time of the report.
Fix
   A range change first moves the sequencer to a drain state that lowers
   ``arm`` and keeps the mode. It leaves that state for calibration after
   at least three cycles, once ``busy`` has been low for two cycles and no
   conversion is timed, flushed or newly started, so the conversion in
   flight, or one that the core took in the cycle before ``arm`` fell,
   finishes in its own mode (entry 6). Each result carries the mode latched at
   its own start through the pipeline (``result_mode``, kept internal), and
   the wrapper logs that. The bench scripts match results to inputs by
   their order and time and fail on a result left over.

6. Conversion lost at a range change
====================================

Symptom
   In the cases bench at tt a mode F conversion started 2 ns before a range
   change gave no result, while every other case met its expectation.
Cause
   The range change and the start passed synchronisers of the same length.
   In the cycle in which the new range arrived, ``busy`` and the start flag
   still looked quiet, so the sequencer left the run state, switched the
   mode and started a calibration under the running conversion, and its
   capture was not reported.
Fix
   The drain state of entry 5. The smoke test holds a start taken in the
   cycle before ``arm`` falls, which the earlier sequencer lost.
