PS ring layout
==============

1. Design
---------

The PS ring is drawn by ``layout/ps_ring.py``, a gdstk script that ``make
layout`` runs. It writes ``build/gds/ps_stage.gds``, ``build/gds/ps_entry.gds``
and ``build/gds/ps_ring.gds``, in which the ring places the two stage cells
as subcells. Every device of ``spice/ps_stage.spice``, ``spice/ps_entry.spice``
and ``spice/ps_ring.spice`` is drawn with the schematic's width, length and
threshold type, including the node inverters, the clear devices, the lap
gates and the dummy loads.

.. figure:: ../ps_ring_layout.png

   The drawn ring (``make layout-plot``), stage 0 at the top left.

The stage cell is a single row between a vss rail (bottom) and a vdd rail
(top), each over its own tap strip. The nfets sit in a row above the vss
rail and the pfets in the n-well below the vdd rail, and the two rows are
joined through a channel of up to seven met2 tracks. The first gate, the
second gate, the node inverters and the clear device follow each other from
left to right. The low-Vt devices of the two gates share one LVTN area,
which stops 1.2 um short of the gates of the standard-Vt node inverters.
Gates tied to vss are contacted below the nfet row and strapped to the rail
in li1. ``ps_entry``
is the same cell with the tied-off gates driven from the ``inj`` track and
the input track named ``loop``.

The table below gives the cells and their sizes (bounding box, wells and
implants included).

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

1.1 Floorplan
~~~~~~~~~~~~~

The ring has two columns of 16 rows at a pitch of 9.0 um. Stage k and stage
k+16 share a row, with column B the mirror image of column A about the
centre line. In each column the stages run down the even rows (stages 0 to
7) and come back up the odd rows (stages 8 to 15), so consecutive stages are
two rows apart. Odd rows are flipped, so neighbouring rows share their
rails and n-wells. The dummy loads of each stage sit on the outer side of
its row and the stage on the inner side, and the ``tapb`` and ``innerb``
tracks end at the inner edge of the column. A flip-flop placed on the centre
line of row r therefore sees ``tapb`` k, ``innerb`` k and ``tapb`` k+16 over
wires of the same shape on both sides.

The vdd and vss rails of all rows are joined by two met2 straps in the gap
between the columns. ``clear`` runs down one met3 lane in each column and
the two lanes are joined above the top row.

1.2 Ring wires
~~~~~~~~~~~~~~

Each inter-stage wire is a met3 lane from the ``out`` track of one stage to
the ``in`` track of the next, two lanes for each column. Four wires would be
shorter than the others: the turn at the bottom of a column (tap 7 and tap
23), which joins two neighbouring rows, and the two wires that cross between
the columns (tap 15 and tap 31, the latter closing the loop). The turns get
a met4 detour and the crossings a met4 run whose length makes up the
difference. The drawn length between the two vias is the same for all 32
wires, as ``python3 layout/ps_ring.py --lengths`` prints. The table below
gives the wires and their extracted capacitance (all coupling included,
Magic, ``signoff extract signoff/ps_ring.toml ps_ring``).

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

The capacitance of a tap node includes its ``out`` and ``in`` tracks inside
the two stages. Note that equal drawn lengths still leave the tap 7 and tap
23 wires 6% lighter than the mean (met4 has less capacitance per um than
met3) and the crossing wires 5% heavier.

2. Checks
---------

DRC and LVS are run by ``signoff run signoff/ps_ring.toml --only
drc,lvs,pex``: KLayout's deck of the PDK and Magic's full rules for DRC, and
Magic with netgen on the flattened layout for LVS. The table below gives
the result on the present script.

==========  ===================  ======================  ================
Cell        DRC (both decks)     LVS                     Wiring (fF)
==========  ===================  ======================  ================
ps_stage    no violation         12 devices, 8 ports     17.7
ps_entry    no violation         12 devices, 9 ports     18.3
ps_ring     no violation         672 devices, 70 ports   877.4
==========  ===================  ======================  ================

Antenna and density rules are not run. The planted fault
(``tests/faults/layout_contact.patch``) leaves out the via that lands the
tap 4 wire on stage 5, which splits tap 4 into two nets, and LVS of
``ps_ring`` fails on it (``signoff run signoff/ps_ring.toml --only faults``).

Magic computes junction areas from the drawn diffusion. Every source and
drain run is 0.8 um long, against the 0.29 um that the schematics assume, so
the extracted ring carries larger junctions than its schematic. For
example, ``xp1`` has ad = 1.7 um2 extracted against 0.616 um2 in the
schematic. Supply-tied runs that Magic merges across a row carry the whole
merged area on one device, which has no effect because no voltage ever
appears across them. Device sizes in the schematics are unchanged. The
wire estimates (``cwi``, ``cwo`` and the 1 fF on each node inverter output)
were removed from the three schematics, because LVS refuses ideal
capacitors and the extraction now holds the real wiring.

3. Extracted ring
-----------------

The ring bench was run once on the extraction at tt (``signoff sim
signoff/ps_ring.toml ring --corner tt --out /work/runs/layout_ring_tt``), on
commit efbc3ea. Every conversion completed, but the bench's post script
gave no figure: it fits the LSB over conversions that clear the first lap,
and only two of the eight did (``only 2 conversions cleared the first lap,
three are needed``). The ring's own figures were therefore read from the
same waveform with the post script's functions, the fit taken over the five
conversions that detected past stage 0. They are not a sign-off result.

The table below compares them with the schematic's figures at tt.

=================================  ==========  ==================
Figure                             Schematic   Extracted, by hand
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

The conversions of 0, 100 and 250 ps all detected at stage 0, and those of
0.5 to 1.5 ns took 9, 20, 31, 42 and 53 stages, exactly 11 stages for each
250 ps. The drawn ring misses the fine_lsb row (5 to 14 ps) at tt for two
reasons.

- The stage is 68% slower than in the schematic. A tap node carries
  8.3 fF of wiring on average against the schematic's 0.5 fF, and its
  junctions are about three times the schematic's. Of the 8.3 fF of tap 5,
  2.3 fF is to vss, about 1.7 fF to the two taps of the other lane in the
  same column (0.8 um apart over 16 um), 0.9 fF each to ``tapb`` 5 and
  ``innerb`` 6 (neighbouring met2 tracks, 0.2 um apart), and 0.6 fF to
  ``inner`` 5. Because the shrink is a width ratio of pull-ups, it grows
  with the load as the stage delay does, and the LSB rose from 8.9 to
  22.7 ps.
- The injector's replica of sixteen stages is still the schematic
  ``ps_stage``, which is now faster than half of the extracted loop. The
  offset that it adds is then short of the detection threshold, so small
  inputs detect at once and the zero code falls from 7 to 0.

The tap-to-tap delays follow the wire capacitances of section 1.2: the
delays through the tap 7 and tap 23 wires are about 3 ps shorter than the
mean and those through the crossing wires about 3 ps longer.

4. Failures
-----------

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
   The estimates were removed.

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
