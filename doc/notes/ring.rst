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

The injector (``spice/injector.spice``) buffers lead and trail through
identical inverters, delays trail through 16 ``ps_stage`` instances, and forms
``inj`` = lead AND NOT (delayed trail) with a margin inverter, a NAND and an
output inverter. Every replica node carries gate capacitors equal to the
detector flip-flop and tap buffer inputs on a ring node, plus the same wire
estimates. The margin m is made by the margin inverter together with the edge
differences of the NAND and of the entry NOR.

2. Sizing
---------

The stage was fitted in the full ring with the 32 detector flip-flops attached,
because their loads add a lead-trail difference of their own. The device sizes
are listed in the following table (W/L in um).

==================  ============  ===========================================
Device              W/L           Role
==================  ============  ===========================================
``xpt``, ``xp1``    2.125/0.15    stacked pull-up of inner, trailing edge
``xn1``, ``xnt``    0.86/0.185    pull-down of inner, leading edge
``xp2``             0.715/0.15    pull-up of out, leading edge (section 5)
``xn2``             0.575/0.19    pull-down of out, trailing edge
``xcl``             0.42/0.15     clear
tap buffer          0.42/0.42,    minimum first inverter, second drives a
                    0.42/0.84     logic input (n/p widths)
dummy load          0.65/1.0      gate pair equal to the lap_a input
==================  ============  ===========================================

The injector uses 0.42/0.84 and 0.84/1.68 input buffers, 0.84 um series NAND
nfets with 1.26 um pfets, a 0.84/1.26 margin inverter and a 1.0/1.3 output
inverter (n/p widths, all 0.15 um long).

The LSB is a small difference of large delays, so it is sensitive to the
device lengths. Lengthening ``xp2`` by one 5 nm grid step would raise the LSB
by a quarter at ff_cold and by half at tt and ss. The nfet lengths set how the
LSB follows the corners, because in the ring a minimum-length ``xn2`` slowed
the trailing edge far more at 1.62 V than a 0.19 um one of the same W/L. The ratio of stage delay between ff_cold and tt is 0.74 with these
devices, so the tt delay was left at 146 ps to keep ff_cold at 108 ps.

3. Results
----------

``benches/ring.sp`` was first run with plain ngspice at each corner through a
wrapper deck that adds the corner's models, temperature and supply, with
``xp2`` at 0.755 um and the LSB taken over the first lap. Those figures are
listed in the following table. Section 5 shows why they do not hold for a
whole conversion.

==================  ======  =======  =======  =======
Figure              tt      ss_hot   ss_cold  ff_cold
==================  ======  =======  =======  =======
stage_ps            146.2   207.5    218.8    108.2
lsb_ps              7.57    10.41    11.18    5.65
ratio               19.3    19.9     19.6     19.2
gap_stages          5.84    8.88     9.27     2.23
offset_stages       0.315   0.296    0.281    0.312
delay_spread_ps     3.80    4.27     4.32     3.43
conversion_ns       32.7    35.0     34.6     31.6
==================  ======  =======  =======  =======

``conversion_ns`` is the mode F estimate ((1.5 ns + m)/LSB + 16) t + 0.5 ns.
The delay spread is taken in the first lap, where taps 1 to 16 are about 2%
slower than taps 17 to 31 because the flip-flops that load them start idle
instead of precharging. In the second lap the spread is 0.8 ps at tt and
1.0 ps at ff_cold.

Three further checks were run in scratch decks. The following table lists
them.

==============================  ======  =======  =======  =======
Check                           tt      ss_hot   ss_cold  ff_cold
==============================  ======  =======  =======  =======
ps_entry minus ps_stage, ps     <0.05   <0.05    <0.05    <0.05
replica leading stage, ps       150.9   213.9    224.6    111.9
ring leading stage, ps          150.0   212.7    224.4    111.1
clear to ring empty, ps         385     600      530      285
==============================  ======  =======  =======  =======

The entry check compares both edges through ``ps_entry`` and ``ps_stage`` in
two chains with identical loads. The clear check asserts clear while a 1 ns
pulse circulates, with lead and trail falling at the same time, and waits until
every tap is below 10% and every inner node above 90% of the supply.

4. Design failures
------------------

**Chain-fitted stage too asymmetric in the ring.** Sizes fitted in an
eight-stage chain gave an LSB of 17.0 ps and a stage delay of 160 ps at tt in
the ring, against 7.6 ps and 146 ps in the chain. The detector flip-flops load
the taps and inner nodes differently on the two edges, depending on whether
they are precharging or have evaluated, which adds about 10 ps of lead-trail
difference per stage. The stage was refitted in the full ring with the real
flip-flops.

**LSB depended on the input width.** With the same sizes the LSB at tt was
17.0 ps for a 0.2 ns input and 19.9 ps for a 1.0 ns input. With 0.2 ns the
pulse falls below sixteen stages within the measured lap, and flip-flops that
have sampled a low tap load the ring differently. The small input of the bench
is 0.5 ns, which keeps the whole measured lap above sixteen stages at every
corner.

**LSB sign changed over the corners.** With ``xn2`` at 0.43/0.15 the ratio was
-21 at tt and -9 at both ss corners but +134 at ff_cold. The minimum-length
nfet slowed the trailing edge at 1.62 V much more than at 1.98 V. ``xn2`` was
made 0.575/0.19 and ``xn1`` 0.86/0.185, which gives a ratio of 19.2 to 19.9.

**Injector margin too large.** The first injector gave m of 0.54 to 0.63
stage. The trailing edge of ``inj`` passed a 0.42 um margin nfet and a single
0.84 um NAND pfet, 104 ps in all at tt against 34 ps for the NAND on the
leading side. The margin nfet was widened to 0.84 um, the NAND pfets to
1.26 um and the output nfet to 1.0 um, which gives 0.28 to 0.32 stage.

**Clear does not hold with lead high.** When clear is asserted while lead is
still high, the cleared replica drives ``trail_n`` high and ``inj`` rises
again. It holds tap0 at 0.3 to 0.4 V against the clear nfet and injects a new
pulse when clear is released. The pulse former must drop lead together with
clear, as the bench does.

5. Later-lap LSB and the xp2 trim
---------------------------------

A conversion of a 0.25, 0.75 and 1.5 ns input through the ring, the injector,
the completion detector and the clear timer took 66, 169 and 322 stages at tt
(``xp2`` at 0.755 um, plain ngspice, 20 ps print step). The slope is about
205 stages per ns, an LSB of 4.9 ps, against 7.57 ps from the first lap of the
ring bench. In the first lap every flip-flop starts from its set state, and
from the second lap on it starts from a precharge, which loads the ring
differently. The bench now takes ``lsb_ps`` from the second lap and prints the
first lap as ``first_lap_lsb_ps``. The difference between the two is itself
a nonlinearity of the fine code, which the model will have to show.

Three widths of ``xp2`` were tried, each at the corners listed (ring bench,
plain ngspice, LSB of the second lap, first lap in parentheses where the
second lap had already fallen below sixteen stages).

===========  ===========  ===========  ===========  ===========
xp2 (um)     tt           ss_hot       ss_cold      ff_cold
===========  ===========  ===========  ===========  ===========
0.755        4.50                                   
0.72         5.78                      (17.4)       5.54
0.715        6.88         16.5         (18.5)       
0.70         10.02                                  
===========  ===========  ===========  ===========  ===========

The LSB spread between ff_cold and ss is near 3:1 at one width, above the
2.8:1 that the window of 5 to 14 ps allows, so no single width of ``xp2``
meets ``fine_lsb`` at every corner. The width is set to 0.715 um, which
gives 6.9 ps at tt and a mode F conversion of about 37 ns there, and the
row stays open at the slow corners. The fallback is the two-bit trim of the
asymmetry that the sequencer sets at calibration.
