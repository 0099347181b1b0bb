* ----------------------------------------------------------------------------
* ps_entry.spice      Stage 0 of the shrinking ring with injection
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt ps_entry inj loop out inner out_b inner_b clear vdd vss

* first gate, inner = not (inj or loop)
* Same devices as the first gate of ps_stage. The inj pfet takes the place
* of the tied-on pfet at the supply end of the stack, and the inj nfet that
* of the tied-off nfet, so the loop path matches a ps_stage.
xpi   mid   inj   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2.125 l=0.35  ad=0.616 as=0.616 pd=4.83 ps=4.83
xpl   inner loop  mid   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2.125 l=0.35  ad=0.616 as=0.616 pd=4.83 ps=4.83
xnl   inner loop  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.70  l=0.23  ad=0.203 as=0.203 pd=1.98 ps=1.98
xni   inner inj   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.70  l=0.23  ad=0.203 as=0.203 pd=1.98 ps=1.98

* second gate, out = not inner
xp2t  mid2  vss   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.89  l=0.35  ad=0.548 as=0.548 pd=4.36 ps=4.36
xp2   out   inner mid2  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.89  l=0.35  ad=0.548 as=0.548 pd=4.36 ps=4.36
xn2   out   inner vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.645 l=0.23  ad=0.187 as=0.187 pd=1.87 ps=1.87

* clear
xcl   out   clear vss   vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* node inverters
xbin  inner_b inner vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbip  inner_b inner vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbon  out_b   out   vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbop  out_b   out   vdd vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
