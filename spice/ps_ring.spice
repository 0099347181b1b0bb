* ----------------------------------------------------------------------------
* ps_ring.spice       32-stage pulse-shrinking ring with node inverters
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt ps_ring inj clear
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15
+ tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23
+ tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31
+ innerb0 innerb1 innerb2 innerb3 innerb4 innerb5 innerb6 innerb7
+ innerb8 innerb9 innerb10 innerb11 innerb12 innerb13 innerb14 innerb15
+ innerb16 innerb17 innerb18 innerb19 innerb20 innerb21 innerb22 innerb23
+ innerb24 innerb25 innerb26 innerb27 innerb28 innerb29 innerb30 innerb31
+ lap_a lap_b vdd vss

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* tap k and inner k stay inside the ring; only their node inverters leave it
xstage0  inj     tap31   tap0    inner0  tapb0    innerb0  clear vdd vss  ps_entry
xstage1  tap0    tap1    inner1  tapb1    innerb1  clear vdd vss  ps_stage
xstage2  tap1    tap2    inner2  tapb2    innerb2  clear vdd vss  ps_stage
xstage3  tap2    tap3    inner3  tapb3    innerb3  clear vdd vss  ps_stage
xstage4  tap3    tap4    inner4  tapb4    innerb4  clear vdd vss  ps_stage
xstage5  tap4    tap5    inner5  tapb5    innerb5  clear vdd vss  ps_stage
xstage6  tap5    tap6    inner6  tapb6    innerb6  clear vdd vss  ps_stage
xstage7  tap6    tap7    inner7  tapb7    innerb7  clear vdd vss  ps_stage
xstage8  tap7    tap8    inner8  tapb8    innerb8  clear vdd vss  ps_stage
xstage9  tap8    tap9    inner9  tapb9    innerb9  clear vdd vss  ps_stage
xstage10 tap9    tap10   inner10 tapb10   innerb10 clear vdd vss  ps_stage
xstage11 tap10   tap11   inner11 tapb11   innerb11 clear vdd vss  ps_stage
xstage12 tap11   tap12   inner12 tapb12   innerb12 clear vdd vss  ps_stage
xstage13 tap12   tap13   inner13 tapb13   innerb13 clear vdd vss  ps_stage
xstage14 tap13   tap14   inner14 tapb14   innerb14 clear vdd vss  ps_stage
xstage15 tap14   tap15   inner15 tapb15   innerb15 clear vdd vss  ps_stage
xstage16 tap15   tap16   inner16 tapb16   innerb16 clear vdd vss  ps_stage
xstage17 tap16   tap17   inner17 tapb17   innerb17 clear vdd vss  ps_stage
xstage18 tap17   tap18   inner18 tapb18   innerb18 clear vdd vss  ps_stage
xstage19 tap18   tap19   inner19 tapb19   innerb19 clear vdd vss  ps_stage
xstage20 tap19   tap20   inner20 tapb20   innerb20 clear vdd vss  ps_stage
xstage21 tap20   tap21   inner21 tapb21   innerb21 clear vdd vss  ps_stage
xstage22 tap21   tap22   inner22 tapb22   innerb22 clear vdd vss  ps_stage
xstage23 tap22   tap23   inner23 tapb23   innerb23 clear vdd vss  ps_stage
xstage24 tap23   tap24   inner24 tapb24   innerb24 clear vdd vss  ps_stage
xstage25 tap24   tap25   inner25 tapb25   innerb25 clear vdd vss  ps_stage
xstage26 tap25   tap26   inner26 tapb26   innerb26 clear vdd vss  ps_stage
xstage27 tap26   tap27   inner27 tapb27   innerb27 clear vdd vss  ps_stage
xstage28 tap27   tap28   inner28 tapb28   innerb28 clear vdd vss  ps_stage
xstage29 tap28   tap29   inner29 tapb29   innerb29 clear vdd vss  ps_stage
xstage30 tap29   tap30   inner30 tapb30   innerb30 clear vdd vss  ps_stage
xstage31 tap30   tap31   inner31 tapb31   innerb31 clear vdd vss  ps_stage

* ----------------------------------------------------------------------------
* Lap outputs
* ----------------------------------------------------------------------------
* lap_a and lap_b fall with the trailing edge at taps 15 and 31
xlan    lap_a    tapb15   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xlap    lap_a    tapb15   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlbn    lap_b    tapb31   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xlbp    lap_b    tapb31   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------
* Every node inverter drives one flip-flop clock input, one data input and
* one lap-output gate. A tapb node carries a real clock and db input, an
* innerb node a real d input, and the rest are dummies here.
* innerb0
xkn0    vss      innerb0  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp0_0  vdd      innerb0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp0_1  vdd      innerb0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp0_2  vdd      innerb0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp0_3  vdd      innerb0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn0    vss      innerb0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp0    vdd      innerb0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb0
xhn0    vss      tapb0    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp0    vdd      tapb0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb1
xkn1    vss      innerb1  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp1_0  vdd      innerb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp1_1  vdd      innerb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp1_2  vdd      innerb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp1_3  vdd      innerb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn1    vss      innerb1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1    vdd      innerb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb1
xhn1    vss      tapb1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp1    vdd      tapb1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb2
xkn2    vss      innerb2  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp2_0  vdd      innerb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2_1  vdd      innerb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2_2  vdd      innerb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2_3  vdd      innerb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2    vss      innerb2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2    vdd      innerb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb2
xhn2    vss      tapb2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp2    vdd      tapb2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb3
xkn3    vss      innerb3  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp3_0  vdd      innerb3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp3_1  vdd      innerb3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp3_2  vdd      innerb3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp3_3  vdd      innerb3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn3    vss      innerb3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp3    vdd      innerb3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb3
xhn3    vss      tapb3    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp3    vdd      tapb3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb4
xkn4    vss      innerb4  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp4_0  vdd      innerb4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp4_1  vdd      innerb4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp4_2  vdd      innerb4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp4_3  vdd      innerb4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn4    vss      innerb4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp4    vdd      innerb4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb4
xhn4    vss      tapb4    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp4    vdd      tapb4    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb5
xkn5    vss      innerb5  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp5_0  vdd      innerb5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp5_1  vdd      innerb5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp5_2  vdd      innerb5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp5_3  vdd      innerb5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn5    vss      innerb5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp5    vdd      innerb5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb5
xhn5    vss      tapb5    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp5    vdd      tapb5    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb6
xkn6    vss      innerb6  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp6_0  vdd      innerb6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp6_1  vdd      innerb6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp6_2  vdd      innerb6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp6_3  vdd      innerb6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn6    vss      innerb6  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp6    vdd      innerb6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb6
xhn6    vss      tapb6    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp6    vdd      tapb6    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb7
xkn7    vss      innerb7  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp7_0  vdd      innerb7  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp7_1  vdd      innerb7  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp7_2  vdd      innerb7  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp7_3  vdd      innerb7  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn7    vss      innerb7  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp7    vdd      innerb7  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb7
xhn7    vss      tapb7    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp7    vdd      tapb7    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb8
xkn8    vss      innerb8  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp8_0  vdd      innerb8  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp8_1  vdd      innerb8  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp8_2  vdd      innerb8  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp8_3  vdd      innerb8  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn8    vss      innerb8  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp8    vdd      innerb8  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb8
xhn8    vss      tapb8    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp8    vdd      tapb8    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb9
xkn9    vss      innerb9  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp9_0  vdd      innerb9  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp9_1  vdd      innerb9  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp9_2  vdd      innerb9  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp9_3  vdd      innerb9  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn9    vss      innerb9  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp9    vdd      innerb9  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb9
xhn9    vss      tapb9    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp9    vdd      tapb9    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb10
xkn10   vss      innerb10 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp10_0 vdd      innerb10 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp10_1 vdd      innerb10 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp10_2 vdd      innerb10 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp10_3 vdd      innerb10 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn10   vss      innerb10 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp10   vdd      innerb10 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb10
xhn10   vss      tapb10   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp10   vdd      tapb10   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb11
xkn11   vss      innerb11 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp11_0 vdd      innerb11 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp11_1 vdd      innerb11 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp11_2 vdd      innerb11 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp11_3 vdd      innerb11 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn11   vss      innerb11 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp11   vdd      innerb11 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb11
xhn11   vss      tapb11   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp11   vdd      tapb11   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb12
xkn12   vss      innerb12 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp12_0 vdd      innerb12 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp12_1 vdd      innerb12 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp12_2 vdd      innerb12 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp12_3 vdd      innerb12 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn12   vss      innerb12 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp12   vdd      innerb12 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb12
xhn12   vss      tapb12   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp12   vdd      tapb12   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb13
xkn13   vss      innerb13 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp13_0 vdd      innerb13 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp13_1 vdd      innerb13 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp13_2 vdd      innerb13 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp13_3 vdd      innerb13 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn13   vss      innerb13 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp13   vdd      innerb13 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb13
xhn13   vss      tapb13   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp13   vdd      tapb13   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb14
xkn14   vss      innerb14 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp14_0 vdd      innerb14 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp14_1 vdd      innerb14 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp14_2 vdd      innerb14 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp14_3 vdd      innerb14 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn14   vss      innerb14 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp14   vdd      innerb14 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb14
xhn14   vss      tapb14   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp14   vdd      tapb14   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb15
xkn15   vss      innerb15 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp15_0 vdd      innerb15 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp15_1 vdd      innerb15 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp15_2 vdd      innerb15 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp15_3 vdd      innerb15 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn15   vss      innerb15 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp15   vdd      innerb15 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb16
xkn16   vss      innerb16 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp16_0 vdd      innerb16 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp16_1 vdd      innerb16 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp16_2 vdd      innerb16 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp16_3 vdd      innerb16 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn16   vss      innerb16 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp16   vdd      innerb16 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb16
xhn16   vss      tapb16   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp16   vdd      tapb16   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb17
xkn17   vss      innerb17 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp17_0 vdd      innerb17 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp17_1 vdd      innerb17 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp17_2 vdd      innerb17 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp17_3 vdd      innerb17 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn17   vss      innerb17 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp17   vdd      innerb17 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb17
xhn17   vss      tapb17   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp17   vdd      tapb17   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb18
xkn18   vss      innerb18 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp18_0 vdd      innerb18 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp18_1 vdd      innerb18 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp18_2 vdd      innerb18 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp18_3 vdd      innerb18 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn18   vss      innerb18 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp18   vdd      innerb18 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb18
xhn18   vss      tapb18   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp18   vdd      tapb18   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb19
xkn19   vss      innerb19 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp19_0 vdd      innerb19 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp19_1 vdd      innerb19 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp19_2 vdd      innerb19 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp19_3 vdd      innerb19 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn19   vss      innerb19 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp19   vdd      innerb19 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb19
xhn19   vss      tapb19   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp19   vdd      tapb19   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb20
xkn20   vss      innerb20 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp20_0 vdd      innerb20 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp20_1 vdd      innerb20 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp20_2 vdd      innerb20 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp20_3 vdd      innerb20 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn20   vss      innerb20 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp20   vdd      innerb20 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb20
xhn20   vss      tapb20   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp20   vdd      tapb20   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb21
xkn21   vss      innerb21 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp21_0 vdd      innerb21 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp21_1 vdd      innerb21 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp21_2 vdd      innerb21 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp21_3 vdd      innerb21 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn21   vss      innerb21 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp21   vdd      innerb21 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb21
xhn21   vss      tapb21   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp21   vdd      tapb21   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb22
xkn22   vss      innerb22 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp22_0 vdd      innerb22 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp22_1 vdd      innerb22 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp22_2 vdd      innerb22 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp22_3 vdd      innerb22 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn22   vss      innerb22 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp22   vdd      innerb22 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb22
xhn22   vss      tapb22   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp22   vdd      tapb22   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb23
xkn23   vss      innerb23 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp23_0 vdd      innerb23 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp23_1 vdd      innerb23 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp23_2 vdd      innerb23 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp23_3 vdd      innerb23 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn23   vss      innerb23 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp23   vdd      innerb23 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb23
xhn23   vss      tapb23   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp23   vdd      tapb23   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb24
xkn24   vss      innerb24 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp24_0 vdd      innerb24 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp24_1 vdd      innerb24 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp24_2 vdd      innerb24 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp24_3 vdd      innerb24 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn24   vss      innerb24 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp24   vdd      innerb24 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb24
xhn24   vss      tapb24   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp24   vdd      tapb24   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb25
xkn25   vss      innerb25 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp25_0 vdd      innerb25 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp25_1 vdd      innerb25 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp25_2 vdd      innerb25 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp25_3 vdd      innerb25 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn25   vss      innerb25 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp25   vdd      innerb25 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb25
xhn25   vss      tapb25   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp25   vdd      tapb25   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb26
xkn26   vss      innerb26 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp26_0 vdd      innerb26 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp26_1 vdd      innerb26 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp26_2 vdd      innerb26 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp26_3 vdd      innerb26 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn26   vss      innerb26 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp26   vdd      innerb26 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb26
xhn26   vss      tapb26   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp26   vdd      tapb26   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb27
xkn27   vss      innerb27 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp27_0 vdd      innerb27 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp27_1 vdd      innerb27 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp27_2 vdd      innerb27 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp27_3 vdd      innerb27 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn27   vss      innerb27 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp27   vdd      innerb27 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb27
xhn27   vss      tapb27   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp27   vdd      tapb27   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb28
xkn28   vss      innerb28 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp28_0 vdd      innerb28 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp28_1 vdd      innerb28 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp28_2 vdd      innerb28 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp28_3 vdd      innerb28 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn28   vss      innerb28 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp28   vdd      innerb28 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb28
xhn28   vss      tapb28   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp28   vdd      tapb28   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb29
xkn29   vss      innerb29 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp29_0 vdd      innerb29 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp29_1 vdd      innerb29 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp29_2 vdd      innerb29 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp29_3 vdd      innerb29 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn29   vss      innerb29 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp29   vdd      innerb29 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb29
xhn29   vss      tapb29   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp29   vdd      tapb29   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb30
xkn30   vss      innerb30 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp30_0 vdd      innerb30 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp30_1 vdd      innerb30 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp30_2 vdd      innerb30 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp30_3 vdd      innerb30 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn30   vss      innerb30 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp30   vdd      innerb30 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* tapb30
xhn30   vss      tapb30   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp30   vdd      tapb30   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* innerb31
xkn31   vss      innerb31 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xkp31_0 vdd      innerb31 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp31_1 vdd      innerb31 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp31_2 vdd      innerb31 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp31_3 vdd      innerb31 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn31   vss      innerb31 vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp31   vdd      innerb31 vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends
