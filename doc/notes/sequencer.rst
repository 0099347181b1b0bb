==========================
Sequencer: design failures
==========================

Each entry gives the symptom, its cause and the fix, for failures met while
the sequencer and its co-simulation were brought up (Icarus smoke test and
a transistor-free ngspice deck).

1. Ports wider than 32 bits in d_cosim
======================================

Symptom
   Inputs landed on the wrong bits: clk appeared on bit 9 and the upper
   bits stayed high-impedance.
Cause
   The Icarus side of d_cosim holds each Verilog port in one 32-bit word.
Fix
   The co-simulation wrapper splits its 42 inputs and 44 outputs into ports
   of at most 32 bits. The deck still connects the nodes most significant
   bit first, in the order of the wrapper's table.

2. Two rising edges from one clock edge
=======================================

Symptom
   Reset was released one clock early (abort fell at 26 ns, not 31 ns).
Cause
   With separate low and high thresholds, ``adc_bridge`` passed each edge as
   0, x, 1, and Icarus took both steps as rising edges.
Fix
   Every input bridge has a single threshold at half the supply.

3. Code arithmetic too slow for 200 MHz
=======================================

Symptom
   A first synthesis and placement at the slow library corner showed
   -4.9 ns of slack.
Cause
   The multiply and add mapped to ripple chains, and the bank select sat in
   front of the decode.
Fix
   A stage that copies the bank first, a carry-save product, a fast final
   add, separate sum and code stages, and stage registers without load
   enables. That estimate (no clock tree, no routing, no derate) showed
   +0.01 ns; the flow with its 5% derate is not built yet.
