* ----------------------------------------------------------------------------
* ps_entry.spice      Stage 0 of the shrinking ring with injection
* ----------------------------------------------------------------------------
* Ring devices are drawn as two fingers, and their junctions are those of the
* drawn runs: a run shared by two fingers is split between them. The node
* inverters use a 0.29 um run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt ps_entry inj loop out inner out_b inner_b clear vdd vss

* first gate, inner = not (inj or loop)
* Same devices as the first gate of ps_stage. The inj pfet takes the place
* of the tied-on pfet at the supply end of the stack, and the inj nfet that
* of the tied-off nfet, so the loop path matches a ps_stage.
xpia  mida  inj   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.669 as=1.689 pd=6.585 ps=6.975
xpib  midb  inj   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.669 as=1.513 pd=6.585 ps=6.865
xpla  inner loop  mida  vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.893 as=0.669 pd=6.655 ps=6.585
xplb  inner loop  midb  vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.375  l=0.35  ad=0.893 as=0.669 pd=6.655 ps=6.585
xnl   inner loop  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=0.651 as=0.798 pd=4.82  ps=4.96
xni   inner inj   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=0.651 as=1.827 pd=4.82  ps=6.00

* second gate, out = not inner
xp2ta mid2a vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.621 as=1.513 pd=6.12  ps=6.865
xp2tb mid2b vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.621 as=2.660 pd=6.12  ps=6.88
xp2a  out   inner mid2a vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.827 as=0.621 pd=6.19  ps=6.12
xp2b  out   inner mid2b vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.91   l=0.35  ad=0.827 as=0.621 pd=6.19  ps=6.12
xn2   out   inner vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=0.798 as=1.990 pd=4.96  ps=6.79

* clear
xcl   out   clear vss   vss   sky130_fd_pr__nfet_01v8      w=5.04   l=0.15  ad=0.706 as=1.208 pd=5.60  ps=6.46

* node inverters
xbin  inner_b inner vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbip  inner_b inner vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbon  out_b   out   vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbop  out_b   out   vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cwi   inner vss   3.9f
cwo   out   vss   5.8f
.ends
