* ----------------------------------------------------------------------------
* saff_bridge.spice   Sense-amplifier flip-flop with bridged sense nodes
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt saff_bridge d db clk set rst q qb vdd vss

* precharge while clk is low
xpc1  outn  clk   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2  outp  clk   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc3  nx    clk   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc4  ny    clk   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair and tail
* 0.84 um pair: small load on the ring taps, resolves in under one stage delay
xmd   nx    d     tail  vss   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdb  ny    db    tail  vss   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail tail  clk   vss   vss   sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58

* bridge between the sense nodes
* A stop that arrives just after clk cuts the discharge path of the side that
* had started to fall, which then floats and nearly stops regenerating. The
* minimum device keeps both sides on the tail while clk is high, and is too
* weak to hide a data difference.
xbr   nx    clk   ny    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* regenerative pair
xnn   outn  outp  nx    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88
xnp   outp  outn  ny    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88
xpn   outn  outp  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp   outp  outn  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* forced states
* Set and reset pull a sense node, not the latch, so the forced state
* survives when clk is already high and the amplifier does not re-evaluate.
* 1 um beats a 0.42 um precharge device when clk is low.
xset  outn  set   vss   vss   sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xrst  outp  rst   vss   vss   sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58

* NAND latch, q = 1 when d > db at the rising clock
xq1   q     outn  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.55 l=0.15  ad=0.16  as=0.16  pd=1.68 ps=1.68
xq2   q     qb    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.55 l=0.15  ad=0.16  as=0.16  pd=1.68 ps=1.68
xq3   q     outn  nq    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88
xq4   nq    qb    vss   vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88
xb1   qb    outp  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.55 l=0.15  ad=0.16  as=0.16  pd=1.68 ps=1.68
xb2   qb    q     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.55 l=0.15  ad=0.16  as=0.16  pd=1.68 ps=1.68
xb3   qb    outp  nb    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88
xb4   nb    q     vss   vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88

* wire estimates
cwn   outn  vss   0.5f
cwp   outp  vss   0.5f
cwq   q     vss   0.5f
cwb   qb    vss   0.5f
.ends
