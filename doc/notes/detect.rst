Completion detector, coarse ring, divider and hand-over
=======================================================

1. Design
---------

Four blocks surround the pulse-shrinking ring. The completion detector
watches the ring with 32 sense-amplifier flip-flops, raises ``done`` when the
pulse has shrunk to half the loop delay and then clears the channel with a
self-timed pulse. In mode W the gated coarse ring counts periods from the
start event through two chained TSPC dividers, and the hand-over pair stops
it and ends the residue on a tap edge that follows the stop event. Every
block is a transistor-level subcircuit in ``spice/`` and uses the flip-flop
of ``spice/saff.spice`` where a flip-flop is needed.

The figures below come from ngspice 45 with the sky130A models at the four
corners of the project (tt 1.80 V 27 C, ss 1.62 V 85 C and -20 C, ff 1.98 V
-20 C). The testbenches drive every input through 1 kOhm or a driving
inverter with 30 to 40 ps edges.

2. Completion detector
----------------------

2.1 Ports
~~~~~~~~~

The detector is split in two subcircuits. ``completion`` holds the
flip-flops and the OR tree, and ``clear_timer`` (ports ``done abort clear vdd
vss``) makes the clear pulse. The ports of ``completion`` are listed below in
their order.

============================  =========  ============================================
Port                          Direction  Function
============================  =========  ============================================
``tapb0`` to ``tapb31``       in         inverted taps, one saff ``clk`` and ``db``
``innerb0`` to ``innerb31``   in         inverted inner nodes, one saff ``d``
``clear``                     in         sets every flip-flop to q = 1
``sample0`` to ``sample31``   out        1 when flip-flop j has detected
``done``                      out        OR of the samples
``vdd``, ``vss``              supply
============================  =========  ============================================

2.2 Operation
~~~~~~~~~~~~~

Flip-flop j is clocked by ``tapb(j)``, which rises with the trailing edge at
tap j, and compares ``innerb(j+17)`` with ``tapb(j+16)`` (indices modulo 32).
All three come from the ring's node inverters, so the flip-flops never load
a ring node. Its set input is ``clear``, so every
flip-flop starts a conversion with q = 1. A flip-flop that finds the tap low
goes to q = 0, and its ``qb`` is buffered by two inverters to ``sample(j)``.
The ``q`` output carries a dummy inverter equal to the first buffer stage, so
the latch sees the same load on both sides.

``done`` is a four-level OR of the samples (eight NOR4, two NAND4, a NOR2
and an inverter). Every gate switches through a single device on the
detecting edge, and the series stacks only slow the falling edge of ``done``.
Because the OR tree follows the sample buffers, the sample of the first
flip-flop to resolve is stable about 0.2 ns (tt) before ``done`` rises.

In ``clear_timer``, ``clear`` is made from ``done`` or ``abort`` through a
five-stage delay line of long-channel inverters and a three-stage driver.
The line is asymmetric. The devices that pass the request edge have L = 0.55
um and those that pass the release edge have L = 0.25 um, so ``clear`` rises
about 1 ns after ``done`` and falls about 0.7 ns after ``done`` has fallen
(tt). ``abort`` also drives the final NOR directly, so ``clear`` follows it
within a few gate delays and stays high until the line has released. Because
``clear`` sets the flip-flops, ``done`` falls and the pulse ends by itself.

2.3 Sizing
~~~~~~~~~~

The sample buffers are 0.42/0.84 um then 0.64/1.28 um. The first NOR4 level
has 0.84 um nfets for a fast detecting edge and 1.68 um series pfets. The
clear driver tapers 1/2, 5/10 and 16/32 um into about 200 fF (48 clear nfets
of the rings, 32 saff set inputs, 20 logic inputs and 20 fF of wire).

2.4 Results
~~~~~~~~~~~

The testbench drives the taps and inner nodes through 1 kOhm from a model of
the pulse-shrinking ring (stage delay and LSB of the corner, pulse width 16
stages plus 20 LSB), with the clear timer and the loads of ``clear`` in
place. The table below gives the results. "saff to sample" and "saff to
done" run from the clock edge of the first flip-flop to detect. That
flip-flop sees less than one LSB of overdrive, so both include a slow
sense-amplifier decision. "clear width" is taken at half supply, "clear
edge" from 10 to 90 %, and "abort to clear" from ``abort`` rising to
``clear`` rising.

=======  ========  ========  ========  ========  ==========  ========  ========
Corner   saff to   saff to   done to   clear     done fall   clear     abort
         sample    done      clear     width     to clear    edge      to clear
=======  ========  ========  ========  ========  ==========  ========  ========
tt       308 ps    498 ps    1.06 ns   1.43 ns   0.68 ns     82 ps     223 ps
ss_hot   591 ps    847 ps    1.58 ns   2.08 ns   0.97 ns     102 ps    313 ps
ss_cold  497 ps    773 ps    1.57 ns   2.13 ns   0.98 ns     107 ps    314 ps
ff_cold  205 ps    347 ps    0.74 ns   1.01 ns   0.49 ns     67 ps     166 ps
=======  ========  ========  ========  ========  ==========  ========  ========

At every corner ``clear`` was a single pulse, ``done`` fell while it was
high, and no sample was set after it fell. The boundary flip-flop (the last
one whose tap was still high, or the first one low) resolves slowly because
its input changes while it evaluates. At tt that flip-flop was number 3,
which resolved after flip-flop 4 but still before ``done`` rose.

3. Coarse ring
--------------

3.1 Ports
~~~~~~~~~

The subcircuit is ``coarse_ring``, with the ports below in this order.

================  =========  ==================================================
Port              Direction  Function
================  =========  ==================================================
``run``           in         ring runs while high
``stop``          in         ``resid_end``, freezes the ring
``tap0``          out        node 0 buffered, clocks DFF1 and the first divider
``tap1``          out        node 1 buffered, clocks DFF2
``cal_tap``       out        node 2 buffered, to the pulse former
``vdd``, ``vss``  supply
================  =========  ==================================================

3.2 Operation
~~~~~~~~~~~~~

Stage 0 is a NAND of ``en`` and node 14, with ``en = run and not stop``, and
stages 1 to 14 are inverters. While ``run`` is low every node is static with
node 0 high, so ``tap0`` idles high. The first rising edge of ``tap0`` comes
half a period after node 0 first falls, which is 0.7 ns after ``run`` at tt
because the enable path and the tap buffer add about 0.27 ns. ``tap1`` rises
half a period plus one stage after ``tap0``, and ``cal_tap`` two stages
after it. Every node drives an identical two-inverter buffer, and the unused
buffer outputs are left open.

When ``stop`` rises, ``en`` falls and forces node 0 high. ``stop`` comes
from a ``tap1`` edge through DFF2 while node 0 is low, shortly before node 0
would rise by itself, so node 0 rises once either way and never makes a
runt. The nearest hazard, ``en`` falling at a falling edge of node 0, is
about half a period away.

3.3 Results
~~~~~~~~~~~

The ring was simulated with the hand-over pair and both dividers on its
taps, with ``stop`` driven by ``resid_end``.
Each row comes from one run with four stop phases spread over a period and
one run with ``cal_set`` high. "edges after stop" counts the rising edges of
``tap0`` after ``resid_end`` crosses half supply. In every run the dividers
held the total count of ``tap0`` edges modulo four, and ``tap0`` stayed
still until the end of the run.

=======  =======  ==========  ===========  ===========  ===========  ===========
Corner   T_c      first tap0  tap0 to      tap1 to      edges after  stop to
                  after run   tap1         resid_end    stop         last edge
=======  =======  ==========  ===========  ===========  ===========  ===========
tt       876 ps   705 ps      453 ps       211 ps       1            193 ps
ss_hot   1236 ps  1001 ps     640 ps       321 ps       1            262 ps
ss_cold  1240 ps  1021 ps     639 ps       326 ps       1            259 ps
ff_cold  664 ps   532 ps      342 ps       145 ps       1            156 ps
=======  =======  ==========  ===========  ===========  ===========  ===========

The period misses the targets of 0.5 ns at tt and 0.95 ns at ss by a wide
margin. A bare ring of fifteen inverters without any buffer load already
oscillates at 0.76 to 0.81 ns at tt, so the stage count sets the limit. The
same subcircuit with fewer stages gave the periods below (same sizes and
loads, taps at nodes 0, 1 and 2).

======  ========  ========  ========  ========
Stages  tt        ff_cold   ss_hot    ss_cold
======  ========  ========  ========  ========
15      0.876 ns  0.664 ns  1.236 ns  1.240 ns
11      0.647 ns  0.490 ns  0.913 ns  0.916 ns
9       0.533 ns  0.403 ns  0.752 ns  0.754 ns
7       0.418 ns  0.316 ns  0.591 ns  0.593 ns
======  ========  ========  ========  ========

With nine stages the ring runs of tt and ss_hot still showed one ``tap0``
edge after ``stop``, but that edge came only 38 ps (tt) and 28 ps (ss_hot)
after ``resid_end``. The total count does not depend on it, because ``en``
then falls close to a rising edge of node 0 and both pull the node the same
way.

4. TSPC divider
---------------

The subcircuit is ``tspc_div2`` with ports ``clk rst q vdd vss``. It is a
positive-edge TSPC flip-flop with its output fed back to its input and an
output inverter. While ``rst`` is high the nfet on the precharge node holds
it low, which holds the output stage high and the input stage low, so every
gate node is driven and ``q`` = 0 for any level of ``clk``. A series pfet
blocks the precharge path during reset to avoid a static fight. Releasing
``rst`` changes no gate node, so ``q`` keeps still until the first rising
clock edge, which sets it to 1.

Internal stack nodes between two off devices can float, but they drive no
gate. With the clock stopped after a burst, the dynamic nodes held their level
for 300 ns at ss 85 C (drift under 0.03 V), far longer than a conversion.

The following maximum frequencies were found with two dividers chained as
in the core (the second clocked by the inverse of the first output), a burst
of 13 clock edges from a driving inverter, and ``rst`` released 0.2 to 0.4
periods before the first rising edge.

=======  ================  ================  ===============
Corner   divides at        fails at          first clk to q
=======  ================  ================  ===============
tt       4.0 GHz           4.5 GHz           105 ps
ss_hot   2.6 GHz           2.8 GHz           162 ps
ss_cold  2.4 GHz           2.6 GHz           166 ps
ff_cold  6.0 GHz           6.5 GHz           76 ps
=======  ================  ================  ===============

Every failure was in the second divider. The required 2.7 GHz at ff_cold
and 1.1 GHz at ss therefore have a margin of at least two.

5. Hand-over pair
-----------------

The subcircuit is ``handover`` with ports ``stop_c tap0 tap1 cal_set clear
resid_end vdd vss``. DFF1 samples ``stop_c`` (against a local inverse) on
each rising ``tap0`` edge and DFF2 samples DFF1 on each rising ``tap1``
edge. ``resid_end`` is q of DFF2 through a buffer skewed for its rising
edge. Both flip-flops are reset by ``clear``, and ``cal_set`` sets DFF1.

The timing of the pair was measured inside the ring runs above, and the
aperture of DFF1 with stop edges stepped across a ``tap0`` edge. S - E is
the delay from ``tap0`` to ``stop_c``, both at half supply. DFF1 still
catches a stop edge that comes up to 31 ps (tt) or 50 ps (ss_hot) after the
tap edge, because its inputs are compared for as long as the sense nodes are
discharging.

=======  ==========  ===============  ===============  =====================
Corner   tap0 to q1  resolved within  resolved within  window slower than
                     (clean)          (abs(S-E) < 10)  T_c/2 + one stage
=======  ==========  ===============  ===============  =====================
tt       138 ps      232 ps           237 ps           S - E = 27.9 to 31 ps
ss_hot   213 ps      354 ps           358 ps           S - E = 42 to 50 ps
ss_cold  213 ps      -                -                -
ff_cold  92 ps       -                -                -
=======  ==========  ===============  ===============  =====================

Near the far end of the aperture DFF1 resolves slowly, because the input
changes after the clock edge and cuts the discharge path of the side that
had started to fall. That side then floats at mid-supply and regeneration
nearly stops. The window in which DFF1 is still unresolved at the ``tap1``
edge is about 3 ps wide at tt and 8 ps at ss_hot, which is 0.35 % and
0.65 % of the stop phases. An nfet of 0.42 um between the two source nodes
of the saff input pair (gate on ``clk``) keeps both sides connected to the
tail. In a local copy of the saff it narrowed that window to less than
15 fs at tt and about 0.3 ps at ss_hot. The change belongs to
``spice/saff.spice`` and has not been made.

6. Failure notes
----------------

The following failures were met and fixed while the blocks were sized.

``completion`` had no supply in its testbench
    Every node inside the detector stayed at 0 V. With a parameter ``vdd``
    defined, ngspice 45 replaces a node named ``vdd`` on an instance line of
    more than 100 nodes by the parameter, so the supply port of the
    subcircuit was left open. ``completion`` has 101 nodes. A resistor-divider
    test subcircuit showed the same limit (100 nodes work, 101 fail). The
    testbench names its supply ``vpwr``. The clear timer now sits in its own
    subcircuit, which leaves ``completion`` with 100 nodes.

``resid_end`` came 250 ps after ``tap1`` at tt
    The q output of the saff rises slowly through its NAND latch and a
    symmetric two-inverter buffer added another 110 ps. The buffer is now
    skewed for the rising edge (0.84/0.42 um then 0.5/3 um), which gives
    211 ps.

``clear`` came 2.8 ns after ``done`` and lasted 3.3 ns at tt
    The first delay line had five symmetric inverters with L = 1 um, about
    0.5 ns each, and its release delay came on top of the slow falling edge
    of ``done``. The line is now asymmetric (L = 0.55 um on the request
    edge, 0.25 um on the release edge).

TSPC clock-to-q grew close to the maximum frequency at ss
    With two minimum series pfets the precharge node did not recover in
    half a period, and the first-edge delay rose from 155 to 237 ps at
    2.4 GHz (ss_cold). The precharge pair is 0.84 um.

The divider testbench stopped with a time step too small
    Two breakpoints of a piecewise-linear source were rounded to the same
    0.1 ps. The sources are written with 0.01 ps resolution.

A generated netlist reused an instance name
    The dummy load on q and a NOR4 pfet were both called ``xpd0``. The
    dummies are now ``xpy0`` to ``xpy31``.
