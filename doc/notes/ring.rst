Pulse-shrinking ring
====================

1. Design
---------

The fine range is a ring of 32 non-inverting stages (``spice/ps_ring.spice``).
Each stage is a pair of inverters whose leading-edge path (``xn1``, ``xp2``) is
slower than its trailing-edge path (``xp1``, ``xn2``), so a high pulse loses one
LSB of width per stage. The first gate of every stage is built as the entry NOR
with its second input tied off (``spice/ps_stage.spice``). Stage 0
(``spice/ps_entry.spice``) uses the same devices with that input driven by
``inj``, so the loop path through stage 0 matches a normal stage by
construction.

Every ring node, tap and inner, drives the next gate, its clear device (taps
only) and one minimum inverter inside the stage, and nothing else. The
completion flip-flops, the lap outputs and the dummies hang behind these
inverters (``tapb`` and ``innerb``). Every inverter output carries the same
load: one flip-flop clock input, one data input, one lap-output gate and
1 fF. Flip-flop j is clocked by ``tapb`` j, which rises with the trailing
edge at tap j, and compares ``innerb`` j+17 with ``tapb`` j+16.

The shrink is made by the pfets. Both pull-ups are two-high stacks of the
same low-Vt device, ``xpt`` and ``xp1`` at 12.75 um for the trailing edge and
``xp2t`` and ``xp2`` at 11.82 um for the leading edge, so the pfet part of the
LSB is set by a width ratio of like devices and follows the stage delay over
the corners. Each stack is drawn as two stacks of half the width side by
side, and the schematic lists them so. The nfets are low-Vt too, 4.2 um at
0.25 um. With standard-Vt nfets the slow leading-edge slew at the input of
``xn1`` added an nfet part that grew from 0.6 ps at ff_cold to 8.9 ps at
ss_cold. The low-Vt devices, of equal width, keep it within 1 ps.

Every ring device is six times as wide as in the second cut. There the
mismatch of the pull-up stacks gave the shrink of a stage a sigma of 29 to
40 % of the LSB, against the 20 % of the budget, and the drawn wiring
(3.5 fF a tap against a 0.5 fF estimate) moved the LSB at ss over 14 ps.
Section 2.3 gives the steps. The node inverters stay minimum, so the
flip-flops' load on the ring does not grow. The wire estimates in the stage
schematics are the extracted loads of the drawn ring, 5.8 fF a tap and
3.9 fF an inner node.

The injector (``spice/injector.spice``) buffers lead and trail through
identical inverters, delays trail through 16 ``ps_stage`` instances, and forms
``inj`` = lead AND NOT (delayed trail) with a margin inverter, a NAND and an
output inverter. Two inverters on the lead side of the NAND delay the
leading edge by about a third of a stage, which sets the margin m near half
a stage at every corner but ss_cold. The replica stages carry the ring's node inverters, and each
inverter output the same load as in the ring, so a replica node sees exactly
what a ring node sees.

2. Bare stage
-------------

``make stage-table`` runs ``benches/tables/stage_chain.sp``, a chain of ten
stages whose node inverters carry the ring's loads, at the four channel
corners, and averages the half delays of stages 5 to 8. The stages carry
the extracted wire loads of the drawn ring. The following table gives its
result for the present sizes (ps, commit 765b769).

==========  ======  ======  =======  =======  ======  ======  ======  ======  ====
Corner      n lead  p lead  p trail  n trail  stage   nfet    pfet    LSB     R
==========  ======  ======  =======  =======  ======  ======  ======  ======  ====
tt          70.97   72.50   64.31    70.34    139.06  0.63    8.19    8.82    15.8
ss_hot      100.09  101.19  89.88    98.82    194.99  1.27    11.32   12.58   15.5
ss_cold     73.84   92.32   81.82    73.22    160.60  0.62    10.50   11.12   14.4
ff_cold     53.83   54.06   47.85    53.57    104.65  0.26    6.21    6.47    16.2
==========  ======  ======  =======  =======  ======  ======  ======  ======  ====

The nfet part is n lead minus n trail and the pfet part p lead minus p trail.
The LSB spreads 1.94:1 from ff_cold to ss_hot, inside the 2.4:1 above which
the design would fall back to a trim, so no trim is built. The stage delay at
ff_cold sets the loop condition: a 1.5 ns input plus sixteen leading-edge
stages and the margin must leave a gap of at least 1.5 stages in 32 stages.

The second cut's sizes were found with the same chain in a scratch script.
The following table lists its steps (LSB in ps, ff_cold / tt / ss_hot /
ss_cold, 0.5 fF wire estimates). Section 2.3 gives the re-size that
followed.

=============================================  ==============================
Step                                           Result
=============================================  ==============================
first-cut stage behind node inverters          9.8 / 13.9 / 19.6 / 25.1
low-Vt nfets                                   7.7 / 10.1 / 12.0 / 17.7
low-Vt pfet stacks on both gates, 0.35 um      nfet part -6 to -5 ps
nfet widths balanced (0.71 and 0.645 um,       nfet part -0.7 to -0.2 ps,
0.23 um), leading stack 1.86 um                6.9 / 9.2 / 12.4 / 11.8
clear nfet 0.42 to 0.84 um                     7.4 / 10.0 / 13.7 / 13.2
leading stack 1.89 um, xn1 0.70 um             6.6 / 9.0 / 12.3 / 11.8
=============================================  ==============================

The clear nfet was doubled because at 0.42 um it held a tap only at 0.5 to
0.66 V against a fully on leading stack, so a ring filled by a stuck pulse
did not empty (section 4). Its drain loads the tap on both edges, and the
leading stack was widened to bring the LSB back.

2.1 Crossings
~~~~~~~~~~~~~

``make stage-crossings`` runs the same chain at the crossings of the supply
and temperature ranges, with the skewed process corners at every end
because the LSB is a difference of pfet and nfet delays. The bare stage has
no resistor or capacitor of the kit, so the passive corners do not apply to
it. The table below gives the result (ps) of the run on commit 765b769.

==================  ======  ======  =======  =======  ======  ======  ======  ======  ====
Crossing            n lead  p lead  p trail  n trail  stage   nfet    pfet    LSB     R
==================  ======  ======  =======  =======  ======  ======  ======  ======  ====
ss, 1.98 V, -20 C   59.23   72.38   63.91    59.20    127.36  0.03    8.47    8.50    15.0
ff, 1.62 V, 85 C    90.25   77.70   68.85    88.92    162.86  1.34    8.86    10.19   16.0
sf, 1.62 V, -20 C   59.82   95.46   84.09    59.94    149.65  -0.13   11.37   11.24   13.3
sf, 1.98 V, -20 C   48.96   75.49   66.25    49.56    120.13  -0.60   9.24    8.64    13.9
sf, 1.62 V, 85 C    81.33   102.65  90.84    80.90    177.86  0.42    11.81   12.23   14.5
sf, 1.98 V, 85 C    66.19   82.58   72.79    66.32    143.94  -0.13   9.80    9.67    14.9
fs, 1.62 V, -20 C   80.99   66.80   59.59    79.66    143.52  1.33    7.21    8.54    16.8
fs, 1.98 V, -20 C   63.35   53.19   47.24    62.76    113.27  0.59    5.95    6.54    17.3
fs, 1.62 V, 85 C    109.44  78.00   69.06    107.53   182.02  1.90    8.93    10.84   16.8
fs, 1.98 V, 85 C    84.09   63.44   56.03    83.18    143.37  0.90    7.41    8.32    17.2
==================  ======  ======  =======  =======  ======  ======  ======  ======  ====

Every crossing keeps the bare LSB inside 5 to 14 ps (6.54 to 12.23 ps,
1.87:1). The ratio R of stage delay to LSB reaches 16.8 to 17.3 at the fs
crossings, where the pfet delays that set the LSB are short and the nfet
delays are long, against 14.4 to 16.2 at the four corners. The second cut's
stage reached 20.6 to 24.7 there, and the mode F conversion time grows
with R. Section 2.2 gives the whole channel at two fs crossings.

2.2 Channel at two crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``function`` bench ran at the two fs crossings at 85 C, with slow
passives at 1.62 V and fast ones at 1.98 V, on the extracted ring
(``signoff sim`` of a scratch copy of ``signoff/wrasse_tdc.toml`` with
these corners added, on commit 765b769). The table below gives what it
printed, with the second cut's run on commit 70fbcfe.

================  ======  =========  ===================  ==================  ========
Crossing          Cut     1.5 ns     Mode F codes         Mode W codes        Gain
                          (ns)       (0, 0.25, 1.5 ns)    (1, 6 ns)
================  ======  =========  ===================  ==================  ========
fs, 1.62 V, 85 C  second  42.4       5, 31, 165           585, 1120           1.0015
fs, 1.62 V, 85 C  third   32.1       3, 26, 142           579, 1051           1.0182
fs, 1.98 V, 85 C  second  over 45    3, 42, overrange     631, 1385           \-
fs, 1.98 V, 85 C  third   31.1       2, 31, 183           614, 1231           1.0201
================  ======  =========  ===================  ==================  ========

The second cut's stage, with a stage delay over LSB of 22.5 and 24.7 at
these crossings, missed the 40 ns of ``f_conversion_time`` at 1.62 V and
ran past the 45 ns watchdog at 1.98 V. The re-sized ring (section 2.3)
converts the 1.5 ns input in 31 to 32 ns at both. A zero input codes 2 at
fs, 1.98 V, 85 C, one under the 3 that the four corners hold.

2.3 Re-size for the drawn wiring and for matching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second cut missed two budgets that both grow with the share of fixed
load on a ring node. Its drawn ring carried about 3.5 fF a tap against the
0.5 fF estimate, so its extracted LSB reached 18.4 to 19.2 ps at ss, and
the mismatch of its stages gave the per-stage shrink a sigma of 29 to 40 %
of the LSB (``doc/notes/mismatch.rst``). The delay of a stage whose load is
mostly its own devices does not change with width, while the relative
mismatch falls with the square root of the area, so every ring device was
widened by the same factor and the wire share fell with it.

The steps were taken on a scratch copy of the stage chain of twenty stages
with the kit's mismatch models switched on, 16 shrinks a seed and 8 seeds
a corner. The table below lists them (sigma of the shrinks over their
mean: mean and greatest of the seeds; LSB in ps, ff_cold / tt / ss_hot /
ss_cold).

=============================================  ==============================
Step                                           Result
=============================================  ==============================
second cut, 0.5 fF estimates                   31.6 and 40.1 % at tt,
                                               37.5 and 47.2 % at ss_hot
nfets four times as wide, pfets unchanged      30.1 % at tt, so the pfet
                                               stacks set the mismatch
every ring device four times as wide           15.3 and 20.1 % at tt
five times, 8 fF a tap and 5 fF an inner       12.8 to 14.6 and 16.8 to
node                                           19.9 %, LSB 6.2 / 8.7 / 12.6
                                               / 11.5
six times, nfets 4.2 um at 0.25 um, leading    LSB 6.6 / 9.2 / 13.2 / 11.9,
stacks 11.82 um                                nfet part -0.1 to 0.8 ps
drawn in two fingers, extracted wire loads     LSB 6.5 / 8.8 / 12.6 / 11.1
5.8 fF a tap and 3.9 fF an inner node          (section 2)
=============================================  ==============================

The nfets were lengthened from 0.23 to 0.25 um to keep the stage delay at
ff_cold near 105 ps, which leaves the loop gap above 1.5 stages. The clear
device and the injector's drivers grew with the stage (``spice/injector.spice``),
and the last replica stage drives the input devices of a ring stage, as
every tap does. The drawn ring is described in ``doc/notes/layout.rst``.

The re-sized ring met one numerical trap in the ring bench, a time step
too small at the lead edge of its seventh conversion, whose cause and fix
are in section 4.

3. Ring bench
-------------

``benches/ring.sp`` converts eight inputs from 0 to 1.5 ns through the
injector, the ring, the completion detector and the clear timer, one slot
each. Each slot is long enough for the clear that follows its own ``done``
at ss_hot. ``benches/ring.py`` reads the
waveforms and decodes each conversion as the sequencer does (the first set
sample after a clear one, at ``done``). The stage count is the number of
trailing-edge tap crossings up to the detecting flip-flop's clock.
``lsb_ps`` is the slope of input against stage count over the conversions
that clear the first lap. The script also prints the worst distance of any
conversion from that line, the shrink per stage of laps 1 to 3 from the
width of the 1.5 ns input at tap 0, the 32 leading-edge tap delays and the
gap behind the widest pulse. A ring that never completes (a planted fault)
gives no line, and then ``lsb_ps`` is the mean lap shrink, with a note.

The following table gives the figures of the ring bench (schematic, wire
estimates). They come from ``signoff sim signoff/wrasse_tdc.toml ring`` runs
of this revision with gear integration: ss_hot with the present slots, and
tt, ss_cold and ff_cold with slots of 15.5 ns plus 15 times the input, whose
conversions did not overlap at those corners. The committed deck uses the
trapezoidal rule (section 4), which gave 12.19 ps, a line error of 0.79 LSB
and a zero-input code of 8 at ss_hot. The CI run of the same commit gives
the figures that are judged.

============================  ======  =======  =======  =======
Figure                        tt      ss_hot   ss_cold  ff_cold
============================  ======  =======  =======  =======
``lsb_ps``                    8.73    12.02    11.70    6.35
shrink of laps 1, 2, 3 (ps)   8.79    12.01    11.63    6.22
                              8.71    12.05    11.64    6.34
                              8.75    11.99    11.57    6.35
lap spread (%)                0.94    0.45     0.54     2.16
line error (LSB)              0.46    0.41     0.86     1.53
leading stage (ps)            169.8   246.6    207.5    123.2
stage over LSB                19.5    20.5     17.7     19.4
tap delay spread (ps)         1.07    2.06     1.82     3.24
gap of the widest pulse       7.69    10.4     9.39     4.41
zero-input code               7       9        12       5
offset margin (stages)        0.44    0.47     0.78     0.39
1.5 ns input, lead to done    34.3    38.6     34.4     32.7
(ns)
============================  ======  =======  =======  =======

The LSB spreads 1.89:1 from ff_cold to ss_hot, and every lap shrinks alike
to within 2.2%. The offset margin is near the half stage aimed at, except at
ss_cold. The 1.5 ns conversion at ss_hot leaves little room under the 40 ns
of the mode F row once the pulse former is added, because the stage over
LSB there is 20.5, above the 18.5 of the budget.

With the planted fault (stacks swapped) the pulse grows, fills the ring
within three to four laps, and no conversion completes. The deck stops
once every tap is high (a full ring converts nothing more), and
``benches/ring.py`` then gives the shrink per stage of lap 1 as
``lsb_ps``: -18.74 ps at tt, -27.64 at ss_hot, -23.12 at ss_cold and
-13.36 at ff_cold (``signoff sim`` of the ring bench in a patched copy of
this revision), so ``fine_lsb`` fails at every corner. Where tap 0 sees
fewer than four passes (tt), no lap spread is printed and ``ring_laps``
gives no value.

3.1 Abort of a full ring
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/full_ring.sp`` holds the same circuit as the ring bench. Lead
rises with no trail behind it, as in a mode F start without a stop, so
``inj`` stays high and the ring fills. The abort then holds for two 5 ns
clock cycles, lead falls 0.3 ns into it, and a 0.5 ns conversion follows
20 ns after the abort began. The table below gives its figures
(``signoff sim`` at the four corners on the working tree of 3df729c with the bench
added). The residue is the sum of the 32 tap voltages from 1 ns after the
abort to the next conversion.

=======  ==============  ===========  ====================  ========
Corner   Full after (ns) Residue (V)  Next conversion (ns)  CPU (s)
=======  ==============  ===========  ====================  ========
tt       5.64            0.0012       14.57                 228
ss_hot   8.20            0.0014       17.89                 231
ss_cold  6.96            0.0002       16.26                 225
ff_cold  4.10            0.0018       12.99                 230
=======  ==============  ===========  ====================  ========

One abort empties a full ring at every corner, and the conversion after it
completes. The project rows ``full_ring_residue`` (at most 0.2 V) and
``full_ring_next`` (at most 40 ns) hold them in CI.

4. Design failures
------------------

**Chain-fitted stage too asymmetric in the ring.** In the first cut the
detector flip-flops loaded the ring nodes directly. Their input capacitance
depends on whether they are precharging or have evaluated, which added
about 10 ps of lead-trail difference per stage and made every lap shrink
differently. The node inverters now isolate them (section 1).

**LSB sign changed over the corners.** With a minimum-length standard-Vt
``xn2`` the LSB was negative at tt and both ss corners and positive at
ff_cold. The nfet part of the LSB depends on the input slew, which differs
between the edges. Low-Vt nfets of balanced width remove it.

**Sizing chain measured its own end.** The scratch sizing script averaged
the half delays up to the last stage of its chain, which has no next stage
to load it. Its LSB came out a third low (9.2 ps at tt for a stage that
gives 13.5 ps in the ring). The committed chain measures stages 5 to 8 of
ten, and its figures match the ring bench.

**Clear of one slot overlapped the next.** With slots of 9 ns plus 24 times
the input, the clear that follows ``done`` at the slow corners still held
the ring when the next slot's lead rose, so the 0.1 and 0.25 ns inputs
entered narrow or wide and coded off the line by up to 4.3 LSB at ss_cold.
Once the LSB at ss_hot came down to 12 ps, the wide inputs met the same
overlap, and the 1.5 ns input outran its slot. Slots are now 14 ns plus 21
times the input, from the ss_hot conversion times (8.5 ns plus 20.7 times
the input to ``done``, and 3.5 ns more to the end of the clear).

**Clear did not empty a filled ring.** The planted fault, which makes the
pulse grow, filled the ring, and the abort at the end of the slot then
stopped the transient (timestep too small) at ff_cold and ss_hot. With the
input of a stage held high, the 0.42 um clear nfet held its tap at 0.5 to
0.85 V, where the next stage still conducts, so the ring sat in a contested
state. At 0.84 um the tap stays under 0.25 V at every corner. The abort of
a full ring still stopped the transient at ss_hot, so the ring bench has no
abort between slots; that stop may be the one of the next note. The
abort of a full ring is shown by its own bench (section 3.1), whose edges
sit off the picosecond lattice.

**A still, full ring stopped the transient.** With the planted fault the
ring bench stopped with "timestep too small" (a step of 2.5e-23 s) at
ff_cold, ss_cold and ss_hot, each time exactly at an edge of lead or at
the end of the run, once the grown pulse had filled the ring and every
node stood still. The same stop then met the circuit without the fault: a
copy of the deck that ended at 77 ns stopped at the lead edge of 75.85 ns
at ss_hot, and so did the whole deck once every edge was moved by 3 ps.
If ngspice's first step after a breakpoint is a tenth of the gap to the
next one, a step of 2.5e-23 s points to two breakpoints about 2.5e-22 s
apart, which the rounding of the time would make almost, but not quite,
equal. That reading was not checked in the ngspice source, and no such
pair was found, and neither a shunt of 1e12 ohm
on every node nor 60 iterations a point moved it. Two changes stand:
every edge and the end sit 2.371 ps off the picosecond lattice (copies
with that shift, a 19 ps step cap or a 10 ps print step ran through at
ss_hot, and the whole deck ran through at ss_hot, ss_cold and ff_cold),
and the run stops once every tap is high, which only a full ring shows.
With both, the patched ring ran through at all four corners. The shift
alone still stopped the patched ring at ss_cold at 140.6 ns.

**Clear does not hold with lead high.** When clear is asserted while lead is
still high, the cleared replica drives ``trail_n`` high and ``inj`` rises
again. The pulse former must drop lead together with clear. The ring bench
drops lead and trail 5 ns after the trailing edge, once the replica has
passed it.

**The six-times ring stopped at 140.6 ns.** With every ring device six
times as wide, the ring bench stopped with a time step too small
(2.5e-23 s, at ``vtrail``) exactly at the lead edge of its seventh slot,
with no fault planted, at tt and ss_hot, on the schematic and on the
extraction alike. The waveform shows the cause of this stop and probably of
the two before it. Through the idle stretch before the edge ngspice took
steps of exactly the 20 ps cap, which lined up with the edge because every
edge of the deck lay on the same 10 ps lattice, and the last point fell
about 2e-22 s short of the edge. That is just over the least step (1e-11
times the cap), so the point did not count as the edge, and the step after
the edge, a tenth of the one before it, fell under the least step. A 1e12
ohm shunt on every node let the tt run pass but not the ss_hot one, and
SPARSE in place of KLU failed the same way at ss_hot. Lead and trail now
fall 7.3 ps off the lattice (``hold`` in ``benches/ring.sp`` and
``benches/full_ring.sp``), so no idle stretch ends on a lattice edge.
