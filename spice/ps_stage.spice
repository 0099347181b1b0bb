* ----------------------------------------------------------------------------
* ps_stage.spice      Asymmetric inverter pair of the shrinking ring
* ----------------------------------------------------------------------------
* Ring devices are drawn as two fingers, and their junctions are those of the
* drawn runs: a run shared by two fingers is split between them. The node
* inverters use a 0.29 um run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.
* The shrink is made by the pfets. Both pull-ups are two-high stacks of the
* same low-Vt device, so the lead-trail difference is a width ratio that
* follows the stage delay over the corners. The nfets are low-Vt too, which
* keeps the slow leading-edge slew from adding an nfet part at 1.62 V, and
* their widths are balanced so that the nfet lead-trail difference stays
* within 1 ps at every corner (doc/notes/ring.rst). Every ring device is six
* times the width of the first cut's, because mismatch of the pull-up stacks
* set a per-stage shrink sigma of 33 to 40 % of the LSB there; at six times it
* is about 13 %, and the drawn wiring is a smaller part of every node. The
* LSB falls by about 0.5 ps at tt for every 10 nm a finger added to xp2.

.subckt ps_stage in out inner out_b inner_b clear vdd vss

* first gate, inner = not in
* The gate is the entry NOR with its second input tied off, so that
* stage 0 matches the other stages in delay and in the load on its input.
* strong pull-up stack, fast rise of inner on the trailing edge
xpta  mida  vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.669 as=1.689 pd=6.585 ps=6.975
xptb  midb  vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.669 as=1.513 pd=6.585 ps=6.865
xp1a  inner in    mida  vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.893 as=0.669 pd=6.655 ps=6.585
xp1b  inner in    midb  vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.893 as=0.669 pd=6.655 ps=6.585
* pull-down, leading edge; 0.25 um length holds the stage delay at
* ff_cold long enough for the loop
xn1   inner in    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=0.651 as=0.798 pd=4.82  ps=4.96
* always off, the twin of the inj nfet in ps_entry
xnt   inner vss   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=0.651 as=1.827 pd=4.82  ps=6.00

* second gate, out = not inner
* weak pull-up stack, slow rise of out on the leading edge
xp2ta mid2a vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.621 as=1.513 pd=6.12  ps=6.865
xp2tb mid2b vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.621 as=2.660 pd=6.12  ps=6.88
xp2a  out   inner mid2a vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.827 as=0.621 pd=6.19  ps=6.12
xp2b  out   inner mid2b vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.827 as=0.621 pd=6.19  ps=6.12
* pull-down, trailing edge; sized against xn1 for a zero nfet part
xn2   out   inner vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=0.798 as=1.990 pd=4.96  ps=6.79

* clear
* 0.84 um a 1.97 um finger of the xp2 stack holds a tap under 0.25 V against
* the stack fully on, so even a ring filled at power-up or by a stuck pulse
* empties; half that width left it at 0.5 to 0.66 V, where the next stage
* conducts
xcl   out   clear vss   vss   sky130_fd_pr__nfet_01v8      w=5.04   l=0.15  ad=0.706 as=1.208 pd=5.60  ps=6.46

* node inverters
* Minimum devices: the only load on a ring node besides the next gate and
* the clear device. Flip-flops and counters hang behind them, so their
* state-dependent input capacitance never reaches the ring.
xbin  inner_b inner vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbip  inner_b inner vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbon  out_b   out   vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbop  out_b   out   vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
* Wiring of the drawn ring, which the injector's replica stages carry too
cwi   inner vss   3.9f
cwo   out   vss   5.8f
.ends
