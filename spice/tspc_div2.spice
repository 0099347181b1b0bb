* ----------------------------------------------------------------------------
* tspc_div2.spice     TSPC divide-by-two with static reset
* ----------------------------------------------------------------------------

.subckt tspc_div2 clk rst q vdd vss

* Minimum devices divide above twice the fastest coarse ring rate, and keep the
* clock load on the tap small.

* input stage, n1 = not out while clk is low
xp1a    p1     out    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp1b    n1     clk    p1     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xn1     n1     out    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* precharge stage, n2 = not n1 after the rising clock
* rst holds n2 low, which in turn holds out high and n1 low, so every gate node is
* driven while rst is high. The series rst pfet avoids a fight with the precharge
* pfet when clk is low, and is doubled with it so the precharge stays fast.
xp2a    p2     rst    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xp2b    n2     clk    p2     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xn2a    n2     n1     x2     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xn2b    x2     clk    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xn2r    n2     rst    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* output stage, out = not n2 while clk is high
xp3     out    n2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xn3a    out    n2     x3     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xn3b    x3     clk    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* output inverter
xpq     q      out    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnq     q      out    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* wire estimates
cwn1    n1     vss  0.3f
cwn2    n2     vss  0.3f
cwout   out    vss  0.5f
cwq     q      vss  1f
.ends
