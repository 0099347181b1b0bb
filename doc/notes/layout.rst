PS ring layout
==============

1. Design
---------

The PS ring is drawn by ``layout/ps_ring.py``, a gdstk script that ``make
layout`` runs. It writes ``build/gds/ps_stage.gds``, ``build/gds/ps_entry.gds``
and ``build/gds/ps_ring.gds``, in which the ring places the stage cells and
two load cells as subcells. Every device of ``spice/ps_stage.spice``,
``spice/ps_entry.spice`` and ``spice/ps_ring.spice`` is drawn with the
schematic's width, length and threshold type, including the node inverters,
the clear devices, the lap gates and the dummy loads. This is the second cut.
It was redrawn to take load off the ring nodes, and the first cut is kept as
a record in section 5.

.. figure:: ../ps_ring_layout.png

   The drawn ring (``make layout-plot``), row A on top with stage 0 at the
   left, row B below it, the loads on the outer edges.

The stage cell is a single row between a vss rail (bottom) and a vdd rail
(top). The nfets are bottom-aligned above the vss rail and the pfets
top-aligned below the vdd rail, and the gate contacts and the short
connections sit in a 1.8 um channel between them. From left to right the
cell holds the inner node inverter, the first gate, the second gate and the
out node inverter, with the clear device beside ``xn2``. Shared gate lines
run from the nfet to the pfet row, so ``xn1`` and ``xp1``, ``xn2`` and
``xp2``, and each node inverter pair are one poly line each. The lines are
0.23 um over the nfets and widen to 0.35 um at 2.86 um above the vss rail.
``xpt`` and ``xnt`` share a line tied to vss through a contact in the
channel. ``ps_entry`` is the same cell with that line contacted as ``inj``
and the input named ``loop``.

Every source and drain run is the shortest that the rules allow. A
contacted run at the end of a diffusion is 0.29 um, as the schematics
assume, a contacted run between two gates of equal width 0.28 um, and the
uncontacted run inside a pfet stack 0.21 um. ``xn1`` and ``xnt`` share their
inner drain, ``xn2`` and ``xcl`` their out drain, and the node inverters
share their supply runs with their neighbours. Where a low-Vt gate faces a
standard gate across a shared run, the run is 0.60 um, because the LVTN edge
must be 0.18 um past the one and 0.415 um from the other.

The load cell holds the dummy loads of one stage's node inverters (``xkn``,
``xkp`` x4, ``xgn`` and ``xgp`` on ``innerb``, ``xhn`` and ``xhp`` on
``tapb``), or the lap gate in place of ``xhn`` and ``xhp`` for taps 15 and
31. It shares the vdd rail and the n-well of its stage. The node inverter
outputs rise to it in met2 at the two outer edges of the stage, and every
``innerb`` gate joins one poly bar in its channel.

The table below gives the cells and their sizes (bounding box, wells and
implants included).

===============  ===============  ==========================================
Cell             Size (um)        Contents
===============  ===============  ==========================================
ps_stage         5.59 x 6.42      one ring stage, 12 devices, pitch 5.49
ps_entry         5.59 x 6.42      stage 0, 12 devices
ps_ring_load     5.59 x 4.17      dummy loads of one stage's node inverters
ps_ring_lap      5.59 x 4.17      the same with the lap gate for tap 15 or 31
ps_ring          90.29 x 18.96    the ring, 672 devices
===============  ===============  ==========================================

1.1 Floorplan
~~~~~~~~~~~~~

The ring is a folded row of 16 tiles. Tile c holds stage c and stage c+16
side by side, each in a slot of 5.49 um, so stage k sits beside stage k+16
and their node inverter outputs (``tapb`` k, ``innerb`` k and ``tapb``
k+16) leave the tile at its outer edge over wires of the same shape. Tiles 0
to 7 form row A, running to the right. Tiles 8 to 15 form row B under it,
turned by 180 degrees, so tile 15-c lies under tile c and the ring comes
back to the left. The two rows share their vss rail, and each row's loads
lie on its outer side. Inside a stage the node inverter outputs are li1
straps at the two cell edges, which cross each ring lane once. From there
``tapb`` and ``innerb`` rise in met2 from 1.7 um past the outer lane to the
load cell.

The table below gives the slots of the stages.

=========  ====================  ====================
Row        Slot 2c (tile left)   Slot 2c+1 (tile right)
=========  ====================  ====================
A          stage c               stage c+16
B          stage 15-c            stage 31-c
=========  ====================  ====================

``clear`` runs along each row in met1 at 0.9 um from the shared rail, over
the nfets and away from the ring lanes, and the two rows are joined in met2
at the left end. The vss and vdd rails of the rows are joined by two met2
straps at the left end.

1.2 Ring wires
~~~~~~~~~~~~~~

Every inter-stage wire leaves the ``out`` pad of its stage in a met2 stub,
runs in met3 along a lane of its own slot parity and lands in a met2 stub
on the ``in`` pad of the next stage, one tile to the side. Even slots use
the lane 1.8 um from the shared rail and odd slots the lane at 3.15 um, on
either side of the two pads, so the stubs of every wire add up to 1.35 um.
A lane crosses the neighbouring slot once. The lanes of the two parities
are 1.35 um apart and overlap for 3.4 um at each end of a wire. At the
right end the turns from tap 7 and tap 23 loop out along their lanes and
come back in row B, with the loop sized to the length of the other wires.
At the left end the wire of tap 31 rises from row B under its lanes and
joins lane 1.8 of stage 0, and the wire of tap 15 crosses it in met4 over
the shared rail.

``python3 layout/ps_ring.py --lengths`` prints the drawn lengths. The table
below gives them with the extracted capacitance of each tap node (all
coupling included, ``signoff extract signoff/ps_ring.toml ps_ring``). The
capacitance of a tap includes its ``out`` strap and pads inside the driving
stage and the gate poly of the next stage over field.

=========================  =====================  ===========  ================
Wires                      Route                  Length (um)  Capacitance (fF)
=========================  =====================  ===========  ================
taps 0 to 6, 8 to 13       lane 1.8, one tile     10.22        3.54 to 3.56
tap 14                     lane 1.8, at the seam  10.22        3.63
taps 16 to 22, 24 to 30    lane 3.15, one tile    10.22        3.42 to 3.45
tap 7                      turn, lane 1.8         10.22        3.38
tap 23                     turn, lane 3.15        10.22        3.17
tap 31                     seam, lane 1.8         10.05        3.74
tap 15                     seam, met4 crossing    10.83        3.76
inner (32)                 inside the stage       \-           2.51 to 2.61
=========================  =====================  ===========  ================

The tap 15 wire is 6% longer than the others because its two pads lie
5.88 um apart along the rows and 4.95 um across them, and no path between
them is shorter. The
wires of the two slot parities differ by 3% in capacitance. Lane 3.15
passes over the pfets and couples more to vdd (0.69 fF against 0.51 fF),
while lane 1.8 lies nearer the clear line and the lane of the other row.

1.3 Node loads and junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second cut carries 42% of the first cut's wiring capacitance on a tap
and 64% on an inner node. The table below splits the extracted wiring of
tap 5 and inner 5 by the net on the other side (fF).

=================  ==============  ==============  ==============  ==============
Other net          tap 5, first    tap 5, second   inner 5, first  inner 5, second
=================  ==============  ==============  ==============  ==============
vss                2.25            1.18            1.64            1.06
vdd                0.72            0.51            0.37            0.63
other ring nodes   2.77            1.36            0.83            0.60
tapb, innerb       2.15            0.23            1.09            0.13
clear              0.36            0.25            0.10            0.17
total              8.29            3.54            4.07            2.60
=================  ==============  ==============  ==============  ==============

Magic computes junction areas from the drawn diffusion and splits a shared
run between its two devices. The table below sums, for one node, the drain
and source areas and perimeters of every device on it, as extracted and as
the schematics give them (ad = as = 0.29 W).

==============  =================  =================  =================
Node            First cut          Second cut         Schematic
==============  =================  =================  =================
tap             2.571 um2, 11.15   1.037 um2, 7.24    0.979 um2, 8.49
inner           2.344 um2, 9.09    0.847 um2, 6.89    1.022 um2, 8.79
mid (xpt-xp1)   1.700 um2, 5.85    0.446 um2, 4.67    1.232 um2, 9.66
mid2            1.512 um2, 5.38    0.397 um2, 4.20    1.096 um2, 8.72
==============  =================  =================  =================

Perimeters are in um. The tap's area is 6% above the schematic's because the
shared drain of ``xn2`` and ``xcl`` is 0.60 um long for the LVTN rule, and
every other node is now below the schematic's assumption. For example,
``xp2`` has ad = 0.548 um2 extracted, as in the schematic, and ``xn1`` and
``xnt`` carry 0.116 um2 each of their shared drain.

2. Checks
---------

DRC, LVS, extraction and the planted fault are run by ``signoff run
signoff/ps_ring.toml --only drc,lvs,pex,faults``. DRC uses the PDK's KLayout
deck and Magic's full rules, and LVS uses Magic with netgen on the flattened
layout. The table below gives the result on the present script.

==========  ===================  ======================  ================
Cell        DRC (both decks)     LVS                     Wiring (fF)
==========  ===================  ======================  ================
ps_stage    no violation         12 devices, 8 ports     8.72
ps_entry    no violation         12 devices, 9 ports     8.93
ps_ring     no violation         672 devices, 70 ports   377.85
==========  ===================  ======================  ================

Antenna and density rules are not run. The planted fault
(``tests/faults/layout_contact.patch``) leaves out the via2 that lands the
tap 4 wire on the ``in`` stub of stage 5, which splits tap 4 into two nets.
LVS of ``ps_ring`` fails on it with 199 nets in the layout against 198 in
the schematic.

3. Extracted ring
-----------------

The ring bench was run once on the extraction of the second cut at tt
(``signoff sim signoff/ps_ring.toml ring --corner tt --out
/work/runs/layout2_ring_tt``), on commit 816efc3, whose extraction is the
one described above.

Every conversion completed and the bench's post script gave all its
figures. The table below compares them with the schematic's figures at tt
and with the first cut's, which were read by hand (section 5).

====================================  ==========  ==================  ====================
Figure                                Schematic   First cut, by hand  Second cut
====================================  ==========  ==================  ====================
Fine LSB (ps)                         8.93        22.73               12.92
Shrink per stage, laps 1 to 3 (ps)    \-          22.03 (lap 1)       12.73, 12.63, 12.86
Line error (LSB)                      1.00        0 (five inputs)     12.3
Gap of the widest pulse (stages)      7.60        12.53               10.38
Stage delay (ps)                      168.6       283.7               211.1
Stage delay over LSB                  18.9        12.5                16.3
Tap-to-tap delay spread (ps)          \-          6.9                 4.9
Code of a zero input                  7           0                   0
====================================  ==========  ==================  ====================

The fine_lsb row (5 to 14 ps) is met at tt, and the shrink is the same in
the first three laps to within 1.8%. A tap still carries 3.5 fF of wiring
against the schematic's 0.5 fF, so the stage delay is 25% above the
schematic's and the LSB 45% above it. The shrink grows faster with the tap
load than the delay does, as in the first cut (2.5 times and 1.7 times). The
other corners were not run on this cut. If the LSB spreads as on the
schematic (12.19 ps at ss_hot against 8.93 ps at tt), it will be near
17.6 ps at ss_hot and miss the row there.

The conversions of 0 and 100 ps both detected at stage 0, and those of
0.25 to 1.5 ns took 8, 27, 47, 65, 87 and 104 stages, about 19 stages for
each 250 ps. The line fitted over the four conversions past the first lap
reaches zero stages at an input of 146 ps (0.69 stage delays), so inputs
under about 150 ps are lost and the two smallest lie 12.3 LSB off the
line. The cause is the
one seen in the first cut. The injector's sixteen replica stages are the
extracted ``ps_stage`` cell alone, without the ring's inter-stage wires, so
they are faster than half of the extracted loop and the offset falls short
of the detection threshold. In
the first cut the inputs up to 250 ps were lost. The loss will go once the
replica takes its wire loads from this extraction.

The tap-to-tap delays follow the tap capacitances of section 1.2. The
stage that drives tap 15 is the slowest (213.7 ps) and the one that drives
tap 23 the fastest (208.8 ps), and the two slot parities differ by about
1.2 ps. The 1.5 ns input was done 26.5 ns after the start of its slot.

4. Failures
-----------

Sections 4.1 to 4.6 were met in the first cut and 4.7 to 4.13 in the second.

4.1 Licons 5 nm narrow
~~~~~~~~~~~~~~~~~~~~~~

Symptom
   KLayout licon.3 and Magic licon.1 reported licons 0.165 um wide in the
   2.125 um pfet runs.
Cause
   Six licons centred on a 2.125 um run put their centres on 2.5 nm, and
   each edge was rounded to the 5 nm grid on its own.
Fix
   The centre of every square cut is snapped first and the half size added
   to it.

4.2 li1 enclosure of licon
~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   li.5 at the contact columns of the 0.645 um and 1.0 um nfets.
Cause
   The li1 strip was as long as the diffusion run, which left 0.0675 um and
   0.075 um beyond the end licons.
Fix
   The strip is carried 0.08 um past the end licons.

4.3 n-tap at the cell edge
~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic diff/tap.10 (n-well overlap of n-tap under 0.18 um) at both ends of
   every cell.
Cause
   The n-tap strip ran to the cell edge, where the n-well ends too.
Fix
   The n-tap stops 0.2 um short of each edge.

4.4 Ideal capacitors in the schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   LVS refused all three cells before comparing them.
Cause
   The schematics held the wire estimates of the undrawn ring.
Fix
   LVS reads copies of the three schematics without their capacitors
   (``build/lvs``, written by ``make layout``). The schematics keep the
   estimates for the channel, which simulates them until it takes the
   extracted ring.

4.5 Crossing wire shorted to the tap 16 wire
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   LVS of ``ps_ring`` found one nfet_01v8 fewer than the schematic and the
   nets of tap 15 and its neighbour merged, while DRC was clean.
Cause
   The met4 run of the tap 15 wire was placed 0.35 um above the ``out``
   track of row 0, and the met3 pad of its via overlapped the via pad of the
   tap 16 wire in the same lane. Two clear devices then fell in parallel and
   were merged. An overlap on one layer is no DRC error.
Fix
   Both met4 runs are placed in the free stretch between the ``out`` and
   ``in`` tracks of row 0 (4.35 um and 5.05 um above the row's lower edge).

4.6 met3 area
~~~~~~~~~~~~~

Symptom
   KLayout m3.6 and Magic met3.6 (area under 0.24 um2) at the end of the
   wire that closes the loop.
Cause
   The met3 between its via3 and the via on the ``in`` track of stage 0 was
   only 0.05 um long, 0.18 um2 with the two pads.
Fix
   The met3 is carried 0.45 um past the via.

4.7 Licons 0.165 um apart
~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   licon.2 in both decks between the fourth and fifth licon of every
   2.125 um column.
Cause
   Each licon centre of a column was computed from an unsnapped first
   centre, and one of them rounded down by 5 nm.
Fix
   The first centre is snapped and the others are placed at exact 0.34 um
   steps from it.

4.8 Poly notch at the taper
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   poly.2 in both decks at the ``in`` gate contact (and at the ``inj``
   contact of ``ps_entry``).
Cause
   The contact pad ended 35 nm below the point where the line widens to the
   pfet length, which left a notch narrower than 0.21 um between pad and
   wide line.
Fix
   The lines widen at 2.86 um, inside the pad.

4.9 LVTN too close to the standard gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic lvtn.3b (spacing between FET and LVTN in S/D direction under
   0.415 um) at ``xbip``, ``xbin`` and ``xcl``. KLayout's deck has no such
   rule.
Cause
   The runs shared with the low-Vt ``xpt``, ``xnt`` and ``xn2`` were 0.37 um
   long.
Fix
   These runs are 0.60 um, and the break after the out drain of ``xp2`` was
   widened by 0.21 um to keep the node inverter gates in line.

4.10 met1 area of single pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   m1.6 in both decks at the ``in``, ``out`` and ``inj`` pads and the lap
   output.
Cause
   An mcon pad of 0.23 x 0.29 um is 0.067 um2, under the 0.083 um2 minimum,
   where no wire joins it.
Fix
   Those pads are 0.37 um tall.

4.11 Rail contacts under a turned cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   KLayout ct.1_b (mcon longer than 0.17 um) at every contact of the shared
   vss rail.
Cause
   The contacts stood 0.275 um from the left edge of a cell, so the cells of
   row B, turned by 180 degrees, put theirs 0.06 um beside those of row A
   and the overlapping squares merged.
Fix
   The rail contacts are placed symmetrically about the centre of the cell.

4.12 Load gate contacts near the pfets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic licon.9 + psdm.5a (poly contact to p-diffusion under 0.235 um) in
   every load cell, then li.3 at its ``tapb`` contact.
Cause
   The gate contacts stood 0.215 um above the 0.84 um pfets. Raising them by
   0.04 um brought the li1 pad of the ``tapb`` contact to 0.16 um from the
   nfet contact below.
Fix
   The contacts are at 1.66 um and the nfets start at 1.97 um.

4.13 Vias on the supply straps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   via.2 and m2.4 at the rail crossings of the supply straps.
Cause
   Two via1 cuts 0.2 um apart were placed in each 0.48 um rail.
Fix
   Each crossing has one via1.

5. First cut
------------

The first cut placed the stages in two columns of 16 rows at a pitch of
9.0 um, with consecutive stages two rows apart, and joined them by met3
lanes 16.5 um long. Its source and drain runs were 0.8 um. It was DRC and
LVS clean, and the fault was caught in the same way. The tables below are
its record.

The first cut's cells and their sizes are listed below.

===============  ===============  ==========================================
Cell             Size (um)        Contents
===============  ===============  ==========================================
ps_stage         12.70 x 9.33     one ring stage, 12 devices
ps_entry         12.70 x 9.33     stage 0, 12 devices
ps_ring_load     9.30 x 9.33      dummy loads of one stage's node inverters
ps_ring_lap      9.30 x 9.33      the same with the lap gate for tap 15 or 31
ps_ring_gap      2.00 x 9.33      rails and wells between the two columns
ps_ring          46.00 x 145.40   the ring, 672 devices
===============  ===============  ==========================================

Its wires and their extracted capacitance are listed below.

==================  =========================  ===========  ================
Wires               Route                      Length (um)  Capacitance (fF)
==================  =========================  ===========  ================
28 other taps       met3 lane, two rows        16.5         8.2 to 8.4
tap 7, tap 23       met3 8.7, met4 detour 7.8  16.5         7.8
tap 15, tap 31      met3 8.7, met4 across 7.8  16.5         8.8
inner (32)          inside the stage           \-           4.0 to 4.1
tapb (32)           met2, stage and load       14.2         3.6 to 3.7
innerb (32)         met2, stage and load       21.1         5.6 to 5.7
==================  =========================  ===========  ================

The wiring of its cells was 17.7 fF (``ps_stage``), 18.3 fF (``ps_entry``)
and 877.4 fF (``ps_ring``). Its ring bench at tt (``/work/runs/layout_ring_tt``,
commit efbc3ea) completed every conversion, but the post script gave no
figure, because only two of the eight conversions cleared the first lap.
The figures below were read from the same waveform with the post script's
functions, the fit taken over the five conversions that detected past
stage 0. They are not a sign-off result.

=================================  ==========  ==================
Figure                             Schematic   First cut, by hand
=================================  ==========  ==================
Fine LSB (ps)                      8.93        22.73
Shrink per stage, lap 1 (ps)       \-          22.03
Line error (LSB)                   1.00        0 (five inputs)
Gap of the widest pulse (stages)   7.60        12.53
Stage delay (ps)                   168.6       283.7
Stage delay over LSB               18.9        12.5
Tap-to-tap delay spread (ps)       \-          6.9
Code of a zero input               7           0
=================================  ==========  ==================

The stage was 68% slower than in the schematic, because a tap carried
8.3 fF of wiring and junctions about three times the schematic's. The shrink
is a width ratio of pull-ups, so it grew with the load as the stage delay
did. The injector's sixteen replica stages carried none of the ring's
inter-stage wiring, so they were faster than half of the extracted loop,
small inputs detected at once and the zero code fell from 7 to 0.
