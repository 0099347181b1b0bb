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
   The co-simulation wrapper splits its 44 inputs and 45 outputs into ports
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
   flag and the capture count that were current when the timed conversion
   started (entry 10), so a ``done`` or a new start that has not yet passed
   the synchronisers still drops the abort. In mode W the watchdog aborts
   at its check only a conversion with no stop handed over, and a
   handed-over conversion runs to a later backstop (entry 7 gives both).
   The smoke test holds the cases (a done 4 ns before the mode F watchdog
   with the next start 2 ns after ``clear``, a mode W slot without a stop
   followed by a good one, a handed-over conversion that runs past the
   check) and fails on any result or abort that matches no conversion.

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
   finishes in its own mode (entry 6). Each result carries the mode of its
   own conversion (``result_mode``, kept internal), and the wrapper logs
   that. The bench scripts match results to inputs by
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

7. Mode W check cut a conversion handed over near 200 ns
=========================================================

Symptom
   On d4b799e, conversions handed over 201.4, 202.0 and 202.5 ns after
   their start, each with ``done`` 30 ns later, were aborted and reported
   overrange at every one of five start phases 1 ns apart. This was an
   Icarus run of the smoke test's core model against that revision's RTL
   with ``cal_hold`` added, a scratch bench that is not kept.
Cause
   The check read the hand-over at count 38, which samples ``handed``
   between 190.3 and 195.3 ns after the start. A 200 ns input is handed
   over up to 1.99 ns after its stop at ss_hot (hand-over note, section 5).
Fix
   The counts follow from the synchroniser depths. Time 0 is the start
   edge, the start flag toggles d later, and the first ``clk`` edge after
   the flag comes p after that, with p above 0 and at most 5 ns. The flag
   passes two synchroniser flip-flops and the edge register, so the count
   becomes n at 5n + 5 + d + p ns. A fire in the cycle at count N raises
   ``abort`` at the next edge, 5N + 10 + d + p ns. The check at count N
   reads ``handed`` through two flip-flops, so it sees a hand-over made
   before the edge at which the count became N - 1, at 5N + d + p ns.

   The table below gives the counts and the windows that follow from them
   with d = 0.3 ns. The pulse former alone takes 270 to 618 ps from
   ``start`` to ``busy`` over the corners (crossings note, section 5.5),
   and the backstop stays inside 246 ns for d up to 1.0 ns.

   ===========  =====  ===========================  ==========================
   Count        Value  Condition                    ``abort`` after start (ns)
   ===========  =====  ===========================  ==========================
   ``F_LAST``   6      mode F, no capture           40.3 to 45.3
   ``W_CHECK``  41     ``handed`` low at 205.3 + p  215.3 to 220.3
   ``W_LAST``   46     mode W, no capture           240.3 to 245.3
   ===========  =====  ===========================  ==========================

   A hand-over by 202.5 ns is never cut, and a slot without a stop is
   aborted, cleared and re-armed well before a start at 250 ns. A
   conversion done just before the backstop fires toggles the capture
   select first, so its abort stays gated off and its capture lands in the
   flush window. The smoke test converts a hand-over at 202.5 ns with
   ``done`` 30 ns later at five start phases 1 ns apart, and with the check
   moved to count 40 it fails at the fourth phase. A scratch sweep over 50
   start phases 0.1 ns apart measured aborts at 40.35 to 45.25 ns (mode F
   without ``done``), 215.35 to 220.25 ns (mode W without a hand-over) and
   240.35 to 245.25 ns (handed over, without ``done``), and converted a
   hand-over at 202.5 ns with ``done`` at 240.0 ns at every phase.

8. Calibration open to user edges, K unchecked
===============================================

Symptom
   Read in d4b799e. In ``CAL_ARM_A`` and ``CAL_ARM_B`` ``arm`` is high while
   ``cal_zero`` is still low, so the core's start gate passes a user start,
   and its conversion is decoded as a calibration conversion. K was taken
   whenever fine_A was at least fine_B, so every mode W code after such a
   start would be off by (coarse - 1) times the error of K, unflagged.
Cause
   The calibration was kept apart from user starts only by the edge of
   ``cal_zero``, and K had no plausibility check.
Fix
   A new output ``cal_hold``, declared after ``cal_set``, is high during
   reset and in every calibration state (``CAL_WAIT_A`` to ``CAL_CONV_B``)
   and low in ``RUN`` and ``DRAIN``. The core holds off the user's start
   and stop while it is high. It is bit 40 of the co-simulation wrapper's
   45-bit output vector, whose table gives the order.

   K = fine_A - fine_B + 1 is accepted only from ``K_MIN`` = 80 to
   ``K_MAX`` = 140. Outside that window, or after an overrange calibration
   conversion, the calibration starts again from ``CAL_WAIT_A``. The table
   below gives the coarse period over the fine LSB at the four corners,
   with the period from the hand-over note (section 5, the ss_hot figure
   also taken for ss_cold) and the LSB from the README.

   ========  ========  ========  =====
   Corner    T_c (ns)  LSB (ps)  Ratio
   ========  ========  ========  =====
   tt        0.878     8.77      100.1
   ss_hot    1.236     12.50     98.9
   ss_cold   1.236     11.07     111.7
   ff_cold   0.662     6.43      103.0
   ========  ========  ========  =====

   The window runs from 0.8 times the least ratio (99) to 1.25 times the
   greatest (112), with the lower bound of 79.2 rounded up to a whole code.
   In the smoke test the calibration at reset first gives K = 71 and the
   one after the range change first gives K = 151. Each is repeated, and
   ``ready`` rises after four calibration conversions with K = 101.

9. Sequencer power over the budget
==================================

Symptom
   d4b799e draws 2.839 mW at tt with 4 MS/s mode W activity (table below),
   against 0.3 mW for the sequencer and 2 mW for the whole channel.
Cause
   314 of its 440 flip-flops sit on the free-running 200 MHz ``clk``, and
   they draw 2.678 mW of the total whether their data moves or not.
Fix
   Only the start and range synchronisers see every ``clk`` edge, and in
   mode F also the watchdog clock (entry 10). Every other register runs on
   a clock gate (``rtl/tdc_clock_gate.sv``), which instantiates the kit's
   ``sky130_fd_sc_hd__dlclkp_1`` when ``SYNTHESIS`` is defined and is a
   latch and an AND gate in simulation. The latch is
   transparent while its clock is low, so a flip-flop on a gated clock
   still reads the values from before the edge. The table below lists the
   clocks as entry 10 left them.

   ===============  =====================================  ====================================  ==========
   Clock            On                                     Registers                             Flip-flops
   ===============  =====================================  ====================================  ==========
   ``clk``          always                                 start and range synchronisers         4
   ``watch_clk``    from a start until its capture is      capture synchroniser, watchdog        10
                    counted or the flush window ends,      count
                    and always in mode F
   ``late_clk``     at a start, as a capture is counted,   ``start_seen``, ``watch_base``,       10
                    in the two cycles before the check     ``watching``, hand-over
                    and after a fire                       synchroniser, flush
   ``control_clk``  in the wait states and on every        reset and busy synchronisers,         17
                    state change                           state, wait count, control outputs
   ``result_clk``   from a capture or time-out until       step, ``valid``, time-out queue       7
                    ``valid`` falls
   ``load_clk``     first cycle of a result                decoded fine and coarse, flags,       24
                                                           ``load_count``
   ``arith_clk``    steps 1 to 6                           ``high``, ``low``                     21
   ``output_clk``   step 7 of a reported result            ``code``, raw codes, ``overrange``,   36
                                                           ``result_mode``
   ``k_clk``,       steps 1 and 2 of a calibration         ``k_factor``, ``code_base``,          28
   ``base_clk``     result                                 ``k_triple``
   core inputs      ``done``, lap and count edges          capture banks, ``write_count``,       128
                                                           ``bank_sel``, lap and coarse
                                                           counters
   ===============  =====================================  ====================================  ==========

   The code is formed serially. Calibration keeps K, 3K and
   ``code_base`` = 64 + fine_B - K. Step 1 loads ``high`` with ``code_base``
   less the fine code. Steps 2 to 6 each take one radix-4 digit of the
   coarse count, least significant first, add 0, K, 2K or 3K to ``high``
   and shift {``high``, ``low``} right by two bits, which leaves
   64 + (coarse - 1) K + fine_B - fine as a signed number. Step 7 loads the
   outputs and raises ``valid``, with overrange for a value below zero or
   of 2^16 or more. In mode W ``valid`` now rises 9 to 10 ``clk`` cycles
   after ``done`` (45.9 to 49.9 ns in the smoke test, for results that do
   not wait), three cycles later than on d4b799e (31.5 to 33.9 ns in its
   smoke test). Mode F results skip steps 1 to 6 (entry 10). Captures that
   arrive while the arithmetic is busy wait in their banks, and a timed-out
   conversion waits behind the captures ahead of it (entry 10). The mode
   changes only when no conversion or result is in flight, so ``DRAIN``
   also waits for the arithmetic.

   The decode reads the capture bank named by ``load_count`` in the load
   cycle, as the first cut did (entry 3). The bank is written at least two
   ``clk`` edges before it is loaded and ``load_count`` changes at the
   previous load, at least two cycles earlier, so the flow's constraints
   must give that path two cycles.

   On the core side the coarse counter ripples, so only its first stage
   runs at the ``cnt1`` rate. Each capture bank is clocked by ``done``
   gated with ``bank_sel``, which toggles as ``done`` falls, so each bank
   takes every second ``done``. The coarse count reaches the banks only
   once ``handed`` is high and the count has stopped, because the banks'
   input latches otherwise follow every count edge.

   The power estimate is ``make seq-power`` (``flow/sequencer_power.sh``).
   It synthesises the sequencer with yosys (``read_slang -D SYNTHESIS``,
   ``synth -flatten``, ``dfflibmap`` and ``abc`` on
   ``sky130_fd_sc_hd__tt_025C_1v80.lib``, without the ``lpflow`` cells),
   fails on any latch other than the clock gates, and simulates the netlist
   in Icarus under ``flow/sequencer_activity.sv``. That stimulus runs reset
   and calibration in mode W and then 40 slots of 250 ns, each with one
   conversion of 100 ns plus 0.05 ns per slot, whose start drifts 1.3 ns a
   slot against ``clk``. Its core model uses the tt figures of the
   hand-over, ring and crossings notes (coarse period 0.878 ns, guard
   0.523 ns, guard code 70, K 100, leading stage 0.170 ns, pulse former and
   clear timing), so ``done`` comes 116.8 to 133.8 ns after each start.
   OpenSTA reads every cell pin's switching over the 40 slots from the VCD
   (``read_vcd``), with ``create_clock`` on ``clk`` at 5 ns, and
   ``report_power`` gives the figure. There is no clock tree, no wiring and
   no glitch in the zero-delay logic, so the figure is a floor.
   ``make seq-power SEQ_POWER_REV=d4b799e`` runs the same on that commit's
   RTL. The table below compares it with 04cad4c, which brought in the
   clock gates, and both gave the same 40 codes (11415 to 11637) in that
   run. Entry 10 gives the present figure.

   ==============================  =======  =======
   Figure                          d4b799e  04cad4c
   ==============================  =======  =======
   Total at tt (mW)                2.839    0.254
   Free-running flip-flops         314      4
   Gated flip-flops                0        147
   Core-timed flip-flops           126      127
   Clock gates                     0        9
   Free-running flip-flops (mW)    2.678    0.033
   Gated flip-flops (mW)           0        0.100
   Core-timed flip-flops (mW)      0.101    0.035
   Clock gates (mW)                0        0.043
   Other cells (mW)                0.060    0.043
   Cell area (square um)           19357    10636
   ==============================  =======  =======

   The smoke test's inputs were recorded and replayed through ngspice 45's
   ``d_cosim`` (``ivlng``) into the co-simulation wrapper, in a
   transistor-free deck outside the repository. The 19 results and four
   calibrations matched the Icarus run with and without added monitors.

10. Captures lost while the arithmetic was busy
===============================================

Symptom
   On 04cad4c the logic bench (``python3 benches/logic.py``) gave
   ``failures = 335``, in the ``mode_f``, ``f_watchdog`` and
   ``lap_counters`` cases at every corner. At tt, mode F conversions 199
   and 200 of that run (fine codes 7 and 18) were done at 22206.95 and
   22219.58 ns and gave a single load. From conversion 200 on, each result
   carried the code of the conversion two after its own (64 for fine code
   18, 92 for 35), and the last two conversions of the case gave none.
Cause
   A result took eight ``clk`` cycles, and the captures waiting for it were
   counted with one bit, the synchronised bank select against the decoded
   one. The core re-arms 2.4 ns after ``done`` at tt, and in the
   testbench's core model two zero mode F inputs start 6.90 ns apart
   (``start_pairs`` case below), so two captures could arrive while the
   arithmetic ran. The one-bit count then cancelled, both captures were
   lost, and nothing held the core off while both banks were unread.
Fix
   Captures are counted in 2-bit Gray code. ``write_count`` steps as
   ``done`` rises, and capture k lands in bank k mod 2. The count reaches
   ``clk`` through a two-stage synchroniser (``capture_count``), and the
   clock domain loads a capture whenever ``capture_count`` differs from its
   own Gray ``load_count``, so every capture is loaded once and in order. A
   timed-out conversion waits in ``timeout_pending`` together with
   ``timeout_mark``, the number of captures ahead of it, and goes out when
   ``load_count`` reaches that number.

   Both banks hold unread captures when ``write_count`` and ``load_count``
   differ in both bits. ``arm`` is the control state's ``armed`` with that
   condition taken out, without a clock, so it falls with the ``done`` that
   fills the second bank, before the core can re-arm, and rises with the
   load that frees the first. While both banks are full, neither count
   moves except by that load, so ``arm`` cannot rise early. A ``done`` and
   a load at the same instant can lower it briefly, which is harmless
   because the pulse former samples ``arm`` only at a start edge. The
   netlist must keep this path free of hazards, and no flow checks that
   yet. A start refused by ``arm`` is not converted and gives no result.
   This is the defined behaviour.

   A mode F result needs no multiply, so it goes from the load (step 0)
   straight to the output (step 7) and takes two cycles. Mode W and
   calibration results keep the serial arithmetic of entry 9. The table
   below gives ``done`` to the rise of ``valid`` in the ``mode_f`` and
   ``mode_w`` cases of the logic bench, for results that no result ahead
   held up. That is three to four cycles in mode F (two synchroniser
   edges, the load and the output) and nine to ten in mode W.

   ========  ===================  ===================
   Corner    Mode F (ns)          Mode W (ns)
   ========  ===================  ===================
   tt        18.3 to 19.4         46.2 to 49.5
   ss_hot    16.6 to 17.3         45.4 to 49.6
   ss_cold   17.7 to 18.3         45.9 to 49.8
   ff_cold   15.2 to 19.9         45.3 to 50.0
   ========  ===================  ===================

   The watchdog names its conversion by the capture count. ``watch_base``
   counts the captures of the conversions before the timed one, and
   ``watching`` stays high until the timed conversion is captured or timed
   out. A capture past ``watch_base`` belongs to the timed conversion, or
   at a new start to the one before it, whose ``done`` always comes before
   the new start flag. The abort gate compares ``write_count`` with
   ``watch_base``, which holds still while the abort is held so that the
   gate cannot glitch as the hold falls.

   At ff_cold two zero mode F inputs started at once come 4.93 ns apart
   (``start_pairs``), less than a ``clk`` period. Where both start flags
   fall between the same two edges the start synchroniser sees neither, so
   in mode F the watchdog clock, which carries the capture synchroniser,
   runs on every edge. A capture that arrives with nothing timed then
   starts the count for the second conversion of the pair, which may have
   no stop. Mode W and calibration conversions are longer than a period.

   The testbench's ``start`` task accepts a refused start only while its
   own model holds two captures unread (user conversions done and not yet
   answered) and ``arm`` is low. The model frees a bank when the result
   comes out, later than the sequencer, which frees it at the load, so the
   model never counts fewer unread captures than the sequencer. At ff_cold
   the mode W conversions of ``lap_counters`` come faster than one result
   per eight cycles, so that case now waits for room before each start,
   and all of its checks remain. The ``fast_starts`` case fires 200 starts
   in each mode as the core re-arms, or as ``arm`` rises after a refusal,
   with mode F inputs of 0 to 1.5 ns (a third of them zero) and mode W
   inputs of 0.3 to 9.9 ns. Every result must match its own conversion,
   the results must be as many as the accepted starts, and mode W must see
   at least one refusal. The table below gives the refusals, the longest
   conversion (start to ``done``) just before a refusal and the longest
   wait for ``arm``.

   ========  ===================================  ===================================
   Corner    Mode F refused, after, wait          Mode W refused, after, wait
   ========  ===================================  ===================================
   tt        84, 10.67 ns, 5.63 ns                193, 36.97 ns, 22.63 ns
   ss_hot    19, 6.50 ns, 1.29 ns                 57, 35.72 ns, 13.29 ns
   ss_cold   21, 7.34 ns, 1.36 ns                 108, 36.13 ns, 15.99 ns
   ff_cold   94, 9.56 ns, 8.71 ns                 197, 30.39 ns, 26.69 ns
   ========  ===================================  ===================================

   A capture is loaded two to three cycles after its ``done``. In mode F a
   start was therefore refused only right after a conversion of at most
   10.67 ns (an input near zero), and the longer mode F inputs of the case
   never met the flow control at the core's fastest rate. Mode W
   conversions of a few nanoseconds come faster than the serial
   arithmetic, so there the refusals pace the starts. The ``start_pairs``
   case restarts a zero mode F input at once with the first start 4.605 to
   4.995 ns after a ``clk`` edge, with the second conversion stopped or
   left without a stop. At ff_cold 14 of its 80 pairs had both flags
   between two edges. The second conversion of every pair gave its own
   result, and each one without a stop was aborted 40 to 50 ns after its
   start.
   Without the count started by an untimed capture the case fails there
   with 31 failures.

   The logic bench gives ``checks = 19156``, ``failures = 0`` and
   ``unknown_outputs = 0``. With ``tests/faults/logic_k.patch`` applied to a
   copy of ``rtl/`` it gives ``failures = 1260``, and run on the RTL of
   04cad4c it gives ``failures = 1910``. The smoke test passes, and
   ``make seq-power`` gives the figures below against 04cad4c, with the
   same 40 codes. The rise comes from the capture synchroniser's two added
   flip-flops, which run with the watchdog clock through each conversion,
   and from the wider counts and compares. The estimate runs mode W only,
   so it leaves out the watchdog clock that mode F keeps running. The
   co-simulation replay of entry 9 was not run again.

   ==============================  =======  =============
   Figure                          04cad4c  this revision
   ==============================  =======  =============
   Total at tt (mW)                0.254    0.273
   Free-running flip-flops         4        4
   Gated flip-flops                147      153
   Core-timed flip-flops           127      128
   Clock gates                     9        9
   Free-running flip-flops (mW)    0.033    0.033
   Gated flip-flops (mW)           0.100    0.111
   Core-timed flip-flops (mW)      0.035    0.036
   Clock gates (mW)                0.043    0.045
   Other cells (mW)                0.043    0.048
   Cell area (square um)           10636    10930
   ==============================  =======  =============
