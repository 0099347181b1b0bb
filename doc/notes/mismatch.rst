Mismatch bench
==============

1. Design
---------

The mismatch benches give, for one mismatch seed, the shrink of each of the
32 ring stages, the offset of the injector's replica against the ring, the
code of a zero input and the data-to-clock offset at which DFF1 of the
hand-over pair flips. The Python model is meant to run them at 20 seeds and
four corners, so they simulate only the blocks that mismatch moves. Both
decks are read by ``benches/mismatch.py``.

``benches/mismatch.sp`` holds the injector, the PS ring (entry stage, 31
stages, node inverters and dummy loads), detector flip-flops 0 to 23 as
``saff`` instances wired as in ``completion``, and the input devices of
flip-flops 24 to 31 as loads. Every stage is its own instance, so every
device has its own draw. Lead and trail rise together at 0.6 ns, so ``inj``
carries the offset alone. The deck has no OR tree and no clear timer, so
nothing clears the ring after the flush and the pulse runs on past its
detection. The run stops
once the trailing edge has passed tap 0 a second time, about 50 stage
delays after the injection at every corner.

``benches/mismatch_dff1.sp`` holds the ``handover`` pair alone, with DFF2's
clock held low, and sweeps the stop edge across 80 clock edges.

The benches print the figures below for every seed. Times are taken at
half the supply.

======================  =====  ==============================================
Figure                  Unit   Definition
======================  =====  ==============================================
``shrinkK``             ps     shrink of stage K, the width at tap K-1 less
                               the width at tap K in the first lap, and for
                               stage 0 from tap 31 to tap 0 in the second
``lsb_ps``              ps     mean of the 32 shrinks
``shrink_sigma_pct``    %      sample sigma of the 32 shrinks over their mean
``shrink_min_ps``       ps     least of the 32 shrinks
``shrink_max_ps``       ps     greatest of the 32 shrinks
``stage_ps``            ps     leading-edge delay from tap 0 to tap 16, over 16
``offset_ps``           ps     width of ``inj`` less the leading-edge delay
                               from tap 0 to tap 16 (the margin m)
``offset_lsb``          LSB    ``offset_ps`` over ``lsb_ps``
``zero_code``                  first flip-flop whose q falls at its first
                               clock, which is the fine code of a zero input
``flip_ps``             ps     ``stop_c`` after ``tap0`` at which DFF1 turns
                               from catching the stop to missing it
                               (``mismatch_dff1``)
``flip_bracket_ps``     ps     offset step around ``flip_ps``
======================  =====  ==============================================

2. Method
---------

2.1 Stage shrinks and offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice measures (``meas tran ... when``) give the first rise and fall of
every tap, the second pass at tap 0 and both edges of ``inj``, and the deck
writes them to ``mismatch_edges.txt``. A measure that fails leaves its line
out of the file, and the script then fails. The step is capped at 15 ps.
Without mismatch the 32 shrinks then spread by 2.7% of the LSB, which is the
measurement floor of ``shrink_sigma_pct``.

2.2 Zero code
~~~~~~~~~~~~~

The flip-flops start set by the flush of ``clear``. Flip-flop j fires when
its first clock, the trailing edge at tap j, finds the leading edge short of
tap j+16, and its q falls. The zero code is the index of the first
flip-flop to fire, which is what the sequencer decodes from the samples
(stages passed until detection, less one, as ``benches/ring.py`` counts).
Without mismatch at tt the bench gives 7, the code that the ring bench gives
for its zero input. The q and qb outputs carry no sample buffers, which load
the latch but not the sense nodes that decide.

2.3 DFF1 flip point
~~~~~~~~~~~~~~~~~~~

``tap0`` and ``stop_c`` are sines of 1 ns and 1.002 ns squared by two
inverters each, so the stop moves 2 ps later against the clock in every
cycle. At the pins of DFF1 the first trial comes 9 ps (ff_cold) to 27 ps
(ss_hot) after the clock edge, and the last about 158 ps later. The clock
stays high for 0.5 ns, longer than DFF1 takes to resolve at ss. Each
cycle from 1.5 ns on is one trial, and the sense node of DFF1 that falls
first while the clock is high tells whether the stop was caught. A trial in
which neither falls is counted as unresolved and left out. ``flip_ps`` is
the middle of the step between the last caught and the first missed trial,
and a sweep whose outcomes overlap or do not reach both fails.

3. Running
----------

``make mismatch`` writes ``build/mismatch/mismatch.toml`` (the locked
limits, the ``[library]`` and ``[spice]`` parts of
``signoff/wrasse_tdc.toml``, both benches and three rows of 20 samples),
runs seeds 1 to 20 at tt, ss_hot, ss_cold and ff_cold on two cores and
prints the summary over the seeds. The rows hold the shrink sigma to 20% of
the LSB and the zero code to at least 3 in every seed, and print
``flip_ps`` with no limit. The variables are listed below.

====================  ==========================  ===========================
Variable              Default                     Use
====================  ==========================  ===========================
``MISMATCH_CORNERS``  tt ss_hot ss_cold ff_cold   corners, run in this order
``MISMATCH_SAMPLES``  20                          seeds 1 to N
``MISMATCH_OUT``      build/mismatch/seeds        run folders OUT_CORNER
====================  ==========================  ===========================

One corner is run by hand with the same configuration as follows.

::

    make mismatch-config
    signoff sim -j 2 build/mismatch/mismatch.toml mismatch mismatch_dff1 \
        --corner tt --samples 20 --out /work/runs/mismatch_tt
    python3 benches/mismatch.py --summary /work/runs/mismatch_tt/spec/mismatch \
        /work/runs/mismatch_tt/spec/mismatch_dff1

4. Results
----------

The figures below come from ``make mismatch MISMATCH_OUT=/work/runs/mismatch``
on commit 7f5dfe9 (later commits change comments only), run on 21 December
2026 on the schematics with estimated wire loads, seeds 1 to 20. The worst
seed is the greatest value for ``shrink_sigma_pct`` and ``shrink_max_ps``,
the least for ``shrink_min_ps``, ``offset_ps``, ``offset_lsb`` and
``zero_code``, and the value farthest from the mean for ``lsb_ps`` and
``flip_ps``.

====================  ========  ======  ========  ========  ========
Figure                Corner    Seeds   Mean      Sigma     Worst   
====================  ========  ======  ========  ========  ========
``lsb_ps``            tt            20     8.897    0.4636     9.867
``lsb_ps``            ss_hot        20     12.12    0.7793     13.79
``lsb_ps``            ss_cold       20     11.68    0.7296      10.2
``lsb_ps``            ff_cold       20     6.485    0.2934      7.08
``shrink_sigma_pct``  tt            20      32.9     4.645     45.39
``shrink_sigma_pct``  ss_hot        20     39.92     5.687     54.03
``shrink_sigma_pct``  ss_cold       20     36.62     4.975     50.59
``shrink_sigma_pct``  ff_cold       20     29.01     4.545     40.89
``shrink_min_ps``     tt            20     2.644    0.9892     0.818
``shrink_min_ps``     ss_hot        20     1.892     1.527    -1.087
``shrink_min_ps``     ss_cold       20     2.616     1.253     0.082
``shrink_min_ps``     ff_cold       20     2.467    0.6218     1.559
``shrink_max_ps``     tt            20     14.91      1.06     16.79
``shrink_max_ps``     ss_hot        20     22.09     1.902     25.15
``shrink_max_ps``     ss_cold       20     20.54     1.629     23.76
``shrink_max_ps``     ff_cold       20     10.37    0.8459     12.34
``offset_ps``         tt            20    -92.53     10.16    -109.8
``offset_ps``         ss_hot        20    -130.5     17.83    -164.3
``offset_ps``         ss_cold       20    -127.2     15.98    -156.1
``offset_ps``         ff_cold       20    -69.29     6.366    -79.75
``offset_lsb``        tt            20    -10.41      1.12    -12.53
``offset_lsb``        ss_hot        20    -10.79     1.441    -13.43
``offset_lsb``        ss_cold       20    -10.91     1.346    -13.48
``offset_lsb``        ff_cold       20    -10.69    0.9828    -12.69
``zero_code``         tt            20      6.85     1.725         3
``zero_code``         ss_hot        20      7.55     1.572         4
``zero_code``         ss_cold       20      10.5     2.236         6
``zero_code``         ff_cold       20      5.55     1.504         3
``flip_ps``           tt            20     31.28      2.14     26.86
``flip_ps``           ss_hot        20     48.82     2.595     54.86
``flip_ps``           ss_cold       20     41.25     2.158     36.19
``flip_ps``           ff_cold       20     20.98     1.441     18.41
====================  ========  ======  ========  ========  ========

The two limits of the mismatch budget give the following verdicts. Each
must hold in every seed.

==============================  =======  =====================================
Limit                           Verdict  Figure
==============================  =======  =====================================
shrink sigma, at most 20% LSB   missed   all 80 seeds above, least 23.5%
                                         (ff_cold), worst 54.0% (ss_hot)
zero code, at least 3           met      least 3 at tt and ff_cold, 4 at
                                         ss_hot, 6 at ss_cold
==============================  =======  =====================================

The shrink limit is missed at every corner. The mean over the seeds is 29%
to 40% of the LSB, 1.5 to 2 times the limit, and the worst seed is 2.7
times the limit. The spread is random, with no stage index standing out.
Over the 20 seeds at tt the mean shrinks of the 32 stage indices spread by
0.76 ps (sigma), as 20 draws of a pooled sigma of 2.9 ps within a seed
would, and without mismatch the bench gives 2.7%. At ss_hot one stage of
one seed widens the pulse (``shrink_min_ps`` of -1.1 ps).

``offset_ps`` is negative at every corner. The pulse at ``inj`` is about 0.55
stage delays shorter than sixteen ring stages, and a zero input still codes
3 to 15 only because the detector flip-flops count a leading edge that
reaches their data after their clock edge (section 5). The margin that the
code sees is therefore set by the saff as much as by the replica and the
margin gate.

In 10 seeds at ss_hot and 11 at ss_cold, 1 to 4 trials stayed unresolved
for the 0.5 ns of clock-high time, so in those seeds DFF1 is still
unresolved 0.5 ns after the clock over a window of up to about 8 ps, and
``flip_bracket_ps`` widens to 10 ps. No trial at tt or ff_cold stayed
unresolved.

One seed costs the CPU times below (user and system time of ngspice on seed
1, taken one after the other, two at a time, on the shared machine at a
load of about 8). The post script adds about a second. The whole run took
2,370 s of user time for 160 runs on two cores, 21 minutes of wall time.

=========  ==============  ==============  ======
Corner     mismatch (s)    mismatch_dff1   Sum
                           (s)
=========  ==============  ==============  ======
tt         24.3            5.4             29.7
ss_hot     32.3            5.4             37.7
ss_cold    30.5            4.9             35.4
ff_cold    21.9            5.9             27.8
=========  ==============  ==============  ======

The ring deck alone took 18.9 s of user time a seed at tt at a lower load.
The budget of 20 s a seed is missed at every corner once both decks are
counted, and by half at the slow corners.

5. Design failures
------------------

The following failures were met while the bench was built.

**Shrinks spread without mismatch.** With the 20 ps step of the ring bench,
the 32 shrinks of a circuit without mismatch spread by 6.3% of the LSB at
tt, and by 15% with a 40 ps step. The step is too coarse for the edge
times, which interpolation between points then misses by a few tenths of a
picosecond. A 10 ps cap gave 1.3% and 15 ps 2.7%, at two thirds of the
points of 10 ps. The deck uses 15 ps.

**Emulated detector coded 0.** The first cut of the bench had no flip-flops
and decided each detector from its input waveforms, with the data compared
at the half-supply crossing of the clock. It coded a zero input 0 at tt,
where the ring bench codes 7, because the pulse at ``inj`` is about half a
stage shorter than sixteen ring stages (``offset_ps`` is negative). The saff
compares its inputs for as long as its sense nodes discharge, so it still
counts a leading edge that reaches its data well after the clock edge (the
hand-over note gives 31 ps for DFF1 at tt, ``doc/notes/detect.rst``
section 5). The bench now simulates flip-flops 0 to 23 as ``saff``
instances, and gives 7 without mismatch.

**Whole detector over the time budget.** With the whole completion
detector (950 devices) a seed took about 60 s of one core at tt. Only the
first 24 flip-flops are simulated, because a zero input codes at most 15
over the 80 seeds, and the other eight are their input devices.

**DFF1 sweep inside the ring run.** The first cut swept DFF1 in the ring
deck, one trial every 0.25 ns during the 7 to 13 ns of the ring run. Clock
and data edges from PWL sources added about 600 time points to 1,000,
because every breakpoint restarts the step of the whole circuit, so they
became sines squared by inverters. In 5 of 20 seeds at tt the first trial
read as a missed stop while the next 15 were caught, because the sense
nodes start from the operating point of the sines at mid-supply. At ss_hot
the first trial came 21 ps after the clock, and one seed missed every
stop. At ss_cold the clock-high time of 125 ps was shorter than DFF1 takes
to resolve. In the two seeds examined 36 and 39 of about 40 trials stayed
unresolved, and every seed failed. The sweep now has its own deck with
0.5 ns of clock-high time and 80 trials from 1.5 ns on, at about 5 s a
seed.

**Stop level before the run.** The stop level was first computed from
``v(vdd)`` before ``run``, where the vector does not exist yet, and the run
went to its end. The first stop now has a fixed level and the others are
set from ``v(vdd)`` after it.
