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

The figures below come from ``make mismatch MISMATCH_OUT=/work/runs/rs2_mm``
on commit e1517de (the ring stages of ad0d792, the injector of 9214ca0),
seeds 1 to 20. They simulate the schematic ring of six-times stages with
the extracted wire loads of the drawn ring, not its extraction. The worst
seed is the greatest value for ``shrink_sigma_pct`` and ``shrink_max_ps``,
the least for ``shrink_min_ps``, ``offset_ps``, ``offset_lsb`` and
``zero_code``, and the value farthest from the mean for ``lsb_ps`` and
``flip_ps``.

====================  ========  ======  ========  ========  ========
Figure                Corner    Seeds   Mean      Sigma     Worst   
====================  ========  ======  ========  ========  ========
``lsb_ps``            tt            20     8.848    0.2091     9.424
``lsb_ps``            ss_hot        20     12.65     0.348     13.63
``lsb_ps``            ss_cold       20      11.2    0.3314     12.17
``lsb_ps``            ff_cold       20     6.434    0.1479     6.825
``shrink_sigma_pct``  tt            20     12.18     1.111     13.88
``shrink_sigma_pct``  ss_hot        20     12.53     1.583      15.7
``shrink_sigma_pct``  ss_cold       20      12.5     1.636     15.91
``shrink_sigma_pct``  ff_cold       20     13.46     1.602     15.81
``shrink_min_ps``     tt            20     6.557    0.4826     5.469
``shrink_min_ps``     ss_hot        20     9.415    0.6067     7.683
``shrink_min_ps``     ss_cold       20     8.409    0.6067     7.076
``shrink_min_ps``     ff_cold       20     4.653     0.391     3.728
``shrink_max_ps``     tt            20     11.19    0.5396      12.4
``shrink_max_ps``     ss_hot        20     16.09    0.7769     17.61
``shrink_max_ps``     ss_cold       20     14.32    0.7679     16.15
``shrink_max_ps``     ff_cold       20      8.22    0.4518     9.573
``offset_ps``         tt            20    -59.05      4.26    -64.46
``offset_ps``         ss_hot        20    -82.28     7.429    -92.63
``offset_ps``         ss_cold       20    -81.53     6.938    -90.87
``offset_ps``         ff_cold       20    -45.36     2.573    -48.93
``offset_lsb``        tt            20    -6.673    0.4444    -7.429
``offset_lsb``        ss_hot        20    -6.502    0.5565    -7.457
``offset_lsb``        ss_cold       20    -7.274    0.5717    -8.133
``offset_lsb``        ff_cold       20    -7.049    0.3478     -7.64
``zero_code``         tt            20       9.5     1.235         7
``zero_code``         ss_hot        20      9.85     1.226         7
``zero_code``         ss_cold       20      14.8     1.824        12
``zero_code``         ff_cold       20         8    0.6489         7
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
shrink sigma, at most 20% LSB   met      12.2 to 13.5% on the mean, 15.9% in
                                         the worst seed (ss_cold)
zero code, at least 3           met      least 7 at tt, ss_hot and ff_cold,
                                         12 at ss_cold, with lead and trail
                                         rising together at the injector
==============================  =======  =====================================

The second cut, whose ring devices were a sixth as wide, missed the shrink
limit in all 80 seeds (29 to 40% on the mean, 54.0% at worst at ss_hot,
commit 7f5dfe9), and a zero input coded 3 at worst. The pull-up stacks
set that mismatch: a copy of the stage chain with only the nfets four
times as wide still gave 30% at tt (doc/notes/ring.rst, section 2.3).

``offset_ps`` is negative at every corner. The pulse at ``inj`` is about 0.4
stage delays shorter than sixteen ring stages, and a zero input still codes
at least 7 only because the detector flip-flops count a leading edge that
reaches their data after their clock edge (section 5). The margin that the
code sees is therefore set by the saff as much as by the replica and the
margin gate. ``flip_ps`` in the table is that of the plain saff that DFF1
still was on e1517de. The hand-over rework merged after it (9174fed) made
DFF1 a bridged saff. On the present tree ``mismatch_dff1`` gives 20.28 and
20.46 ps at tt for seeds 1 and 2 (``signoff sim`` of the mismatch
configuration, ``--samples 2``), and it was not run over 20 seeds or at the
other corners.

One seed of the ring deck took 22.7 s of user time at tt and 26.9 s at
ss_hot (``signoff sim`` of seeds 1 and 2 on two cores, at a load of about
8, post script included), and the DFF1 deck about 5 s more. The budget of
20 s a seed is missed. Each pull-up stack is now two devices a finger, as
drawn, so the ring has 128 more devices than the second cut's.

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
