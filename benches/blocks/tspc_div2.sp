wrasse-tdc tspc_div2 block bench: two chained dividers at nine clock rates
* ----------------------------------------------------------------------------
* tspc_div2.sp        Divider pair counting a 13-edge burst at each rate
* ----------------------------------------------------------------------------

.include ../../spice/tspc_div2.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Every copy is the core's count pair on its own clock. The clock idles high
* like the coarse ring's count node, and a NAND gate lets exactly 13 rising
* edges through. The first comes 0.5 ns after the reset is released, about
* as soon as the coarse ring's first edge after run at ff_cold, and the
* enable falls while the clock is already high. After the burst cnt0 must
* have risen 7 times and cnt1 3 times.
.param edge    = 20p
.param t_rel   = 1n
.param t_burst = 1.5n
.param t_end   = 15.5n

.param per_1g0 = {1n/1.0}
.param per_1g5 = {1n/1.5}
.param per_2g0 = {1n/2.0}
.param per_2g5 = {1n/2.5}
.param per_3g0 = {1n/3.0}
.param per_4g0 = {1n/4.0}
.param per_5g0 = {1n/5.0}
.param per_6g0 = {1n/6.0}
.param per_8g0 = {1n/8.0}

vdd     vdd      0  {vdd}
vss     vss      0  0
vrun    run_s    0  pwl(0 0 {t_rel - edge} 0 {t_rel} {vdd})
rrun    run_s    run_r  1k

* count_rst, the core's inverter on run
xrsp    count_rst  run_r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrsn    count_rst  run_r  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* 1 GHz
vp_1g0   p_1g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_1g0} {edge} {edge} {0.5*per_1g0 - edge} {per_1g0})
ve_1g0   e_1g0s   0  pwl(0 0 {t_burst - 0.6*per_1g0} 0 {t_burst - 0.6*per_1g0 + edge} {vdd}
+  {t_burst + 12.25*per_1g0} {vdd} {t_burst + 12.25*per_1g0 + edge} 0)
rp_1g0   p_1g0s   p_1g0   1k
re_1g0   e_1g0s   e_1g0   1k
xgpa_1g0 clk_1g0  p_1g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_1g0 clk_1g0  e_1g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_1g0 clk_1g0  p_1g0   g_1g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_1g0 g_1g0    e_1g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_1g0  clk_1g0  vss  2f
xb0_1g0  clk_1g0  count_rst  c0_1g0  vdd vss  tspc_div2
xibp_1g0 c0b_1g0  c0_1g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_1g0 c0b_1g0  c0_1g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_1g0  c0b_1g0  count_rst  c1_1g0  vdd vss  tspc_div2
xl0n_1g0 vss  c0_1g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_1g0 vdd  c0_1g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_1g0 vss  c1_1g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_1g0 vdd  c1_1g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 1.5 GHz
vp_1g5   p_1g5s   0  pulse(0 {vdd} {t_burst - 0.5*per_1g5} {edge} {edge} {0.5*per_1g5 - edge} {per_1g5})
ve_1g5   e_1g5s   0  pwl(0 0 {t_burst - 0.6*per_1g5} 0 {t_burst - 0.6*per_1g5 + edge} {vdd}
+  {t_burst + 12.25*per_1g5} {vdd} {t_burst + 12.25*per_1g5 + edge} 0)
rp_1g5   p_1g5s   p_1g5   1k
re_1g5   e_1g5s   e_1g5   1k
xgpa_1g5 clk_1g5  p_1g5   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_1g5 clk_1g5  e_1g5   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_1g5 clk_1g5  p_1g5   g_1g5    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_1g5 g_1g5    e_1g5   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_1g5  clk_1g5  vss  2f
xb0_1g5  clk_1g5  count_rst  c0_1g5  vdd vss  tspc_div2
xibp_1g5 c0b_1g5  c0_1g5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_1g5 c0b_1g5  c0_1g5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_1g5  c0b_1g5  count_rst  c1_1g5  vdd vss  tspc_div2
xl0n_1g5 vss  c0_1g5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_1g5 vdd  c0_1g5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_1g5 vss  c1_1g5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_1g5 vdd  c1_1g5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 2 GHz
vp_2g0   p_2g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_2g0} {edge} {edge} {0.5*per_2g0 - edge} {per_2g0})
ve_2g0   e_2g0s   0  pwl(0 0 {t_burst - 0.6*per_2g0} 0 {t_burst - 0.6*per_2g0 + edge} {vdd}
+  {t_burst + 12.25*per_2g0} {vdd} {t_burst + 12.25*per_2g0 + edge} 0)
rp_2g0   p_2g0s   p_2g0   1k
re_2g0   e_2g0s   e_2g0   1k
xgpa_2g0 clk_2g0  p_2g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_2g0 clk_2g0  e_2g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_2g0 clk_2g0  p_2g0   g_2g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_2g0 g_2g0    e_2g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_2g0  clk_2g0  vss  2f
xb0_2g0  clk_2g0  count_rst  c0_2g0  vdd vss  tspc_div2
xibp_2g0 c0b_2g0  c0_2g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_2g0 c0b_2g0  c0_2g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_2g0  c0b_2g0  count_rst  c1_2g0  vdd vss  tspc_div2
xl0n_2g0 vss  c0_2g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_2g0 vdd  c0_2g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_2g0 vss  c1_2g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_2g0 vdd  c1_2g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 2.5 GHz
vp_2g5   p_2g5s   0  pulse(0 {vdd} {t_burst - 0.5*per_2g5} {edge} {edge} {0.5*per_2g5 - edge} {per_2g5})
ve_2g5   e_2g5s   0  pwl(0 0 {t_burst - 0.6*per_2g5} 0 {t_burst - 0.6*per_2g5 + edge} {vdd}
+  {t_burst + 12.25*per_2g5} {vdd} {t_burst + 12.25*per_2g5 + edge} 0)
rp_2g5   p_2g5s   p_2g5   1k
re_2g5   e_2g5s   e_2g5   1k
xgpa_2g5 clk_2g5  p_2g5   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_2g5 clk_2g5  e_2g5   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_2g5 clk_2g5  p_2g5   g_2g5    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_2g5 g_2g5    e_2g5   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_2g5  clk_2g5  vss  2f
xb0_2g5  clk_2g5  count_rst  c0_2g5  vdd vss  tspc_div2
xibp_2g5 c0b_2g5  c0_2g5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_2g5 c0b_2g5  c0_2g5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_2g5  c0b_2g5  count_rst  c1_2g5  vdd vss  tspc_div2
xl0n_2g5 vss  c0_2g5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_2g5 vdd  c0_2g5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_2g5 vss  c1_2g5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_2g5 vdd  c1_2g5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 3 GHz
vp_3g0   p_3g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_3g0} {edge} {edge} {0.5*per_3g0 - edge} {per_3g0})
ve_3g0   e_3g0s   0  pwl(0 0 {t_burst - 0.6*per_3g0} 0 {t_burst - 0.6*per_3g0 + edge} {vdd}
+  {t_burst + 12.25*per_3g0} {vdd} {t_burst + 12.25*per_3g0 + edge} 0)
rp_3g0   p_3g0s   p_3g0   1k
re_3g0   e_3g0s   e_3g0   1k
xgpa_3g0 clk_3g0  p_3g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_3g0 clk_3g0  e_3g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_3g0 clk_3g0  p_3g0   g_3g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_3g0 g_3g0    e_3g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_3g0  clk_3g0  vss  2f
xb0_3g0  clk_3g0  count_rst  c0_3g0  vdd vss  tspc_div2
xibp_3g0 c0b_3g0  c0_3g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_3g0 c0b_3g0  c0_3g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_3g0  c0b_3g0  count_rst  c1_3g0  vdd vss  tspc_div2
xl0n_3g0 vss  c0_3g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_3g0 vdd  c0_3g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_3g0 vss  c1_3g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_3g0 vdd  c1_3g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 4 GHz
vp_4g0   p_4g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_4g0} {edge} {edge} {0.5*per_4g0 - edge} {per_4g0})
ve_4g0   e_4g0s   0  pwl(0 0 {t_burst - 0.6*per_4g0} 0 {t_burst - 0.6*per_4g0 + edge} {vdd}
+  {t_burst + 12.25*per_4g0} {vdd} {t_burst + 12.25*per_4g0 + edge} 0)
rp_4g0   p_4g0s   p_4g0   1k
re_4g0   e_4g0s   e_4g0   1k
xgpa_4g0 clk_4g0  p_4g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_4g0 clk_4g0  e_4g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_4g0 clk_4g0  p_4g0   g_4g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_4g0 g_4g0    e_4g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_4g0  clk_4g0  vss  2f
xb0_4g0  clk_4g0  count_rst  c0_4g0  vdd vss  tspc_div2
xibp_4g0 c0b_4g0  c0_4g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_4g0 c0b_4g0  c0_4g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_4g0  c0b_4g0  count_rst  c1_4g0  vdd vss  tspc_div2
xl0n_4g0 vss  c0_4g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_4g0 vdd  c0_4g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_4g0 vss  c1_4g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_4g0 vdd  c1_4g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 5 GHz
vp_5g0   p_5g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_5g0} {edge} {edge} {0.5*per_5g0 - edge} {per_5g0})
ve_5g0   e_5g0s   0  pwl(0 0 {t_burst - 0.6*per_5g0} 0 {t_burst - 0.6*per_5g0 + edge} {vdd}
+  {t_burst + 12.25*per_5g0} {vdd} {t_burst + 12.25*per_5g0 + edge} 0)
rp_5g0   p_5g0s   p_5g0   1k
re_5g0   e_5g0s   e_5g0   1k
xgpa_5g0 clk_5g0  p_5g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_5g0 clk_5g0  e_5g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_5g0 clk_5g0  p_5g0   g_5g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_5g0 g_5g0    e_5g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_5g0  clk_5g0  vss  2f
xb0_5g0  clk_5g0  count_rst  c0_5g0  vdd vss  tspc_div2
xibp_5g0 c0b_5g0  c0_5g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_5g0 c0b_5g0  c0_5g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_5g0  c0b_5g0  count_rst  c1_5g0  vdd vss  tspc_div2
xl0n_5g0 vss  c0_5g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_5g0 vdd  c0_5g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_5g0 vss  c1_5g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_5g0 vdd  c1_5g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 6 GHz
vp_6g0   p_6g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_6g0} {edge} {edge} {0.5*per_6g0 - edge} {per_6g0})
ve_6g0   e_6g0s   0  pwl(0 0 {t_burst - 0.6*per_6g0} 0 {t_burst - 0.6*per_6g0 + edge} {vdd}
+  {t_burst + 12.25*per_6g0} {vdd} {t_burst + 12.25*per_6g0 + edge} 0)
rp_6g0   p_6g0s   p_6g0   1k
re_6g0   e_6g0s   e_6g0   1k
xgpa_6g0 clk_6g0  p_6g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_6g0 clk_6g0  e_6g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_6g0 clk_6g0  p_6g0   g_6g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_6g0 g_6g0    e_6g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_6g0  clk_6g0  vss  2f
xb0_6g0  clk_6g0  count_rst  c0_6g0  vdd vss  tspc_div2
xibp_6g0 c0b_6g0  c0_6g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_6g0 c0b_6g0  c0_6g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_6g0  c0b_6g0  count_rst  c1_6g0  vdd vss  tspc_div2
xl0n_6g0 vss  c0_6g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_6g0 vdd  c0_6g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_6g0 vss  c1_6g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_6g0 vdd  c1_6g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* 8 GHz
vp_8g0   p_8g0s   0  pulse(0 {vdd} {t_burst - 0.5*per_8g0} {edge} {edge} {0.5*per_8g0 - edge} {per_8g0})
ve_8g0   e_8g0s   0  pwl(0 0 {t_burst - 0.6*per_8g0} 0 {t_burst - 0.6*per_8g0 + edge} {vdd}
+  {t_burst + 12.25*per_8g0} {vdd} {t_burst + 12.25*per_8g0 + edge} 0)
rp_8g0   p_8g0s   p_8g0   1k
re_8g0   e_8g0s   e_8g0   1k
xgpa_8g0 clk_8g0  p_8g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgpb_8g0 clk_8g0  e_8g0   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgna_8g0 clk_8g0  p_8g0   g_8g0    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgnb_8g0 g_8g0    e_8g0   vss         vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
cwk_8g0  clk_8g0  vss  2f
xb0_8g0  clk_8g0  count_rst  c0_8g0  vdd vss  tspc_div2
xibp_8g0 c0b_8g0  c0_8g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn_8g0 c0b_8g0  c0_8g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_8g0  c0b_8g0  count_rst  c1_8g0  vdd vss  tspc_div2
xl0n_8g0 vss  c0_8g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p_8g0 vdd  c0_8g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n_8g0 vss  c1_8g0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p_8g0 vdd  c1_8g0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.save v(vdd) v(clk_1g0) v(c0_1g0) v(c1_1g0) v(clk_1g5) v(c0_1g5) v(c1_1g5) v(clk_2g0) v(c0_2g0) v(c1_2g0) v(clk_2g5) v(c0_2g5) v(c1_2g5) v(clk_3g0) v(c0_3g0) v(c1_3g0) v(clk_4g0) v(c0_4g0) v(c1_4g0) v(clk_5g0) v(c0_5g0) v(c1_5g0) v(clk_6g0) v(c0_6g0) v(c1_6g0) v(clk_8g0) v(c0_8g0) v(c1_8g0)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.tran 1p {t_end} 0 5p

.control
run
let h = v(vdd)[0]/2
let count = length(time)

* rising edges of clock and count bits, and the count errors of each copy
let up = v(clk_1g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_1g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_1g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_1g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_1g5) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_1g5) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_1g5) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_1g5 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_2g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_2g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_2g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_2g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_2g5) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_2g5) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_2g5) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_2g5 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_3g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_3g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_3g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_3g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_4g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_4g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_4g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_4g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_5g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_5g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_5g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_5g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_6g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_6g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_6g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_6g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

let up = v(clk_8g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let clk_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c0_8g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit0_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let up = v(c1_8g0) gt $&h
let step = up[1,count-1] - up[0,count-2]
let bit1_edges = floor(mean(step gt 0.5) * (count - 1) + 0.5)
let errors_8g0 = abs(clk_edges - 13) + abs(bit0_edges - 7) + abs(bit1_edges - 3)

print errors_1g0 errors_1g5 errors_2g0 errors_2g5 errors_3g0 errors_4g0 errors_5g0 errors_6g0 errors_8g0
.endc

.end
