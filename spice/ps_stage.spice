* ----------------------------------------------------------------------------
* ps_stage.spice      Asymmetric inverter pair of the shrinking ring
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.
* The shrink is made by the pfets. Both pull-ups are two-high stacks of the
* same low-Vt device, so the lead-trail difference is a width ratio that
* follows the stage delay over the corners. The nfets are low-Vt too, which
* keeps the slow leading-edge slew from adding an nfet part at 1.62 V, and
* their widths are balanced so that the nfet lead-trail difference stays
* within 2 ps at every corner (doc/notes/ring.rst). The LSB falls by 0.5 ps
* at ff_cold and about 1 ps at ss_hot for every 10 nm added to the xp2 stack.

.subckt ps_stage in out inner out_b inner_b clear vdd vss

* first gate, inner = not in
* The gate is the entry NOR with its second input tied off, so that
* stage 0 matches the other stages in delay and in the load on its input.
* strong pull-up stack, fast rise of inner on the trailing edge
xpt   mid   vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2.125 l=0.35  ad=0.616 as=0.616 pd=4.83 ps=4.83
xp1   inner in    mid   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2.125 l=0.35  ad=0.616 as=0.616 pd=4.83 ps=4.83
* pull-down, leading edge; 0.23 um length sets the stage delay for the loop
xn1   inner in    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.70  l=0.23  ad=0.203 as=0.203 pd=1.98 ps=1.98
* always off, the twin of the inj nfet in ps_entry
xnt   inner vss   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.70  l=0.23  ad=0.203 as=0.203 pd=1.98 ps=1.98

* second gate, out = not inner
* weak pull-up stack, slow rise of out on the leading edge
xp2t  mid2  vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.89  l=0.35  ad=0.548 as=0.548 pd=4.36 ps=4.36
xp2   out   inner mid2  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.89  l=0.35  ad=0.548 as=0.548 pd=4.36 ps=4.36
* pull-down, trailing edge; sized against xn1 for a zero nfet part
xn2   out   inner vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.645 l=0.23  ad=0.187 as=0.187 pd=1.87 ps=1.87

* clear
* 0.84 um holds a tap under 0.25 V against a fully on xp2 stack, so even a
* ring filled at power-up or by a stuck pulse empties; 0.42 um left it at
* 0.5 to 0.66 V, where the next stage conducts
xcl   out   clear vss   vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* node inverters
* Minimum devices: the only load on a ring node besides the next gate and
* the clear device. Flip-flops and counters hang behind them, so their
* state-dependent input capacitance never reaches the ring.
xbin  inner_b inner vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbip  inner_b inner vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbon  out_b   out   vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbop  out_b   out   vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
