* ----------------------------------------------------------------------------
* ps_entry.spice      Stage 0 of the shrinking ring with injection
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt ps_entry inj loop out inner clear vdd vss

* first gate, inner = not (inj or loop)
* Same devices as the first gate of ps_stage. The inj pfet takes the place
* of the tied-on pfet at the supply end of the stack, and the inj nfet that
* of the tied-off nfet, so the loop path matches a ps_stage.
xpi   mid   inj   vdd   vdd   sky130_fd_pr__pfet_01v8  w=2.125 l=0.15  ad=0.616 as=0.616 pd=4.83  ps=4.83
xpl   inner loop  mid   vdd   sky130_fd_pr__pfet_01v8  w=2.125 l=0.15  ad=0.616 as=0.616 pd=4.83  ps=4.83
xnl   inner loop  vss   vss   sky130_fd_pr__nfet_01v8  w=0.86  l=0.185 ad=0.249 as=0.249 pd=2.30  ps=2.30
xni   inner inj   vss   vss   sky130_fd_pr__nfet_01v8  w=0.86  l=0.185 ad=0.249 as=0.249 pd=2.30  ps=2.30

* second gate, out = not inner
* weak pull-up, slow rise of out on the leading edge
xp2   out   inner vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.715 l=0.15  ad=0.207 as=0.207 pd=2.01  ps=2.01
* strong pull-down, fast fall of out on the trailing edge
xn2   out   inner vss   vss   sky130_fd_pr__nfet_01v8  w=0.575 l=0.19  ad=0.167 as=0.167 pd=1.73  ps=1.73

* clear
* 0.42 um overpowers xp2 and empties the ring in 0.3 to 0.6 ns
xcl   out   clear vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* wire estimate
cwi   inner vss   0.5f
.ends
