* ----------------------------------------------------------------------------
* ps_entry.spice      Stage 0 of the shrinking ring with injection
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt ps_entry inj loop out inner out_b inner_b clear vdd vss

* first gate, inner = not (inj or loop)
* Same devices as the first gate of ps_stage. The inj pfet takes the place
* of the tied-on pfet at the supply end of the stack, and the inj nfet that
* of the tied-off nfet, so the loop path matches a ps_stage.
xpi   mid   inj   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12.75  l=0.35  ad=3.697 as=3.697 pd=26.08 ps=26.08
xpl   inner loop  mid   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12.75  l=0.35  ad=3.697 as=3.697 pd=26.08 ps=26.08
xnl   inner loop  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=1.218 as=1.218 pd=8.98 ps=8.98
xni   inner inj   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=1.218 as=1.218 pd=8.98 ps=8.98

* second gate, out = not inner
xp2t  mid2  vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=11.82  l=0.35  ad=3.428 as=3.428 pd=24.22 ps=24.22
xp2   out   inner mid2  vdd   sky130_fd_pr__pfet_01v8_lvt  w=11.82  l=0.35  ad=3.428 as=3.428 pd=24.22 ps=24.22
xn2   out   inner vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=4.2    l=0.25  ad=1.218 as=1.218 pd=8.98 ps=8.98

* clear
xcl   out   clear vss   vss   sky130_fd_pr__nfet_01v8  w=5.04   l=0.15  ad=1.462 as=1.462 pd=10.66 ps=10.66

* node inverters
xbin  inner_b inner vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbip  inner_b inner vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbon  out_b   out   vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbop  out_b   out   vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cwi   inner vss   5f
cwo   out   vss   8f
.ends
