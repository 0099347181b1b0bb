PS ring layout
==============

1. Design
---------

The PS ring is drawn by ``layout/ps_ring.py``, a gdstk script that ``make
layout`` runs. It writes ``build/gds/ps_stage.gds``, ``build/gds/ps_entry.gds``
and ``build/gds/ps_ring.gds``, in which the ring places the stage cells and
two load cells as subcells. Every device of ``spice/ps_stage.spice``,
``spice/ps_entry.spice`` and ``spice/ps_ring.spice`` is drawn with the
schematic's width, length and threshold type. The script reads the widths
and lengths of the stage devices from ``spice/ps_stage.spice`` and stops if
``spice/ps_entry.spice`` differs from it, or if the two devices of a
pull-up stack differ, so a new size in the schematic is redrawn by ``make
layout``. Widths of 11.83 um for the ``xp2`` stack and 4.6 um for ``xn2``
were drawn this way and passed DRC and LVS. This is the third cut, drawn for the stage of
commit 426b79b, whose ring devices are six times as wide as those of the
second cut. Section 5 keeps the record of the earlier cuts.

.. figure:: ../ps_ring_layout.png

   The drawn ring (``make layout-plot``), row A on top with stage 0 at the
   left, row B below it, the loads on the outer edges.

Every ring device is drawn as two fingers on either side of one shared
drain, so each ring node has one drain run in each gate and the junction
area is half that of a single finger. The table below gives the fingers.

==============================  ===============  ==============  =============
Device                          Schematic W/L    Finger W (um)   Drain run
==============================  ===============  ==============  =============
``xpt``, ``xp1`` (stack)        12.75/0.35       6.375           0.28 inner
``xp2t``, ``xp2`` (stack)       11.82/0.35       5.91            0.28 out
``xn1``, ``xnt``                4.2/0.25         2.1             0.31 inner
``xn2``                         4.2/0.25         2.1             0.38 out
``xcl``                         5.04/0.15        2.52            0.28 out
node inverters                  0.42/0.15        0.42            0.29
==============================  ===============  ==============  =============

A pull-up stack is drawn as vdd, ``xpt``, mid, ``xp1``, inner, ``xp1``, mid,
``xpt``, vdd, which is two stacks in parallel with separate middle nodes.
LVS does not merge such stacks, so the schematics list one instance per
finger (``xpta``, ``xptb``, ``xp1a``, ``xp1b`` with ``mida`` and ``midb``,
and the same for ``xp2t`` and ``xp2``, ``xpi`` and ``xpl``). The nfets and
``xcl`` stay one instance each, whose fingers LVS merges. The junction
values of every ring device are those of its drawn runs, with a shared run
split between its two devices as Magic splits it.

The stage cell has a vss rail at the bottom and a vdd rail at the top. The
nfets stand on the vss rail and the pfets hang from the vdd rail, with the
gate contacts and short connections in a channel between them. The first
gate is on the left and the second on the right. ``xn1`` and ``xp1``,
``xnt`` and ``xpt``, and ``xn2`` and ``xp2`` share their poly lines across
the channel, where the lines widen from 0.25 um to 0.35 um. The ``xpt``
lines are tied to vss in the channel (in ``ps_entry`` they carry ``inj``).
The ``xp2t`` lines end in the channel, each on its own vss tie. ``xcl``
stands 0.42 um higher than the other nfets, and its two gates are joined by
a poly bar under it that carries the clear contact. The node inverters sit
at the cell edges, their pfet at the bottom of the pfet row and their nfet at
the top of the nfet row, so their gate line is short.

The inner node is a met1 strap in the channel that joins the nfet drains,
the pfet drain and the gate contacts of ``xp2``, ``xn2`` and the inner node
inverter. The out node joins the ``xp2`` and ``xn2`` drains in one straight
li1 strap, the ``xcl`` drain by a met1 link over the nfets, and the gate of
the out node inverter over li1. The out pin is on that link, 1.25 um above
the vss rail, and the in pin is on the poly bar between the two ``xp1``
lines, 2.90 um above it.

The load cell holds the dummy loads of one stage's node inverters (``xkn``,
``xkp`` x4, ``xgn`` and ``xgp`` on ``innerb``, ``xhn`` and ``xhp`` on
``tapb``), or the lap gate in place of ``xhn`` and ``xhp`` for taps 15 and
31. It is unchanged from the second cut apart from its width. The node
inverter outputs rise to it in met2 at the two outer edges of the stage.

The table below gives the cells and their sizes (bounding box, wells and
implants included).

===============  ===============  ==========================================
Cell             Size (um)        Contents
===============  ===============  ==========================================
ps_stage         7.67 x 11.36     one ring stage, 20 fingers, pitch 7.42
ps_entry         7.67 x 11.36     stage 0, 20 fingers
ps_ring_load     7.67 x 4.17      dummy loads of one stage's node inverters
ps_ring_lap      7.67 x 4.17      the same with the lap gate for tap 15 or 31
ps_ring          123.77 x 28.85   the ring, 800 devices as LVS counts them
===============  ===============  ==========================================

1.1 Floorplan
~~~~~~~~~~~~~

The ring is a folded row of 16 tiles, as in the second cut. Tile c holds
stage c and stage c+16 side by side, each in a slot of 7.42 um, so stage k
sits beside stage k+16 and their node inverter outputs leave the tile at its
outer edge over wires of the same shape. Tiles 0 to 7 form row A, running
to the right. Tiles 8 to 15 form row B under it, turned by 180 degrees, so
tile 15-c lies under tile c and the ring comes back to the left. The two
rows share their vss rail, and each row's loads lie on its outer side.

The table below gives the slots of the stages.

=========  ====================  ====================
Row        Slot 2c (tile left)   Slot 2c+1 (tile right)
=========  ====================  ====================
A          stage c               stage c+16
B          stage 15-c            stage 31-c
=========  ====================  ====================

``clear`` runs along each row in met1 at 0.62 um from the shared rail,
under ``xcl``, and the two rows are joined in met2 at the left end. The vss
and vdd rails of the rows are joined by two met2 straps at the left end.

1.2 Ring wires
~~~~~~~~~~~~~~

Every inter-stage wire leaves the out pin of its stage in a met2 stub, runs
in met3 along a lane of its own slot parity and lands in a met2 stub on the
in pin of the next stage, one tile to the side. Even slots use the lane
1.55 um from the shared rail and odd slots the lane at 2.20 um. Both lie
between the two pins, so the stubs of every wire add up to 1.65 um. Wires
cross only as met2 under met3.

At the left end, taps 15 and 31 cross from row B to row A. Tap 15 rises in
met2 from its out pin to the odd lane of row A, and tap 31 runs along the
odd lane of row B and rises to the in pin of stage 0. The out pin is placed
1.25 um from the right edge of its slot, which makes tap 15 exactly as long
as a plain wire. At the right end, taps 7 and 23 drop in met2 to a met3 run
over the shared rail, pass the in pin of the next stage and come back along
the even lane of row B, with the run sized to the length of a plain wire.

``python3 layout/ps_ring.py --lengths`` prints the drawn lengths. The table
below gives them with the extracted capacitance of each tap node, all
coupling included, from the ``pex`` netlist of ``signoff run
signoff/ps_ring.toml --only drc,lvs,pex,faults`` on commit 4dd4a6b. The
capacitance of a node is the sum of every capacitor on it. A tap includes
its straps and pins inside the driving stage and the gate poly of the next
stage over field.

=========================  =====================  ===========  ================
Wires                      Route                  Length (um)  Capacitance (fF)
=========================  =====================  ===========  ================
taps 0 to 6, 8 to 14       even lane, one tile    12.55        5.84
taps 16 to 21, 24 to 30    odd lane, one tile     12.55        5.77 to 5.83
tap 22                     odd lane, at the turn  12.55        5.56
tap 7                      turn, even lane        12.55        5.59
tap 23                     turn, past the edge    12.55        4.90
tap 15                     seam, odd lane of A    12.55        5.72
tap 31                     seam, odd lane of B    12.49        5.77
inner (32)                 inside the stage       \-           3.86 to 4.05
=========================  =====================  ===========  ================

The mean tap is 5.76 fF. The turn of tap 23 runs outside the ring for
2.4 um, away from the wires of the other lanes, and carries 0.9 fF less
than a plain tap, and the last odd wire before it (tap 22) loses part of
its neighbour too. Inner 0 carries 0.1 fF more than the others through its
coupling to ``inj``, and inner 23 and 24 up to 0.09 fF less.

1.3 Node loads and junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below splits the extracted wiring of tap 5 and inner 5 by the net
on the other side (fF), for the second cut and for this one. Other nets are
the middle nodes of the stacks and ``inj``.

=================  ==============  ==============  ==============  ==============
Other net          tap 5, second   tap 5, third    inner 5, second inner 5, third
=================  ==============  ==============  ==============  ==============
vss                1.18            2.06            1.06            1.66
vdd                0.51            0.75            0.63            0.78
other ring nodes   1.36            2.46            0.60            1.15
tapb, innerb       0.23            0.15            0.13            0.13
clear              0.25            0.35            0.17            0.13
other nets         \-              0.07            \-              0.09
total              3.54            5.84            2.60            3.95
=================  ==============  ==============  ==============  ==============

The wiring grew by 1.6 times on a tap and 1.5 times on an inner node, while
the devices on them grew six times. The drain straps now run the height of
the pfet fingers (5.9 um and 6.4 um against 1.9 um and 2.1 um), and a tap
wire is 12.55 um long against 10.22 um.

Magic computes junction areas from the drawn diffusion and splits a shared
run between its two devices. The table below sums, for one node, the drain
and source areas and perimeters of every device on it. The extracted sums
equal those of the schematics.

==============  =================  =================
Node            Extracted          Schematic
==============  =================  =================
tap             3.158 um2, 22.94   3.158 um2, 22.94
inner           3.087 um2, 22.95   3.088 um2, 22.95
mida            1.339 um2, 13.17   1.338 um2, 13.17
mid2a           1.241 um2, 12.24   1.242 um2, 12.24
==============  =================  =================

Perimeters are in um. A single finger of each device with a 0.29 um end run
would give 6.107 um2 on a tap, so the fingers halve the junction load.

2. Checks
---------

DRC, LVS, extraction and the planted fault are run by ``signoff run
signoff/ps_ring.toml --only drc,lvs,pex,faults``. DRC uses the PDK's KLayout
deck and Magic's full rules, and LVS uses Magic with netgen on the flattened
layout. The table below gives the result on commit 4dd4a6b.

==========  ===================  ======================  ================
Cell        DRC (both decks)     LVS                     Wiring (fF)
==========  ===================  ======================  ================
ps_stage    no violation         16 devices, 8 ports     16.63
ps_entry    no violation         16 devices, 9 ports     17.44
ps_ring     no violation         800 devices, 70 ports   650.57
==========  ===================  ======================  ================

On commit 9f65b61, with the fixes of sections 4.20 and 4.21, the same
run passed DRC, LVS and the planted fault of ``ps_ring``, with 650.57 fF of
wiring and an area of 3570.6 um2. Magic extracted the same netlist of
``ps_ring`` from that commit as from 2806764, whose layout lacked those
fixes.

The kit's KLayout deck does not hold two rules that the ring must meet,
psd.5a (psdm past p-diffusion and p-tap by 0.125 um) and licon.15 (npc
past a poly licon by 0.1 um). ``make layout-rules``, part of ``make test``,
runs both on ``ps_ring`` with ``layout/rules.drc`` and fails on any marker
or on a report that it can't read. On 9f65b61 neither rule gave a marker.
Two planted faults in ``tests/test_layout_rules.py`` must fail the check,
and on 9f65b61 both did. ``tests/faults/layout_npc.patch`` gave 32
licon.15 markers and ``tests/faults/layout_psdm.patch`` gave 6 psd.5a
markers.

Antenna and density rules are not run. The planted fault
(``tests/faults/layout_contact.patch``) leaves out the via2 that lands the
tap 4 wire on the in stub of stage 5, which splits tap 4 into two nets. LVS
of ``ps_ring`` fails on it with 263 nets in the layout against 262 in the
schematic.

3. Extracted ring
-----------------

Both configurations simulate the ring as Magic extracts it, with the
injector's replica on the schematic stages, whose wire estimates are the
extracted loads of section 1.2 (5.8 fF a tap, 3.9 fF an inner node). The
table below gives the ring bench in the sign-off run of a local ``.ci/run``
of commit 8123f61 (the same figures as 9174fed), with the second cut's extraction for comparison (tt, on
d2e1858).

====================================  ==========  ======  =======  =======  =======
Figure                                Second cut  tt      ss_hot   ss_cold  ff_cold
====================================  ==========  ======  =======  =======  =======
Fine LSB (ps)                         12.92       8.77    12.50    11.07    6.43
Lap spread (%)                        1.8         0.18    2.18     1.22     0.45
Line error (LSB)                      12.3        0.78    0.00     0.99     1.06
Gap of the widest pulse (stages)      10.38       6.41    9.37     8.09     2.95
Code of a zero input                  0           7       7        12       7
====================================  ==========  ======  =======  =======  =======

At ss_hot the five conversions past the first lap took 48, 68, 88, 108 and
128 stages, exactly 20 stages for every 250 ps, so the line error is 0.

A first run of the ring bench on this cut, with the replica stages still
carrying the schematic's earlier estimates (5 fF and 8 fF) and, in the ring
configuration, no wire estimates at all, stopped at 140.6 ns at tt with a
time step too small. Pulse-shrinking ring, section 4, gives the cause and
the fix in the deck. A copy of that deck with gear integration
(``/work/runs/ly_ring_tt_diag``) gave 8.74 ps and a zero-input code of 2,
because the replica of that configuration carried no wiring.

4. Failures
-----------

Sections 4.1 to 4.6 were met in the first cut, 4.7 to 4.13 in the second
and 4.14 to 4.21 in the third.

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
   The met3 pad of a via on the tap 15 wire overlapped the via pad of the
   tap 16 wire in the same lane. Two clear devices then fell in parallel and
   were merged. An overlap on one layer is no DRC error.
Fix
   The crossing was moved to a free stretch. The third cut crosses only in
   met2 under met3.

4.6 met3 area
~~~~~~~~~~~~~

Symptom
   KLayout m3.6 and Magic met3.6 (area under 0.24 um2) at the end of the
   wire that closes the loop.
Cause
   The met3 between two vias was only 0.05 um long, 0.18 um2 with the pads.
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
   poly.2 in both decks at the in gate contact.
Cause
   The contact pad ended 35 nm below the point where the line widens to the
   pfet length, which left a notch narrower than 0.21 um between pad and
   wide line.
Fix
   The lines widen inside the pad, or at least 0.21 um past it.

4.9 LVTN too close to the standard gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic lvtn.3b (spacing between FET and LVTN in S/D direction under
   0.415 um) at ``xbip``, ``xbin`` and ``xcl``. KLayout's deck has no such
   rule.
Cause
   The runs shared with the low-Vt devices were 0.37 um long.
Fix
   A run between a low-Vt and a standard gate is at least 0.60 um.

4.10 met1 area of single pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   m1.6 in both decks at the in, out and inj pads and the lap output.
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

4.14 Inner contact near the vdd column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   li.3 in both decks between the gate contact of the inner node inverter
   and the vdd contact column of ``xpt``.
Cause
   The column stood in the middle of the 0.60 um run, 0.166 um diagonally
   from the li1 pad of the contact below it.
Fix
   The column stands 0.18 um from the ``xpt`` gate.

4.15 xp2t tie near the xpt diffusion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic licon.14 and licon.9 + psdm.5a at the vss tie of the first
   ``xp2t`` line.
Cause
   The ``xpt`` fingers are 0.465 um taller than the ``xp2t`` fingers, and
   their diffusion ran to 0.075 um from the ``xp2t`` line, beside the tie
   below the ``xp2t`` finger.
Fix
   The run between ``xpt`` and ``xp2t`` is 0.49 um, and the ``xpt``
   diffusion stops 0.28 um into it.

4.16 xp2 contact near the xcl diffusion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic poly.4 and licon.14 at the right gate contact of the ``xp2`` lines.
Cause
   The raised ``xcl`` diffusion ran to 0.075 um from the ``xn2`` line, up
   beside the contact.
Fix
   ``xcl`` reaches 0.40 um into its run with ``xn2``.

4.17 n-well of the next cell over the out node inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   Magic diff/tap.9 (n-diffusion to n-well under 0.34 um) at every cell
   boundary of the ring.
Cause
   The out node inverter nfet stood at the height of the ``xcl`` top, 0.19 um
   under the n-well that the next cell carries down to its first gate's
   pfets.
Fix
   The out node inverter nfet is level with the other nfets' top.

4.18 npc between cells
~~~~~~~~~~~~~~~~~~~~~~

Symptom
   KLayout npc.1 (width under 0.27 um) at every cell boundary of the ring.
Cause
   The npc bands over the channel ran to the cell edges at different
   heights, and the bands of two neighbours met in a 0.19 um neck.
Fix
   The bands end 0.23 um past the outer contacts.

4.19 LVTN and n-well at the step between the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   KLayout lvtn.2 and Magic diff/tap.8 after the fix of 4.15.
Cause
   The LVTN and n-well steps between the two gates still followed the old
   end of the ``xpt`` diffusion.
Fix
   Both follow the end of the ``xpt`` diffusion, and the two LVTN boxes
   overlap.

4.20 psdm at the ends of the vss rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   psd.5a at both ends of the three vss rails of the ring, 6 markers.
Cause
   The p-tap of a vss rail runs to the cell edges so that neighbours join,
   and its psdm ended at the same edges. The tap at the end of a row had no
   psdm past it.
Fix
   The psdm of a vss rail runs 0.125 um past both cell edges.

4.21 npc at the xp2t gate tie
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   licon.15 at the licon of the left xp2t gate tie, once in every stage.
Cause
   The npc boxes changed at the left edge of the xp2t line, which the
   licon centred on that 0.35 um line passes by 0.09 um, and the box to the
   left ends below the tie.
Fix
   The step between the two npc boxes lies 0.1 um left of that licon.

5. Earlier cuts
---------------

The second cut (commit 816efc3) drew the stage of the first sizing, one
finger a device (pull-up stacks 2.125 um and 1.89 um), in a 5.49 um slot
with the same floorplan. Its taps carried 3.17 to 3.76 fF and its inner
nodes 2.51 to 2.61 fF, and its ring cell was 90.29 x 18.96 um. Its ring
bench at tt (``/work/runs/layout2_ring_tt``) gave a fine LSB of 12.92 ps, a
gap of 10.38 stages and a zero code of 0, because the injector's replica
stages carried none of the ring's wiring.

The first cut (commit efbc3ea) placed the stages in two columns of 16 rows
and joined them by met3 lanes 16.5 um long. Its taps carried 7.8 to 8.8 fF,
and its ring bench at tt detected only two conversions past the first lap,
so the figures of that run were read by hand (fine LSB about 22.7 ps). Its
ring cell was 46.00 x 145.40 um.
