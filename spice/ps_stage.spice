* ----------------------------------------------------------------------------
* ps_stage.spice      Asymmetric inverter pair of the shrinking ring
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.
* The leading edge (xn1, xp2) is one LSB slower than the trailing edge
* (xp1, xn2). Widths and nfet lengths were fitted in the full ring with the
* detector flip-flops attached, because their loads add a lead-trail
* difference of their own. Do not resize the stage in a bare chain. The
* LSB is most sensitive to xp2. Its width was trimmed from 0.755 to 0.715
* um to set the LSB of the second and later laps (see doc/notes/ring.rst);
* 5 nm of width moves the tt LSB by about 0.5 ps.

.subckt ps_stage in out inner clear vdd vss

* first gate, inner = not in
* The gate is the entry NOR with its second input tied off, so that
* stage 0 matches the other stages in delay and in the load on its input.
* strong pull-up stack, fast rise of inner on the trailing edge
xpt   mid   vss   vdd   vdd   sky130_fd_pr__pfet_01v8  w=2.125 l=0.15  ad=0.616 as=0.616 pd=4.83  ps=4.83
xp1   inner in    mid   vdd   sky130_fd_pr__pfet_01v8  w=2.125 l=0.15  ad=0.616 as=0.616 pd=4.83  ps=4.83
* weak pull-down, slow fall of inner on the leading edge
xn1   inner in    vss   vss   sky130_fd_pr__nfet_01v8  w=0.86  l=0.185 ad=0.249 as=0.249 pd=2.30  ps=2.30
* always off, the twin of the inj nfet in ps_entry
xnt   inner vss   vss   vss   sky130_fd_pr__nfet_01v8  w=0.86  l=0.185 ad=0.249 as=0.249 pd=2.30  ps=2.30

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
