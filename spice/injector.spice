* ----------------------------------------------------------------------------
* injector.spice      Start pulse for the ring, widened by a replica
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt injector lead trail clear inj vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* Lead and trail pass identical buffers with identical loads, so only
* the replica and the margin gate separate their delays. The second
* inverter is sized for a replica stage input plus a NAND input.
xla_n   lead_b  lead    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xla_p   lead_b  lead    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xlb_n   lead_d  lead_b  vss     vss     sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30  ps=7.30
xlb_p   lead_d  lead_b  vdd     vdd     sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  ad=1.949 as=1.949 pd=14.02  ps=14.02

xta_n   trail_b trail   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xta_p   trail_b trail   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xtb_n   rep0    trail_b vss     vss     sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30  ps=7.30
xtb_p   rep0    trail_b vdd     vdd     sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  ad=1.949 as=1.949 pd=14.02  ps=14.02

* load matching, lead_d gets a replica stage input and rep0 a NAND input
xlr_n   vss     lead_d  vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=4.2   l=0.25  ad=1.218 as=1.218 pd=8.98  ps=8.98
xlr_p   vdd     lead_d  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=12.75 l=0.35  ad=3.697 as=3.697 pd=26.08  ps=26.08
xtg_n   vss     rep0    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xtg_p   vdd     rep0    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10

* ----------------------------------------------------------------------------
* Replica of sixteen ring stages
* ----------------------------------------------------------------------------
* The replica stages carry the ring's node inverters, and each inverter
* output the load of a ring node inverter: a flip-flop clock input, a data
* input, a lap-output gate and 1 fF. The ring nodes themselves then see
* exactly what ring nodes see.
xrep1  rep0   rep1   rin1   repb1  rinb1  clear vdd vss  ps_stage
xrep2  rep1   rep2   rin2   repb2  rinb2  clear vdd vss  ps_stage
xrep3  rep2   rep3   rin3   repb3  rinb3  clear vdd vss  ps_stage
xrep4  rep3   rep4   rin4   repb4  rinb4  clear vdd vss  ps_stage
xrep5  rep4   rep5   rin5   repb5  rinb5  clear vdd vss  ps_stage
xrep6  rep5   rep6   rin6   repb6  rinb6  clear vdd vss  ps_stage
xrep7  rep6   rep7   rin7   repb7  rinb7  clear vdd vss  ps_stage
xrep8  rep7   rep8   rin8   repb8  rinb8  clear vdd vss  ps_stage
xrep9  rep8   rep9   rin9   repb9  rinb9  clear vdd vss  ps_stage
xrep10 rep9   rep10  rin10  repb10 rinb10 clear vdd vss  ps_stage
xrep11 rep10  rep11  rin11  repb11 rinb11 clear vdd vss  ps_stage
xrep12 rep11  rep12  rin12  repb12 rinb12 clear vdd vss  ps_stage
xrep13 rep12  rep13  rin13  repb13 rinb13 clear vdd vss  ps_stage
xrep14 rep13  rep14  rin14  repb14 rinb14 clear vdd vss  ps_stage
xrep15 rep14  rep15  rin15  repb15 rinb15 clear vdd vss  ps_stage
xrep16 rep15  rep16  rin16  repb16 rinb16 clear vdd vss  ps_stage

* loads of stage 1
xct1n   vss     repb1   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct1p0  vdd     repb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct1p1  vdd     repb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct1p2  vdd     repb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct1p3  vdd     repb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt1    vss     repb1   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt1n   vss     repb1   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1p   vdd     repb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt1    repb1   vss  1f
xci1n   vss     rinb1   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci1p0  vdd     rinb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci1p1  vdd     rinb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci1p2  vdd     rinb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci1p3  vdd     rinb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi1    vss     rinb1   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi1n   vss     rinb1   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi1p   vdd     rinb1   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi1    rinb1   vss  1f

* loads of stage 2
xct2n   vss     repb2   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct2p0  vdd     repb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct2p1  vdd     repb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct2p2  vdd     repb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct2p3  vdd     repb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt2    vss     repb2   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt2n   vss     repb2   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2p   vdd     repb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt2    repb2   vss  1f
xci2n   vss     rinb2   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci2p0  vdd     rinb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci2p1  vdd     rinb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci2p2  vdd     rinb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci2p3  vdd     rinb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi2    vss     rinb2   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi2n   vss     rinb2   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi2p   vdd     rinb2   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi2    rinb2   vss  1f

* loads of stage 3
xct3n   vss     repb3   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct3p0  vdd     repb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct3p1  vdd     repb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct3p2  vdd     repb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct3p3  vdd     repb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt3    vss     repb3   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt3n   vss     repb3   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3p   vdd     repb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt3    repb3   vss  1f
xci3n   vss     rinb3   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci3p0  vdd     rinb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci3p1  vdd     rinb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci3p2  vdd     rinb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci3p3  vdd     rinb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi3    vss     rinb3   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi3n   vss     rinb3   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi3p   vdd     rinb3   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi3    rinb3   vss  1f

* loads of stage 4
xct4n   vss     repb4   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct4p0  vdd     repb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct4p1  vdd     repb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct4p2  vdd     repb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct4p3  vdd     repb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt4    vss     repb4   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt4n   vss     repb4   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4p   vdd     repb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt4    repb4   vss  1f
xci4n   vss     rinb4   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci4p0  vdd     rinb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci4p1  vdd     rinb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci4p2  vdd     rinb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci4p3  vdd     rinb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi4    vss     rinb4   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi4n   vss     rinb4   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi4p   vdd     rinb4   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi4    rinb4   vss  1f

* loads of stage 5
xct5n   vss     repb5   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct5p0  vdd     repb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct5p1  vdd     repb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct5p2  vdd     repb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct5p3  vdd     repb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt5    vss     repb5   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt5n   vss     repb5   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt5p   vdd     repb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt5    repb5   vss  1f
xci5n   vss     rinb5   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci5p0  vdd     rinb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci5p1  vdd     rinb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci5p2  vdd     rinb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci5p3  vdd     rinb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi5    vss     rinb5   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi5n   vss     rinb5   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi5p   vdd     rinb5   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi5    rinb5   vss  1f

* loads of stage 6
xct6n   vss     repb6   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct6p0  vdd     repb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct6p1  vdd     repb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct6p2  vdd     repb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct6p3  vdd     repb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt6    vss     repb6   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt6n   vss     repb6   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt6p   vdd     repb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt6    repb6   vss  1f
xci6n   vss     rinb6   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci6p0  vdd     rinb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci6p1  vdd     rinb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci6p2  vdd     rinb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci6p3  vdd     rinb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi6    vss     rinb6   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi6n   vss     rinb6   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi6p   vdd     rinb6   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi6    rinb6   vss  1f

* loads of stage 7
xct7n   vss     repb7   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct7p0  vdd     repb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct7p1  vdd     repb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct7p2  vdd     repb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct7p3  vdd     repb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt7    vss     repb7   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt7n   vss     repb7   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt7p   vdd     repb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt7    repb7   vss  1f
xci7n   vss     rinb7   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci7p0  vdd     rinb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci7p1  vdd     rinb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci7p2  vdd     rinb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci7p3  vdd     rinb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi7    vss     rinb7   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi7n   vss     rinb7   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi7p   vdd     rinb7   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi7    rinb7   vss  1f

* loads of stage 8
xct8n   vss     repb8   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct8p0  vdd     repb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct8p1  vdd     repb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct8p2  vdd     repb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct8p3  vdd     repb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt8    vss     repb8   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt8n   vss     repb8   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt8p   vdd     repb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt8    repb8   vss  1f
xci8n   vss     rinb8   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci8p0  vdd     rinb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci8p1  vdd     rinb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci8p2  vdd     rinb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci8p3  vdd     rinb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi8    vss     rinb8   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi8n   vss     rinb8   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi8p   vdd     rinb8   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi8    rinb8   vss  1f

* loads of stage 9
xct9n   vss     repb9   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct9p0  vdd     repb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct9p1  vdd     repb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct9p2  vdd     repb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct9p3  vdd     repb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt9    vss     repb9   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt9n   vss     repb9   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt9p   vdd     repb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt9    repb9   vss  1f
xci9n   vss     rinb9   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci9p0  vdd     rinb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci9p1  vdd     rinb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci9p2  vdd     rinb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci9p3  vdd     rinb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi9    vss     rinb9   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi9n   vss     rinb9   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi9p   vdd     rinb9   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi9    rinb9   vss  1f

* loads of stage 10
xct10n  vss     repb10  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct10p0 vdd     repb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct10p1 vdd     repb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct10p2 vdd     repb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct10p3 vdd     repb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt10   vss     repb10  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt10n  vss     repb10  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt10p  vdd     repb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt10    repb10  vss  1f
xci10n  vss     rinb10  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci10p0 vdd     rinb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci10p1 vdd     rinb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci10p2 vdd     rinb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci10p3 vdd     rinb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi10   vss     rinb10  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi10n  vss     rinb10  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi10p  vdd     rinb10  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi10    rinb10  vss  1f

* loads of stage 11
xct11n  vss     repb11  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct11p0 vdd     repb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct11p1 vdd     repb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct11p2 vdd     repb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct11p3 vdd     repb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt11   vss     repb11  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt11n  vss     repb11  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt11p  vdd     repb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt11    repb11  vss  1f
xci11n  vss     rinb11  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci11p0 vdd     rinb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci11p1 vdd     rinb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci11p2 vdd     rinb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci11p3 vdd     rinb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi11   vss     rinb11  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi11n  vss     rinb11  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi11p  vdd     rinb11  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi11    rinb11  vss  1f

* loads of stage 12
xct12n  vss     repb12  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct12p0 vdd     repb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct12p1 vdd     repb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct12p2 vdd     repb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct12p3 vdd     repb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt12   vss     repb12  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt12n  vss     repb12  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt12p  vdd     repb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt12    repb12  vss  1f
xci12n  vss     rinb12  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci12p0 vdd     rinb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci12p1 vdd     rinb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci12p2 vdd     rinb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci12p3 vdd     rinb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi12   vss     rinb12  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi12n  vss     rinb12  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi12p  vdd     rinb12  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi12    rinb12  vss  1f

* loads of stage 13
xct13n  vss     repb13  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct13p0 vdd     repb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct13p1 vdd     repb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct13p2 vdd     repb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct13p3 vdd     repb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt13   vss     repb13  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt13n  vss     repb13  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt13p  vdd     repb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt13    repb13  vss  1f
xci13n  vss     rinb13  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci13p0 vdd     rinb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci13p1 vdd     rinb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci13p2 vdd     rinb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci13p3 vdd     rinb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi13   vss     rinb13  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi13n  vss     rinb13  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi13p  vdd     rinb13  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi13    rinb13  vss  1f

* loads of stage 14
xct14n  vss     repb14  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct14p0 vdd     repb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct14p1 vdd     repb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct14p2 vdd     repb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct14p3 vdd     repb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt14   vss     repb14  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt14n  vss     repb14  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt14p  vdd     repb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt14    repb14  vss  1f
xci14n  vss     rinb14  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci14p0 vdd     rinb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci14p1 vdd     rinb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci14p2 vdd     rinb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci14p3 vdd     rinb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi14   vss     rinb14  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi14n  vss     rinb14  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi14p  vdd     rinb14  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi14    rinb14  vss  1f

* loads of stage 15
xct15n  vss     repb15  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct15p0 vdd     repb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct15p1 vdd     repb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct15p2 vdd     repb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct15p3 vdd     repb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt15   vss     repb15  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt15n  vss     repb15  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt15p  vdd     repb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt15    repb15  vss  1f
xci15n  vss     rinb15  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci15p0 vdd     rinb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci15p1 vdd     rinb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci15p2 vdd     rinb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci15p3 vdd     rinb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi15   vss     rinb15  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi15n  vss     rinb15  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi15p  vdd     rinb15  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi15    rinb15  vss  1f

* loads of stage 16
xct16n  vss     repb16  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xct16p0 vdd     repb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct16p1 vdd     repb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct16p2 vdd     repb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xct16p3 vdd     repb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdt16   vss     repb16  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgt16n  vss     repb16  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt16p  vdd     repb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwt16    repb16  vss  1f
xci16n  vss     rinb16  vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xci16p0 vdd     rinb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci16p1 vdd     rinb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci16p2 vdd     rinb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xci16p3 vdd     rinb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi16   vss     rinb16  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi16n  vss     rinb16  vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi16p  vdd     rinb16  vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
cwi16    rinb16  vss  1f

* ----------------------------------------------------------------------------
* Margin and gate
* ----------------------------------------------------------------------------
* the input of a ring stage, so rep16 drives what every ring tap drives
xr16n   vss     rep16   vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=4.2   l=0.25  ad=1.218 as=1.218 pd=8.98  ps=8.98
xr16p   vdd     rep16   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=12.75 l=0.35  ad=3.697 as=3.697 pd=26.08  ps=26.08

* margin inverter
* The margin m is this inverter plus the edge differences of the NAND and
* of the entry NOR, less the two lead inverters below.
xmn     trail_n rep16   vss     vss     sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10
xmp     trail_n rep16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.89  l=0.15  ad=0.548 as=0.548 pd=4.36  ps=4.36

* lead inverters
* They delay the leading edge by about a third of a stage at every corner,
* which brings m from 0.7 to 1.3 stage down to about half a stage and
* shortens every conversion by about six stages at ss_hot. The first one
* has the NAND's input devices, so lead_d keeps the load of rep0.
xdan    lead_m  lead_d  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xdap    lead_m  lead_d  vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10
xdbn    lead_e  lead_m  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xdbp    lead_e  lead_m  vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94

* inj = lead_e and trail_n
* 2.52 um pfets keep the fall of inj short, because its delay adds to m,
* and the output pair drives the entry stage's inj gates (17 um)
xan_a   inj_b   lead_e  nx      vss     sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xan_b   nx      trail_n vss     vss     sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xap_a   inj_b   lead_e  vdd     vdd     sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62  ps=5.62
xap_b   inj_b   trail_n vdd     vdd     sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.731 as=0.731 pd=5.62  ps=5.62
xon     inj     inj_b   vss     vss     sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.160 as=1.160 pd=8.58  ps=8.58
xop     inj     inj_b   vdd     vdd     sky130_fd_pr__pfet_01v8  w=5.2   l=0.15  ad=1.508 as=1.508 pd=10.98  ps=10.98

* wire estimates
cwl   lead_d  vss   0.5f
cwe   lead_e  vss   0.5f
cwr   rep0    vss   0.5f
cwm   trail_n vss   0.5f
cwo   inj     vss   1f

.ends
