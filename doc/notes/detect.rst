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

The subcircuit is ``completion``, with the ports below in this order.

============================  =========  ==========================================
Port                          Direction  Function
============================  =========  ==========================================
``tap0`` to ``tap31``         in         ring stage outputs, one saff ``d`` each
``inner0`` to ``inner31``     in         ring inner nodes, one saff ``clk`` and ``db``
``abort``                     in         forces ``clear`` at once
``sample0`` to ``sample31``   out        1 when flip-flop j has detected
``done``                      out        OR of the samples
``clear``                     out        self-timed clear pulse
``vdd``, ``vss``              supply
============================  =========  ==========================================

2.2 Operation
~~~~~~~~~~~~~

Flip-flop j is clocked by ``inner(j)`` and compares ``tap(j+16)`` with
``inner(j+17)`` (indices modulo 32). Its set input is ``clear``, so every
flip-flop starts a conversion with q = 1. A flip-flop that finds the tap low
goes to q = 0, and its ``qb`` is buffered by two inverters to ``sample(j)``.
The ``q`` output carries a dummy inverter equal to the first buffer stage, so
the latch sees the same load on both sides.

``done`` is a four-level OR of the samples (eight NOR4, two NAND4, a NOR2
and an inverter). Every gate switches through a single device on the
detecting edge, and the series stacks only slow the falling edge of ``done``.
Because the OR tree follows the sample buffers, the sample of the first
flip-flop to resolve is stable about 0.2 ns (tt) before ``done`` rises.

``clear`` is built from ``done`` or ``abort`` through a five-stage delay line
of long-channel inverters and a three-stage driver. The line is asymmetric.
The devices that pass the request edge have L = 0.55 um and those that pass
the release edge have L = 0.25 um, so ``clear`` rises about 1 ns after
``done`` and falls about 0.7 ns after ``done`` has fallen (tt). ``abort``
also drives the final NOR directly, so ``clear`` follows it within a few
gate delays and stays high until the line has released. Because ``clear``
sets the flip-flops, ``done`` falls and the pulse ends by itself.

2.3 Sizing
~~~~~~~~~~

The sample buffers are 0.42/0.84 um then 0.64/1.28 um. The first NOR4 level
has 0.84 um nfets for a fast detecting edge and 1.68 um series pfets. The
clear driver tapers 1/2, 5/10 and 16/32 um into about 200 fF (48 clear nfets
of the rings, 32 saff set inputs, 20 logic inputs and 20 fF of wire).

2.4 Results
~~~~~~~~~~~

The following figures were measured with a testbench that drives the taps
and inner nodes through 1 kOhm from a model of the pulse-shrinking ring
(stage delay and LSB of the corner, pulse width 16 stages plus 20 LSB).
"saff to done" runs from the clock edge of the first flip-flop to detect.
That flip-flop always sees less than one LSB of overdrive, so the figure
includes a slow sense-amplifier decision.

@COMPLETION_TABLE@

3. Coarse ring
--------------

3.1 Ports
~~~~~~~~~

The subcircuit is ``coarse_ring``, with the ports below in this order.

===========  =========  =================================================
Port         Direction  Function
===========  =========  =================================================
``run``      in         ring runs while high
``stop``     in         ``resid_end``, freezes the ring
``tap0``     out        node 0 buffered, clocks DFF1 and the first divider
``tap1``     out        node 1 buffered, clocks DFF2
``cal_tap``  out        node 2 buffered, to the pulse former
``vdd``,     supply
``vss``
===========  =========  =================================================

3.2 Operation
~~~~~~~~~~~~~

Stage 0 is a NAND of ``en`` and node 14, with ``en = run and not stop``, and
stages 1 to 14 are inverters. While ``run`` is low every node is static with
node 0 high, so ``tap0`` idles high. The first rising edge of ``tap0`` comes
half a period after ``run`` rises. ``tap1`` rises half a period plus one
stage after ``tap0``, and ``cal_tap`` two stages after it. Every node drives
an identical two-inverter buffer, and the unused buffer outputs are left
open.

When ``stop`` rises, ``en`` falls and forces node 0 high. ``stop`` comes
from a ``tap1`` edge through DFF2, about a quarter period before the next
natural rising edge of node 0, so the forced and the natural rising edges
coincide closely and never make a runt. The nearest hazard, ``en`` falling
at a falling edge of node 0, is half a period away.

3.3 Results
~~~~~~~~~~~

The following figures include the hand-over pair and both dividers on the
taps (``benches`` are the scratch decks of the run folder).

@RING_TABLE@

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
gate. With the clock stopped, the dynamic nodes held their level for 300 ns
at ss 85 C and at tt (drift under 0.05 V), far longer than a conversion.

The following maximum frequencies were found with two dividers chained as
in the core (the second clocked by the inverse of the first output), a burst
of 13 clock edges from a driving inverter, and ``rst`` released 0.2 to 0.4
periods before the first rising edge.

@TSPC_TABLE@

5. Hand-over pair
-----------------

The subcircuit is ``handover`` with ports ``stop_c tap0 tap1 cal_set clear
resid_end vdd vss``. DFF1 samples ``stop_c`` (against a local inverse) on
each rising ``tap0`` edge and DFF2 samples DFF1 on each rising ``tap1``
edge. ``resid_end`` is q of DFF2 through a buffer skewed for its rising
edge. Both flip-flops are reset by ``clear``, and ``cal_set`` sets DFF1.

@HANDOVER_TABLE@

6. Failure notes
----------------

@FAILURES@
