Blocks at the crossings
=======================

1. Design
---------

Each block of the channel other than the ring stage has one short testbench
in ``benches/blocks/``. A testbench holds the block's subcircuit from
``spice/`` with the drivers that feed it in the core, sources behind 1 kOhm
with 20 or 30 ps edges, and the inputs of the blocks that follow it as
loads. ``make block-crossings`` runs every testbench at the four channel
corners and at twelve crossings of the supply, temperature, process and
passive ranges, two runs at a time, and prints one table per block.

``model/block_crossings.py`` writes each deck into its own folder under
``build/crossings/``, with the models, temperature and supply of the corner
after the title line, and runs ngspice on one thread. The models are the
transistor section of the PDK's combined library with its resistor and
capacitor parameter files replaced by the high or low ones, as the sign-off
command does, because the PDK pairs its passive corners with typical
transistors only. The corner list is shared with the ring stage table
(``make stage-crossings``). Every deck prints its figures as
``name = value`` lines. A run fails when its log holds a simulator error, a
failed operating point or measure, or when a figure is missing, printed
twice or cannot be read. The script then derives the figures that need the
coarse period of the same corner, checks the budgets of section 4 and
exits with an error if any run failed or any budget was missed.

2. Corners and crossings
------------------------

The table below lists the sixteen points. The crossings take the slow
corner at high supply and cold, the fast corner at low supply and hot, both
skewed corners at every end of the supply and temperature ranges, and the
slow and fast transistors with the opposite passive corner.

===============  =======  ==========  ================  ========
Point            Process  Supply (V)  Temperature (C)   Passives
===============  =======  ==========  ================  ========
tt               tt       1.80        27                typical
ss_hot           ss       1.62        85                high
ss_cold          ss       1.62        -20               high
ff_cold          ff       1.98        -20               low
ss_cold_high     ss       1.98        -20               high
ff_hot_low       ff       1.62        85                low
sf_cold_low      sf       1.62        -20               typical
sf_cold_high     sf       1.98        -20               typical
sf_hot_low       sf       1.62        85                typical
sf_hot_high      sf       1.98        85                typical
fs_cold_low      fs       1.62        -20               typical
fs_cold_high     fs       1.98        -20               typical
fs_hot_low       fs       1.62        85                typical
fs_hot_high      fs       1.98        85                typical
ss_hot_rc_low    ss       1.62        85                low
ff_cold_rc_high  ff       1.98        -20               high
===============  =======  ==========  ================  ========

No block holds a resistor or capacitor of the PDK, and the 1.8 V transistor
models read none of the passive parameters, so the two passive crossings
give the figures of ss_hot and ff_cold exactly. They are kept in the run to
show it.

3. Testbenches
--------------

The following table describes the six testbenches. Times are taken at
half the supply.

================  ==========================================================
Testbench         Circuit and stimulus
================  ==========================================================
``coarse_ring``   Coarse ring with the hand-over pair, both dividers and the
                  pulse former's calibration input on its nodes, ``run``
                  from the pulse former's driver. ``run`` is high for 14 ns
                  and falls, then rises again until a stop edge passes the
                  hand-over pair and ``resid_end`` stops the ring. The
                  period is the mean of tap0 edges 3 to 8. The count bits
                  are read half a period after tap0 edges 7 to 10, where
                  they must step through all four states.
``saff``          Two flip-flops as DFF1 and DFF2 of the hand-over pair,
                  clocked through the coarse ring's tap buffers. Clock to q
                  is taken with settled data. The clock of the second is
                  then moved by bisection (46 runs) to the delay at which
                  its q just rises, and its resolution time (clock to q) is
                  measured 30 ps to 100 fs later than that delay.
``tspc_div2``     Nine copies of the core's divider pair, each clocked
                  through a NAND gate by a burst of exactly 13 rising edges
                  at 1 to 8 GHz, the first 0.5 ns after the reset is
                  released. A copy divides when its clock, cnt0 and cnt1
                  rise 13, 7 and 3 times.
``clear_timer``   Completion detector and clear timer, with four ring
                  stages (the first with its input held high, as in a ring
                  filled by a stuck pulse), the clear gates of the other
                  stages and flip-flops, 20 logic inputs and 20 fF on
                  ``clear``. Flip-flop 0 detects, then ``abort`` holds for
                  10 ns. The run starts under ``abort``.
``pulse_former``  Pulse former behind the core's input buffers, loaded with
                  the injector's, coarse ring's, hand-over's and start
                  flag's inputs. A 1 ns input in mode F and clear, then
                  mode W with ``resid_end`` 1.13 ns after the stop, and
                  clear.
``injector``      Injector behind the pulse former's output buffers, loaded
                  with the ring's entry stage. A zero input (lead and trail
                  together), then a 1 ns input, each ended by clear. The
                  replica stage delay is taken on the rising edge from
                  replica node 4 to node 12.
================  ==========================================================

4. Budgets
----------

The script checks the limits below. The coarse period, the counter clock,
DFF2's quarter period and the re-arm time come from the budgets of the
architecture, the divider margin from the divider's sizing rule and the
stage level from that of the ring stage's clear device. The other checks
show that the block works.

================  ============================================  =============
Block             Check                                         Limit
================  ============================================  =============
coarse_ring       coarse period                                 at most 1.25 ns
coarse_ring       counter clock, 1/(4 T_c)                      at most 0.38 GHz
coarse_ring       count bits, edges after ``run`` falls and     0 errors, at
                  after ``resid_end`` rises, node swing once    most 1 edge,
                  stopped                                       0.05 V
saff              clock to q of DFF2                            T_c/4
tspc_div2         highest rate divided, over the count rate     at least 2
                  1/T_c
clear_timer       ``done`` to ``clear`` falling (re-armed)      at most 2.5 ns
clear_timer       a stuck stage held by ``clear``               at most 0.25 V
clear_timer       every stage and flip-flop reset, ``done``     before
                  fallen                                        ``clear`` ends
pulse_former      ``run`` in mode F, ``lead`` before the stop   under 0.1 VDD
                  in mode W
injector          both inputs reach ``inj`` and end             every figure
================  ============================================  =============

5. Results
----------

The tables below come from ``make block-crossings`` on commit 7d657cd
(96 runs, 2102 s of CPU, 17 min 38 s on two cores).

5.1 Coarse ring
~~~~~~~~~~~~~~~

The coarse ring runs, counts and stops at every point. The clock gap runs
from DFF1's clock to DFF2's.

===============  ========  ===============  ==============  ============  ===============  =====================
Corner           T_c (ps)  First edge (ps)  Clock gap (ps)  Count errors  Edges after run  Edges after resid_end
===============  ========  ===============  ==============  ============  ===============  =====================
tt               883       706              468             0             0                0
ss_hot           1240      1010             658             0             1                0
ss_cold          1243      1033             658             0             1                0
ff_cold          670       528              355             0             0                0
ss_cold_high     848       689              450             0             1                0
ff_hot_low       936       734              496             0             0                0
sf_cold_low      1099      899              580             0             1                0
sf_cold_high     760       608              402             0             1                0
sf_hot_low       1077      855              569             0             0                0
sf_hot_high      808       631              427             0             1                0
fs_cold_low      1031      846              547             0             1                0
fs_cold_high     737       592              391             0             0                0
fs_hot_low       1071      862              569             0             1                0
fs_hot_high      805       636              427             0             1                0
ss_hot_rc_low    1240      1010             658             0             1                0
ff_cold_rc_high  670       528              355             0             0                0
===============  ========  ===============  ==============  ============  ===============  =====================

The period stays between 670 ps (ff_cold) and 1243 ps (ss_cold), so the
channel corners bound it and every crossing lies inside. The slow limit of
1.25 ns holds with 7 ps to spare at ss_cold, and the counter clock reaches
0.373 GHz at ff_cold. The dividers read the right count at every point.
Once stopped, by ``run`` or by ``resid_end``, no ring node moved by more
than 0.1 mV.

The table above predates the hand-over rework (merge 9174fed), which moved
DFF1 and DFF2 to coarse nodes 6 and 14 and gave the ring two calibration
taps, and whose port changes the block bench missed until 8309782 (ngspice
read an empty netlist). On 8309782 the bench ran at the four channel
corners only, with the results in the table below. The clock gap is now
DFF1 to DFF2 on the reworked nodes, and every count is right.

=======  ========  ===============  ==============  ============  ===============  =====================
Corner   T_c (ps)  First edge (ps)  Clock gap (ps)  Count errors  Edges after run  Edges after resid_end
=======  ========  ===============  ==============  ============  ===============  =====================
tt       883       821              228             0             1                1
ss_hot   1240      1170             321             0             1                1
ss_cold  1243      1194             321             0             1                1
ff_cold  670       615              172             0             1                1
=======  ========  ===============  ==============  ============  ===============  =====================

5.2 Sense-amplifier flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives clock to q and qb with settled data, the resolution
time 10 ps, 1 ps and 100 fs past the balance point, and the local time
constant where the resolution time equals a quarter period. The last three
columns are the share of stop phases, spread evenly over one coarse period
and taken on both sides of the balance point, that leave DFF2 unresolved a
quarter period after its clock if its data could arrive at any phase,
that leave DFF1 unresolved at DFF2's clock, and that leave the pair
unresolved when their resolution times add.

===============  ======  =======  ==========  =========  ===========  ========  ========  ========  ========
Corner           q (ps)  qb (ps)  10 ps (ps)  1 ps (ps)  100 fs (ps)  tau (ps)  DFF2 (%)  DFF1 (%)  Pair (%)
===============  ======  =======  ==========  =========  ===========  ========  ========  ========  ========
tt               139     203      207         825        2439         166       2.09      0.58      0.32
ss_hot           216     318      441         1657       2814         176       3.40      0.95      0.46
ss_cold          217     316      379         1918       2906         128       2.75      0.95      0.52
ff_cold          94      135      119         390        1817         67        1.46      0.37      0.22
ss_cold_high     144     206      204         771        2326         154       2.24      0.60      0.32
ff_hot_low       137     204      213         889        2707         176       1.90      0.54      0.31
sf_cold_low      179     250      264         1500       2857         329       1.76      0.70      0.42
sf_cold_high     122     166      160         655        2327         112       2.00      0.57      0.32
sf_hot_low       172     243      291         1460       2858         93        2.35      0.77      0.44
sf_hot_high      126     174      182         982        2788         174       2.21      0.70      0.48
fs_cold_low      170     258      294         1332       2738         99        2.79      0.87      0.47
fs_cold_high     116     172      157         535        1922         102       2.08      0.51      0.25
fs_hot_low       179     275      332         1216       2673         120       3.18      0.77      0.39
fs_hot_high      128     192      196         977        2946         165       2.41      0.70      0.48
ss_hot_rc_low    216     318      441         1657       2814         176       3.40      0.95      0.46
ff_cold_rc_high  94      135      119         390        1817         67        1.46      0.37      0.22
===============  ======  =======  ==========  =========  ===========  ========  ========  ========  ========

Clock to q stays within a quarter period at every point (217 ps against
311 ps at ss_cold). Resolution does not follow a single exponential. Near
the late end of the aperture the side that had started to fall is cut off
by the data edge and floats, so the resolution time grows far faster than
the logarithm of the delay, and the local time constant ranges from 67 to
329 ps. With the figures of this bench the hand-over pair is still
unresolved a quarter period after DFF2's clock for about 0.52 % of stop
phases at ss_cold, and a code is then wrong by one coarse period. The
estimate takes the pair's resolution times as additive and the data of
DFF1 as the q output of a flip-flop, not ``stop_c``, so it is an estimate.
The nfet that bridges the input pair's source nodes, which narrowed DFF1's
window from about 3 ps to under 15 fs at tt in a local copy (completion
detector, coarse ring, divider and hand-over notes, section 5), is not in
``spice/saff.spice`` and was not run here.

5.3 TSPC divider
~~~~~~~~~~~~~~~~

The table below gives the highest burst rate that every copy up to it
divided, and that rate over the count rate 1/T_c of the same point. The
rates step by 0.5 to 2 GHz, so the true limit lies below the next rate.

===============  ================  ===============
Corner           Divides to (GHz)  Over count rate
===============  ================  ===============
tt               4                 3.53
ss_hot           2.5               3.10
ss_cold          2                 2.48
ff_cold          6                 4.02
ss_cold_high     3                 2.54
ff_hot_low       4                 3.75
sf_cold_low      2.5               2.75
sf_cold_high     4                 3.04
sf_hot_low       3                 3.23
sf_hot_high      4                 3.23
fs_cold_low      3                 3.09
fs_cold_high     4                 2.95
fs_hot_low       3                 3.21
fs_hot_high      4                 3.22
ss_hot_rc_low    2.5               3.10
ff_cold_rc_high  6                 4.02
===============  ================  ===============

The dividers keep at least 2.48 times the count rate at every point, the
least at ss_cold and at ss, 1.98 V, -20 C.

5.4 Clear timer
~~~~~~~~~~~~~~~

The table below gives times in ps from the clock of the detecting
flip-flop to ``done``, from ``done`` to ``clear``, the width of ``clear``,
``done`` to ``clear`` falling, the lowest level of the stuck stage while
``clear`` is high, ``clear`` to the flip-flop's sample falling, the time
left after the last reset, and ``abort`` to ``clear`` rising and falling.

===============  =============  =============  =====  ========  ========  ========  ======  ==============  =============
Corner           Clock to done  Done to clear  Width  Re-armed  Held (V)  saff set  Margin  Abort to clear  Abort release
===============  =============  =============  =====  ========  ========  ========  ======  ==============  =============
tt               449            1066           1373   2438      0.17      276       1097    244             667
ss_hot           684            1587           2015   3602      0.17      416       1599    348             958
ss_cold          694            1572           2077   3649      0.12      433       1644    353             968
ff_cold          315            735            973    1708      0.18      189       784     179             480
ss_cold_high     457            973            1350   2323      0.16      283       1067    243             650
ff_hot_low       449            1170           1403   2573      0.17      270       1133    255             687
sf_cold_low      571            1418           1837   3255      0.09      379       1459    301             860
sf_cold_high     376            856            1191   2047      0.12      245       946     210             575
sf_hot_low       538            1369           1715   3084      0.13      344       1371    290             824
sf_hot_high      386            946            1230   2176      0.17      246       984     220             608
fs_cold_low      555            1306           1637   2943      0.18      332       1305    292             779
fs_cold_high     380            843            1118   1962      0.23      227       891     208             549
fs_hot_low       573            1364           1672   3036      0.23      339       1333    300             807
fs_hot_high      410            963            1212   2175      0.29      244       968     226             604
ss_hot_rc_low    684            1587           2015   3602      0.17      416       1599    348             958
ff_cold_rc_high  315            735            973    1708      0.18      189       784     179             480
===============  =============  =============  =====  ========  ========  ========  ======  ==============  =============

Every flip-flop and ring stage is reset at least 780 ps before ``clear``
ends, and ``done`` falls while ``clear`` is high. Two budgets are missed.
From ``done`` to ``clear`` falling takes more than the 2.5 ns of the slot
budget at ss_hot and ss_cold (3.60 and 3.65 ns) and at every crossing at
1.62 V (2.57 to 3.26 ns), so at ss the 200 ns conversion is re-armed about
1.1 ns later than the 242 ns of the budget. At fs, 1.98 V, 85 C the clear
device holds the stuck stage at 0.29 V, over the 0.25 V that the stage's
sizing rule asks, and fs at -20 C and 1.98 V and at 85 C and 1.62 V come
within 0.02 V of it.

5.5 Pulse former
~~~~~~~~~~~~~~~~

The pulse former was changed after the runs of section 5 (stop enable, own
start hold and ``cal_hold``, design review section 6, U2 to U4). Its rows
below come from ``make block-crossings`` with ``--blocks coarse_ring
pulse_former`` on the working tree of 8309782. The table below gives times
in ps from ``start`` to ``lead``, from ``stop`` to ``trail`` and their
difference in mode F, ``start`` to ``busy`` and ``clear`` to ``lead``
falling in mode F, and in mode W ``start`` to ``run``, ``stop`` to
``stop_c`` and to ``lead``, ``resid_end`` to ``trail`` and ``clear`` to
``run`` falling.

===============  ======  =======  ======  ======  ===============  =====  ========  ======  =======  ==============
Corner           Lead F  Trail F  Skew F  Busy F  Clear to lead F  Run W  stop_c W  Lead W  Trail W  Clear to run W
===============  ======  =======  ======  ======  ===============  =====  ========  ======  =======  ==============
tt               541     544      3.0     481     356              487    486       560     155      322
ss_hot           811     815      4.4     724     540              723    734       836     232      488
ss_cold          851     855      4.0     772     540              764    778       878     234      484
ff_cold          382     383      1.8     339     247              344    340       395     113      224
ss_cold_high     562     566      4.3     510     358              503    515       583     160      326
ff_hot_low       535     537      2.2     467     358              484    471       550     153      324
sf_cold_low      716     718      2.3     636     442              654    637       740     192      397
sf_cold_high     476     478      2.6     425     299              431    426       493     134      270
sf_hot_low       661     664      2.6     579     431              599    583       682     183      388
sf_hot_high      481     484      2.3     425     314              432    427       497     138      284
fs_cold_low      657     660      2.9     590     436              589    598       676     188      393
fs_cold_high     451     454      2.9     405     298              403    411       467     133      272
fs_hot_low       668     671      3.3     591     456              596    602       687     193      414
fs_hot_high      483     486      2.9     429     327              428    436       499     143      300
ss_hot_rc_low    811     815      4.4     724     540              723    734       836     232      488
ff_cold_rc_high  382     383      1.8     339     247              344    340       395     113      224
===============  ======  =======  ======  ======  ===============  =====  ========  ======  =======  ==============

The pulse former works in both modes at every point. ``run`` stays low in
mode F, ``lead`` stays low until the stop in mode W, and every output falls
with ``clear``. The two clock inverters that let the stop enable settle add
about 100 ps to both paths at tt. The trailing path is now 1.8 to 4.4 ps
slower than the leading one, which the zero calibration takes out at each
corner.

The next table gives the cases of the stop enable, each followed by
``clear``: the peak of ``stop_c`` after a stop with no start and after a
stop 0.4 ns before its start, the delay from ``stop`` to ``stop_c`` for a
stop that comes with its start and for a stop after ``arm`` fell during the
conversion (ps), the least ``busy`` after a second start in that drain, and
the peaks of ``busy`` and ``stop_c`` for a start and a stop under
``cal_hold``.

===============  ==============  ==============  ===============  =============  =================  =============  ===============
Corner           Stray stop (V)  Early stop (V)  Stop with start  Stop in drain  Busy in drain (V)  Busy held (V)  stop_c held (V)
===============  ==============  ==============  ===============  =============  =================  =============  ===============
tt               0.0000          0.0000          486              486            1.80               0.0000         0.0000
ss_hot           0.0000          0.0000          733              734            1.62               0.0000         0.0000
ss_cold          0.0000          0.0000          778              778            1.62               0.0000         0.0000
ff_cold          0.0000          0.0000          341              341            1.98               0.0000         0.0000
ss_cold_high     0.0000          0.0000          515              515            1.98               0.0000         0.0000
ff_hot_low       0.0001          0.0001          471              471            1.62               0.0001         0.0000
sf_cold_low      0.0000          0.0000          638              638            1.62               0.0000         0.0000
sf_cold_high     0.0000          0.0000          426              426            1.98               0.0000         0.0000
sf_hot_low       0.0000          0.0000          583              583            1.62               0.0000         0.0000
sf_hot_high      0.0000          0.0000          427              427            1.98               0.0000         0.0000
fs_cold_low      0.0000          0.0000          598              598            1.62               0.0000         0.0000
fs_cold_high     0.0000          0.0000          411              411            1.98               0.0000         0.0000
fs_hot_low       0.0000          0.0001          602              602            1.62               0.0001         0.0000
fs_hot_high      0.0001          0.0001          436              436            1.98               0.0001         0.0000
ss_hot_rc_low    0.0000          0.0000          733              734            1.62               0.0000         0.0000
ff_cold_rc_high  0.0000          0.0000          341              341            1.98               0.0000         0.0000
===============  ==============  ==============  ===============  =============  =================  =============  ===============

A stray or early stop leaves ``stop_c`` below 0.1 mV at every point. A
stop that comes with its start, or one after ``arm`` fell, is taken as
fast as an ordinary stop, a second start in a drain leaves ``busy`` at the
supply, and ``cal_hold`` keeps both edges out. At tt a stop is still taken
up to about 80 ps before its start without delay, and 120 ps before it
with 48 ps of delay (scratch copies of the block bench with the stop moved,
not kept). At ff_cold a stop 120 ps early is no longer taken.

5.6 Injector
~~~~~~~~~~~~

The table below gives the delay from ``lead`` to ``inj``, the width of
``inj`` for a zero input at half supply, the replica's stage delay on the
rising edge, that width in replica stage delays, and the error of the
width added by the 1 ns input.

===============  ================  ===========  ==================  ===============  ===============
Corner           Lead to inj (ps)  Offset (ps)  Replica stage (ps)  Offset (stages)  Gain error (ps)
===============  ================  ===========  ==================  ===============  ===============
tt               262               2590         168.0               15.41            -0.01
ss_hot           379               3785         245.3               15.43            -0.03
ss_cold          391               3157         206.1               15.32            0.00
ff_cold          197               1864         121.1               15.39            0.01
ss_cold_high     264               2481         161.3               15.38            -0.01
ff_hot_low       266               2904         187.9               15.45            0.00
sf_cold_low      336               2778         182.0               15.26            -0.01
sf_cold_high     231               2223         145.0               15.34            0.00
sf_hot_low       314               3260         211.8               15.39            -0.04
sf_hot_high      234               2622         170.1               15.42            0.00
fs_cold_low      317               2762         179.2               15.41            0.00
fs_cold_high     221               2134         138.1               15.46            -0.01
fs_hot_low       320               3443         222.1               15.50            0.00
fs_hot_high      235               2665         171.7               15.52            -0.01
ss_hot_rc_low    379               3785         245.3               15.43            -0.03
ff_cold_rc_high  197               1864         121.1               15.39            0.01
===============  ================  ===========  ==================  ===============  ===============

The injector adds the input to its offset within 0.04 ps at every point.
The offset spans 15.26 to 15.52 replica stage delays, against 15.32 to
15.43 at the channel corners. Because the entry stage does not switch at
half supply, this width is not the one that the detector compares with
sixteen stages, and the offset margin that the ring sees was not measured
at the crossings.

6. Misses
---------

Every block works at every point. The table below lists the budgets that
were missed. The ring stage and the clear timer were not re-sized here.

============  ==========================  =================  ===============  ======
Block         Figure                      Points             Value            Limit
============  ==========================  =================  ===============  ======
clear_timer   ``done`` to re-armed        ss_hot, ss_cold,   3.60 to 3.65 ns  2.5 ns
                                          ss_hot_rc_low
clear_timer   ``done`` to re-armed        ff_hot_low,        2.57 to 3.26 ns  2.5 ns
                                          sf_cold_low,
                                          sf_hot_low,
                                          fs_cold_low,
                                          fs_hot_low
clear_timer   stuck stage held at         fs_hot_high        0.29 V           0.25 V
============  ==========================  =================  ===============  ======

The hand-over pair's unresolved share at ss_cold (section 5.2) has no
limit in the architecture and is listed as a figure.

7. Not run
----------

The completion detector was run only inside the clear timer's testbench,
with one flip-flop detecting, and the hand-over pair's output buffer only
inside the coarse ring's testbench. The whole channel ran at two
fs crossings only (pulse-shrinking ring notes, section 2.2), and the ring
abort with a full ring was not run at fs, 1.98 V, 85 C, where the clear
device holds a stuck stage highest.
