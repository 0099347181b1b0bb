Hand-over, guard and calibration
================================

1. Design
---------

In mode W the coarse ring (``spice/coarse_ring.spice``) starts at ``start``
and the hand-over pair (``spice/handover.spice``) passes the stop to the fine
ring. DFF1 samples ``stop_c`` on node 6 of the fifteen-stage ring, and DFF2
samples DFF1 on node 14, eight stage delays (about a quarter period) later.
DFF2's buffered output, ``resid_end``, is the trailing edge of the fine pulse
and also lowers the ring's enable. The count bits are clocked by node 4.
Stage 0 is the NAND of the enable and node 14, so with the enable low every
even node idles high and every odd node low. The table below gives the tapped
nodes, with their rising edges counted in stage delays from the enable's rise.

========  ===================  ==================================================
Node      Rising edges         Use
========  ===================  ==================================================
4         20, 50, 80, ...      count bit 0 (``tspc_div2``), falls at 35, 65, ...
6         22, 52, 82, ...      DFF1 clock
7         8, 38, 68, ...       calibration stop, through the pulse former
11        12, 42, 72, ...      calibration gate
14        30, 60, 90, ...      DFF2 clock
========  ===================  ==================================================

A stop that DFF1 takes at its edge in period j (22 + 30j) is passed by DFF2
at 30 + 30j. The enable then falls about twelve stage delays later, while
node 4 is low between its falling edge at 35 + 30j and its rising edge at
50 + 30j. Once the enable is low, stage 0 is held high, and the wave that this
starts raises node 4 before its own rising edge would have come. Node 4 thus
rises exactly once more whichever flip-flop delay moved the enable inside
that low phase, and the count is j + 2. A late DFF1 or DFF2 output only
lengthens the residue, which the fine ring measures.

The residue runs from the guard g, for a stop taken exactly at a DFF1 edge,
to g plus one period. g is the eight stage delays from DFF1's clock to
DFF2's, plus DFF2's clock-to-output time, the output buffer and the pulse
former's trail path, less the lead path.

DFF1 is a ``saff_bridge`` (``spice/saff_bridge.spice``), the sense-amplifier
flip-flop of ``spice/saff.spice`` with one 0.42 um nfet from ``nx`` to ``ny``
gated by ``clk``. A stop that arrives just after the clock edge cuts the
discharge path of the side that had started to fall. Without the bridge that
side floats near mid-supply and regeneration nearly stops, which matters now
that DFF2 samples DFF1 a quarter period after its clock instead of half a
period. DFF2, the calibration flip-flops and the 32 completion flip-flops are
plain ``saff`` instances.

2. Calibration
--------------

Calibration converts a zero input twice. In both conversions DFF1 never
samples. It is held by its reset until a force signal rises, and by its set
from then on. The stop (the fine pulse's lead) comes from node 7 through the
pulse former. Its edge reaches ``stop_c`` about when DFF1's clock rises, so
the stop has the timing of a real stop taken exactly at a DFF1 edge, and the
two residues are the guard and the guard plus one period. Because DFF1 is
forced, that stop cannot fall into DFF1's aperture.

The force is ``cal_set`` and (``early`` or ``gate``). ``early`` is a ``saff``
clocked by ``arm`` that takes ``cal_set``, so it is high when ``cal_set``
was already high at the rise of ``arm``. ``gate`` is a ``saff`` clocked by
node 11 that takes ``cnt0`` or ``gate``. Node 11's first edge (12) comes
before count bit 0 rises and its second (42) while it is high, so ``gate``
rises between DFF2's first edge (30) and its second (60) and holds until
``clear``. DFF1's reset is ``clear`` or (``cal_zero`` and not force). The
sequencer orders the two conversions as follows.

============  ===============================  =================  =========  ==========
Conversion    ``cal_set``                      DFF1 set           DFF2 edge  Residue
============  ===============================  =================  =========  ==========
A             rises with ``cal_zero``          at node 11's 42    60         g + T_c
B             rises in CAL_WAIT_B, before arm  from the start     30         g
============  ===============================  =================  =========  ==========

K is fine_A - fine_B + 1, as before, and fine_B is kept as the guard code.
K holds at the temperature and supply at which it was taken (the coarse
period spans 98.9 fine codes at ss_hot and 111.7 at ss_cold), so the channel
must be calibrated again, by a range change, after either has moved.

3. Code
-------

The mode W code is assembled as

    code = offset + (count - 1) x K + guard - fine

with offset 64, count the number of rising edges of node 4, guard fine_B
and fine the conversion's fine code. The count node rises once before
DFF1's first edge in every conversion (at 20), which the -1 removes, so a
stop just before a DFF1 edge (residue g, fine = guard) and one just after
it (count one higher, fine about K - 1 higher) code one LSB apart. Without
the offset a zero input codes about 2 at tt, and the offset keeps it clear
of zero at every corner. Raw coarse and fine codes are still reported.

4. Benches
----------

The hand-over benches run outside CI from ``mk/handover.mk``, which writes
``build/handover/handover.toml`` with the channel's locked limits, library
and options. The targets are listed below. ``HANDOVER_OUT`` sets the run
folder (``build/handover/runs`` by default).

================  ==================================  ==========================================
Target            Deck and corners                    Figures
================  ==================================  ==========================================
``handover``      ``benches/handover.sp``,            coarse period, enable fall against the
                  tt, ss_hot, ff_cold                 count node's edges, DFF1-to-DFF2 spacing,
                                                      guard, calibration residues
``aperture``      ``benches/handover_aperture.sp``,   stop window that DFF1 leaves unresolved
                  tt, ss_hot                          at DFF2's clock
``stop-sweep``    ``benches/stop_sweep.sp``,          fourteen mode W codes after calibration,
                  tt, ss_hot                          their steps and the boundary step
================  ==================================  ==========================================

``benches/handover.sp`` holds the pulse former, the coarse ring, the
hand-over pair and both count bits, wired as in ``tdc_core``, and runs three
mode W conversions at different stop phases and then the two calibration
conversions in the sequencer's order. ``benches/handover.py`` reads its
waveforms. A margin is the time from the count node's last edge before the
enable falls to that fall (after), or from the fall to the edge half a
period after that last edge (before), in periods. The guard is the residue
less the time by which ``stop_c`` led the DFF1 edge that took it, averaged
over the three conversions, and the calibration shift is the short
calibration residue less that guard.

``benches/handover_aperture.sp`` holds the coarse ring and the hand-over pair
with its calibration inputs low. It finds the two stop times at which
q1 - qb1, at DFF2's clock crossing, equals plus and minus half the supply.
Each is found by bisection of the stop source's time, 20 steps over
400 ps and then 22 steps over 2 fs. The window between them, over the
period, is the share of stop phases for which DFF2 samples a DFF1 that has
not yet resolved. The bench also prints q1 - qb1 200 ps either side of the
window, which must be the two full outcomes.

``benches/stop_sweep.sp`` is the whole channel (``function`` and ``code_w``
wiring), calibrated from reset, with fourteen mode W conversions whose stop
moves by one step each: 55 ps at 1.98 V, 75 ps at 1.8 V and 100 ps at
1.62 V, so the thirteen steps span at least one coarse period at each
corner with each step under a tenth of it. ``benches/codes.py sweep``
matches results to starts, fails on any result that matches no start, and
prints the codes, K, the guard and the step figures. The configuration holds
them to the following rows.

=====================  ======================  ===================================
Row                    Figure                  Limit
=====================  ======================  ===================================
``sweep_rises``        ``step_min_lsb``        at least 1
``sweep_steps``        ``step_worst_lsb``      at most 4, worst step against mean
``sweep_span``         ``span_periods``        at least 1, code span over K
``sweep_step_size``    ``step_periods``        at most 0.1, mean step over K
``sweep_boundary``     ``boundary_error_lsb``  -1 to 1
=====================  ======================  ===================================

``boundary_error_lsb`` is the step across which the coarse count changes
less the mean of the other steps. It equals K less the fine codes that one
coarse period really spans at the boundary.

5. Results
----------

The hand-over bench was run with ``signoff sim`` on the circuit of commit
fd3d6a1, one corner at a time, on the schematics with estimated wire loads.
Its figures are given below, margins and spacing in coarse periods.

=================================  =======  =======  =======
Figure                             tt       ss_hot   ff_cold
=================================  =======  =======  =======
Coarse period T_c (ns)             0.878    1.236    0.662
Enable fall after count edge       0.242    0.278    0.212
Enable fall before count edge      0.258    0.222    0.288
DFF1 to DFF2 clock                 0.266    0.266    0.266
Guard g (ns)                       0.523    0.779    0.376
Short calibration residue (ns)     0.542    0.754    0.414
Long calibration residue (ns)      1.420    1.992    1.077
Calibration span (periods)         1.000    1.001    1.000
Calibration shift (ps)             +18      -25      +38
=================================  =======  =======  =======

The enable falls 0.21 to 0.29 periods from either edge of the count node.
Its delay after DFF2's clock is about twelve stage delays at tt, but the
flip-flops and buffers slow down more than the ring at ss_hot and less at
ff_cold, which moves the fall by about one stage delay either way. A quarter
period from both edges at all three corners would need that delay to track
the ring exactly, and the ring offers taps only every two stage delays.

The guard is a quarter period plus 0.30 ns at tt, 0.47 ns at ss_hot and
0.21 ns at ff_cold, and the residue reaches g + T_c: 1.42 ns at tt,
1.99 ns at ss_hot and 1.08 ns at ff_cold. With the half-period guard of the
first cut it reached about 0.23 ns (tt) to 0.33 ns (ss_hot) more. The
calibration residues lie within 38 ps (four LSB) of the guard and of the
guard plus one period.

The aperture bench was run with the configuration of ``make aperture``
(``signoff sim build/handover/handover.toml aperture --corner CORNER``) on
commit 293247d, and once at tt on an uncommitted copy of it whose DFF1 is a
plain ``saff``. Its run folders are ``/work/runs/ho_aperture_final_tt``,
``/work/runs/ho_aperture_final_ss_hot`` and ``/work/runs/ho_aperture_nobridge_tt``. The window is the stretch of stop times for which q1 - qb1
of DFF1 is within half the supply of zero when DFF2's clock crosses half the
supply. The flip point is ``stop_c`` after DFF1's clock.

=================================  ===========  ===============
Figure                             tt           tt, plain saff
=================================  ===========  ===============
Period (ns)                        0.876        0.876
DFF1 to DFF2 clock (ps)            233          234
Flip point (ps)                    10.2         12.8
Window (ps)                        4.86         7.01
Share of stop phases (%)           0.55         0.80
CPU time (s)                       287          215
=================================  ===========  ===============

The bridge narrows the window by about a third at tt. At ss_hot the search
did not apply. Even a stop 200 ps before the flip point left q1 - qb1 at
only 0.65 V when DFF2's clock crossed, 328 ps after DFF1's, because DFF1's
output is still rising then. The printed window (227 ps) was the search
bracket, and no share at ss_hot was measured. The bench now refuses to
print a window when either end of the search lacks a full outcome (checked at tt, not rerun at ss_hot). The
stop sweep at ss_hot, where DFF2 took every stop at the expected edge,
shows that DFF2 resolves such partial levels, so a criterion on DFF2's own
resolution is needed in place of half the supply.

A stop even 200 ps before the flip point leaves q1 - qb1 at only 1.42 V
when DFF2 samples at tt, because DFF1's NAND latch is still rising, so the
window counts the slow tail of every near-aperture stop, not only
metastable ones. The earlier figure of 0.35 % at tt (detector note) counted
DFF1's sense nodes at a clock half a period after DFF1's, and is not
comparable. A stop in the window does not by itself give a wrong code.
DFF2 then samples a partly resolved input and its output may come late,
which lengthens the residue. The count changes only when the enable falls
after node 14's next rising edge (60), which starts another cycle at
stage 0, so DFF2's output must be about 0.6 periods late. That rate was not
derived here, since no bench measures DFF2's time constant.

The stop sweep was run by ``make stop-sweep HANDOVER_OUT=/work/runs/ho_sweep``
on commit 293247d, tt and ss_hot side by side on two cores. Every row was
met at both corners. The codes are listed below with their raw coarse count
and fine code. Step k moves the stop by 75 ps at tt and 100 ps at ss_hot.

====  =================  =================
Step  tt code (c, f)     ss_hot code (c, f)
====  =================  =================
0     406 (5, 128)       315 (4, 137)
1     415 (5, 119)       323 (4, 129)
2     423 (5, 111)       331 (4, 121)
3     431 (5, 103)       340 (4, 112)
4     439 (5, 95)        348 (4, 104)
5     448 (5, 86)        356 (4, 96)
6     456 (5, 78)        364 (4, 88)
7     466 (5, 68)        373 (4, 79)
8     474 (6, 160)       381 (5, 176)
9     482 (6, 152)       391 (5, 166)
10    491 (6, 143)       400 (5, 157)
11    500 (6, 134)       408 (5, 149)
12    508 (6, 126)       416 (5, 141)
13    516 (6, 118)       424 (5, 133)
====  =================  =================

The figures of the sweep rows are given below.

==========================  =======  =======
Figure                      tt       ss_hot
==========================  =======  =======
K                           100      105
Guard (fine_B)              70       73
Mean step (LSB)             8.46     8.38
Least and greatest step     8, 10    8, 10
Worst step against mean     1.54     1.62
Boundary step error (LSB)   -0.50    -0.42
Code span over K            1.10     1.04
Mean step over K            0.085    0.080
CPU time of the run (s)     2210     2202
==========================  =======  =======

The boundary step (from step 7 to 8 at both corners) is 8 LSB against a
mean of the other steps of 8.5 (tt) and 8.4 (ss_hot), so K is within half
an LSB of the fine codes that the coarse boundary spans and the calibration
needed no mending.

The channel benches were run with ``signoff sim signoff/wrasse_tdc.toml
BENCH --corner CORNER --out /work/runs/ho_BENCH_CORNER``, one corner at a
time, on the schematics. The tt runs used the circuit of fd3d6a1 and a
sequencer without the code offset, which moves every mode W code by the
same 64 and no figure. The ss_hot and ff_cold runs used commit 293247d.
Every row that these benches print was met. ``model_agreement`` is not
measured, because the model does not exist yet. The CPU time is the user
time of the run.

==========================  ==============================  ====================  =========  =====
Corner and bench            Codes                           Figure                Row        CPU
==========================  ==============================  ====================  =========  =====
tt ``code_w``               36 308 1034 1974, K 100         0.489 LSB from line   met        992
tt ``function``             F 6 35 174, W 116 688           gain 1.0238, 33.7 ns  met        1065
ss_hot ``code_w``           86 290 831 1532, K 105          0.617 LSB from line   met        923
ss_hot ``function``         F 7 28 133, W 146 567           gain 1.0024, 39.1 ns  met        956
ff_cold ``code_w``          116 488 1481 2770, K 103        0.487 LSB from line   met        1142
ff_cold ``function``        F 4 42 233, W 225 1001          gain 1.0163, 31.4 ns  met        1150
==========================  ==============================  ====================  =========  =====

The 1.5 ns mode F input takes 39.1 ns at ss_hot, as on the ring of the
previous revision (39.2 ns). That row depends on the fine ring, not on the
hand-over.

Every run above used the second-cut PS ring. The hand-over was then merged
with the re-sized, extracted ring, and the sign-off run of a local
``.ci/run`` of commits 9174fed and 8123f61 met every channel row at the four corners
with both (figures in the README). The stop sweep ran again at tt on
8123f61 (``make stop-sweep SWEEP_CORNERS=tt``, 2070 s of one core). Its
codes, 413 to 525 with K = 102, rise at every step by 8 to 10 LSB, 1.39 LSB
at worst from their mean of 8.6, but the step at the coarse boundary is
1.5 LSB off K, over the 1 LSB of the ``sweep_boundary`` row, so the
calibration is to be mended (``case-calibration-span``). The hand-over and
aperture benches were not run again on that commit.

6. Design failures
------------------

Each entry gives the symptom, its cause and the fix.

6.1 Enable near the count node's rising edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   With the count on node 0, DFF1 on node 6 and DFF2 on node 14, the
   hand-over bench at tt put the enable's fall 0.375 periods after node 0's
   falling edge and only 0.125 periods before its rising edge.
Cause
   DFF2's clock-to-output time, the skewed output buffer and the enable gate
   take about twelve stage delays, not the eight that the node choice
   assumed.
Fix
   The count moved to node 4, whose edges come four stage delays after
   node 0's. DFF1 and DFF2 stay on nodes 6 and 14, a quarter period apart.

6.2 Calibration residue short of the guard
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   With the calibration stop on node 13, the short calibration residue was
   153 ps below the guard of a real boundary at tt.
Cause
   The pulse former's stop path from ``cal_tap`` through the AO22 and its
   flip-flop to ``stop_c`` takes about thirteen stage delays, not seven.
Fix
   The calibration stop comes from node 7, six stage delays earlier
   (+18 ps at tt).

6.3 Aperture search stalled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom
   The first bisection of the aperture bench stopped narrowing at about
   0.1 ps and ran on without end.
Cause
   ngspice's control language carries a value from one run to the next only
   as text of six significant digits, and the search held the stop's
   absolute time (about 1.4 ns). Vectors are also lost when a run opens a
   new plot.
Fix
   The stop is a base time plus a shift in picoseconds and a shift in
   attoseconds, each searched by a fixed number of bisection steps, and
   every value carried between runs is a variable.
