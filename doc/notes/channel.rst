==============================
Channel integration: failures
==============================

Each entry gives the symptom, its cause and the fix, for failures met while
joining the blocks into the whole channel.

1. Lead inverted in the pulse former
====================================

Symptom
   ``lead`` sat high after clear and fell at the start edge.
Cause
   The AO22 of three NAND gates is already positive, and three output
   inverters followed it.
Fix
   Two output inverters, matched between ``lead`` and ``trail``.

2. Result log refused by Icarus
===============================

Symptom
   No result lines in the bench log; Icarus printed that only simple
   signals may be passed to ``$strobe``.
Cause
   The mode letter was a conditional expression inside the ``$strobe`` call.
Fix
   The letter is a wire of its own in the co-simulation wrapper.

3. Every whole-channel analysis ran twice
=========================================

Symptom
   A 40 ns run took twice the time that ``rusage`` reported, with two
   rounds of gmin stepping in the log.
Cause
   In batch mode ngspice runs the netlist's analysis and then again the
   ``run`` of a ``.control`` section whenever ``.meas`` cards are present.
Fix
   The whole-channel decks have no ``.control`` section. Their figures
   come from ``.meas`` cards and the post scripts.

4. Time step held at 10 ps through idle periods
===============================================

Symptom
   About 100 time points each nanosecond while the channel sat idle in
   reset.
Cause
   ngspice caps the step at the print step of ``.tran`` (10 ps).
Fix
   A 50 ps print step. Edges are still resolved by the truncation-error
   control, and the idle clock periods take far fewer points.

5. Completion detector without supply in the channel
====================================================

Symptom
   ``clear`` never rose, not even on ``abort``. Every node inside the
   completion detector sat at 0 V, and the supply delivered no current to
   it.
Cause
   ngspice maps the ports of a subcircuit with more than 100 ports wrongly
   when a port has the name of a parameter: the 101-port detector's
   ``vdd`` port was left unconnected because signoff defines
   ``.param vdd``. A 100-port test subcircuit connects, a 101-port one does
   not.
Fix
   No subcircuit has more than 100 ports. The self-timed clear moved out
   of the completion detector into a block of its own (``clear_timer``).

6. A deck with neither .meas nor .control ran nothing
=====================================================

Symptom
   The ``code_w`` bench ended at once with "no simulations run" at every
   corner.
Cause
   Once the ``.control`` section was dropped (entry 3), a deck whose figures
   come only from its post script had no ``.meas``, ``.print`` or ``run``,
   and ngspice in batch mode then starts no analysis.
Fix
   Decks without ``.meas`` keep a ``.control`` section with ``run``. Decks
   with ``.meas`` have none.

7. LSB of the whole conversion below the ring bench's
=====================================================

Symptom
   The first mode F run at tt converted 1.5 ns in about 47 ns and hit the
   45 ns watchdog, and the calibration conversions took about half as long
   again as the ring bench predicted.
Cause
   The ring bench took the LSB over the first lap, where every detector
   flip-flop starts from its set state. From the second lap on they start
   from a precharge and the shrink per stage was 4.5 to 4.9 ps, not 7.6.
Fix
   The ring bench measured the second lap and ``xp2`` was trimmed to it.
   The cause itself was removed later: the flip-flops now hang behind node
   inverters, so every lap shrinks alike, and the ring bench takes the LSB
   from whole conversions (doc/notes/ring.rst).

8. Operating point of the whole channel took most of a run
==========================================================

Symptom
   At ss_hot and ff_cold the function bench ran out of its 30 minutes with
   no result logged. The log showed failed gmin and source stepping and the
   transient fallback, and a note from signoff that a node may float.
Cause
   The latches of 35 flip-flops and the two rings give the operating point
   many solutions, and Newton iteration found none of them quickly.
Fix
   The whole-channel decks ramp the supply in 1 ns and start the transient
   from zero (``uic``). The reset that follows clears what the latches took
   at power-up, and the bench time-out was raised to 100 minutes.

9. Last mode F result logged as mode W
======================================

Symptom
   At ff_cold the function bench found two mode F results where three were
   expected, and a third result carried mode W.
Cause
   The sequencer reports a result about 35 ns after ``done``, and the range
   change came before the last mode F result was reported. The co-simulation
   wrapper labels each result with the mode at the time it is reported.
Fix
   The sequencer finishes the conversion in flight before it changes range,
   and each result carries the mode of its own conversion (sequencer note,
   entry 5). The ``function`` bench now changes range 20 ns into its 1.5 ns
   conversion.

10. Parallel runs killed for memory
===================================

Symptom
   Two of eight whole-channel runs stopped without an error message while
   eight ring runs ran beside them, and the kernel log named ngspice as the
   process it killed for memory.
Cause
   One ngspice run of the whole channel holds about 1.8 GB and one of the
   ring bench about 1.6 GB, almost all of it the model data of every device
   instance. Sixteen runs need more than the 24 GB of the machine.
Fix
   At most twelve such runs are started at once on these machines. The CI
   sign-off of the first cut ran on eight cores without this failure.

   The same kill met two review-case runs and one run of a local
   ``.ci/run`` when the eight sign-off runs started beside six review runs
   and a scratch run (15 in all, 1.65 to 1.92 GB each). The Makefile's
   ``CHANNEL_JOBS`` and ``RING_JOBS`` (6 and 2 by default) lower the
   sign-off's jobs where other runs share the memory.

11. Whole-channel decks near the CI limit
=========================================

Symptom
   A local ``.ci/run`` took about 100 minutes on 8 cores and the CI run
   of the same design 114 minutes, against a limit of 120. A record of the
   time points of ``function`` at tt held 24,617 points, about 18,000 of
   them at the idle floor of one point every 44 ps.
Cause
   The 50 ps print step of ``.tran`` capped the time step through every
   idle stretch (entry 4), about 450 ns of each deck was idle, and the
   ``power`` deck ran in CI although its row cannot be judged before the
   routed sequencer's report exists.
Fix
   Every whole-channel deck gives ``.tran`` an explicit 1 ns maximum step,
   the idle stretches are shorter, and the ``power`` deck runs outside CI
   (``make power``). The table below gives the ``function`` runs at tt that
   checked the change (``signoff sim``, one run at a time beside other
   work on 8 cores).

   ==========================  ==========  ========  =====================  =========
   Design and deck             Step cap    Length    Codes F / W            CPU (s)
   ==========================  ==========  ========  =====================  =========
   main 240f12b                50 ps       800 ns    6 35 175 / 595 1163    1082
   main 240f12b                1 ns        1000 ns   6 35 175 / 595 1163    not kept
   this revision               1 ns        690 ns    6 34 175 / 595 1163    842
   ==========================  ==========  ========  =====================  =========

   The step cap moves no code of the same design. In this revision the
   start flag's flip-flop loads ``busy``, and the inputs fall at other
   phases of ``clk``, so the 0.25 ns input codes one less. The cap saves
   less than the point count suggests, because the conversions' points
   cost far more than the idle ones: a whole-channel conversion still
   takes 1.5 to 3 CPU-minutes.

   ngspice lowers ``trtol`` from 7 to 1 in any circuit with XSPICE
   devices. Restoring 7 (``set xtrtol=7``) cut the points of the first
   250 ns of ``function`` from 4,119 to 2,365, but the first calibration
   conversion then took 39.4 ns instead of 30.7 ns and the zero input's
   conversion 1.6 ns longer, so the default of 1 stays.

12. Channel on the schematic ring only
======================================

Symptom
   The channel's benches met their rows on the schematic ring, while the
   drawn ring's extraction gave an LSB 45 % larger at tt, 18.4 to 19.2 ps
   at ss, and a zero input coded 0.
Cause
   The schematic carried 0.5 fF of wiring a node against about 3.5 fF
   drawn, and the injector's replica stages carried none of the drawn
   wiring, so the offset margin vanished on the extraction.
Fix
   The ring stages were made six times as wide (Pulse-shrinking ring,
   section 2.3) and redrawn, the stage schematics carry the extracted
   loads, and the channel's configuration lists ``ps_ring`` with its
   layout, so ``ring``, ``code_w``, ``function`` and ``full_ring`` all
   simulate the extraction. The table below gives the analysis time of one
   core (s) in the local ``.ci/run`` of 8123f61, with the second cut's
   schematic runs of 7442034.

   ==============  ===========  ======  =======  =======  =======
   Deck            Second cut   tt      ss_hot   ss_cold  ff_cold
   ==============  ===========  ======  =======  =======  =======
   ``function``    1110 - 1223  957     850      1066     1086
   ``code_w``      959 - 1094   868     786      1014     976
   ``full_ring``   about 230    171     165      159      171
   ==============  ===========  ======  =======  =======  =======

   The extracted ring of wider stages costs no more time than the second
   cut's schematic ring. Its conversions are shorter (1.5 ns in 31.4 ns at
   ss_hot against 39.2 ns).

13. Stops and starts outside their own conversion
=================================================

Symptom
   The stop-cases deck (``benches/cases_stop.sp``) run at tt on d4b799e
   gave K = 44 after a burst of user starts through the first calibration,
   against 102 from the calibration after the range change. A stop with
   no start at 200 ns left the starts at 250 and 300 ns without any
   result, the 100 ns mode W input whose range changed 50 ns after its
   start came out flagged overrange, and the mode F input whose stop came
   0.4 ns before its start gave no result (1389 s of one core).
Cause
   The stop flip-flop sampled ``arm``, so a stop was taken with no start,
   and in mode W its ``lead`` filled the ring while ``busy`` stayed low. A
   range change lowered ``arm`` under the conversion in flight, whose stop
   then sampled it low. In the two arm states of calibration the user's
   start passed the start gate, which was closed only while ``cal_zero``
   was high.
Fix
   The stop flip-flop now samples a stop enable, high once the start
   flip-flop is set or while an armed start is rising. The start leg is a
   single gate from the pin, and two inverters on both flip-flop clocks
   let the enable settle before a stop that comes with its start is
   sampled, so a zero input is still taken at every corner. The start
   flip-flop samples ``arm`` or its own output, so a second start during a
   drain cannot undo a conversion in flight. The user's start and stop
   gates read the sequencer's ``cal_hold``, a level that is high through
   every calibration state. Equal dummy loads on the stop pin and on
   ``q_p`` keep the leading and trailing paths within 1.8 to 4.4 ps of
   each other (crossings note, section 5.5), where they were 2.6 to 6.2 ps
   apart before.
