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
xla_n   lead_b  lead    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xla_p   lead_b  lead    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xlb_n   lead_d  lead_b  vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xlb_p   lead_d  lead_b  vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94

xta_n   trail_b trail   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xta_p   trail_b trail   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xtb_n   rep0    trail_b vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xtb_p   rep0    trail_b vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94

* load matching, lead_d gets a replica stage input and rep0 a NAND input
xlr_n   vss     lead_d  vss     vss     sky130_fd_pr__nfet_01v8  w=0.86  l=0.185 ad=0.249 as=0.249 pd=2.30  ps=2.30
xlr_p   vdd     lead_d  vdd     vdd     sky130_fd_pr__pfet_01v8  w=2.125 l=0.15  ad=0.616 as=0.616 pd=4.83  ps=4.83
xtg_n   vss     rep0    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xtg_p   vdd     rep0    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10

* ----------------------------------------------------------------------------
* Replica of sixteen ring stages
* ----------------------------------------------------------------------------
* Each replica node carries the gates and wire estimates of a ring node, so
* the replica follows the ring over the corners. A tap carries a flip-flop
* d input, a tap buffer input and 1 fF. An inner node carries a flip-flop
* clk input (one nfet, four pfets), a db input and 1 fF.
xrep1  rep0   rep1   rin1   clear  vdd vss  ps_stage
xrep2  rep1   rep2   rin2   clear  vdd vss  ps_stage
xrep3  rep2   rep3   rin3   clear  vdd vss  ps_stage
xrep4  rep3   rep4   rin4   clear  vdd vss  ps_stage
xrep5  rep4   rep5   rin5   clear  vdd vss  ps_stage
xrep6  rep5   rep6   rin6   clear  vdd vss  ps_stage
xrep7  rep6   rep7   rin7   clear  vdd vss  ps_stage
xrep8  rep7   rep8   rin8   clear  vdd vss  ps_stage
xrep9  rep8   rep9   rin9   clear  vdd vss  ps_stage
xrep10 rep9   rep10  rin10  clear  vdd vss  ps_stage
xrep11 rep10  rep11  rin11  clear  vdd vss  ps_stage
xrep12 rep11  rep12  rin12  clear  vdd vss  ps_stage
xrep13 rep12  rep13  rin13  clear  vdd vss  ps_stage
xrep14 rep13  rep14  rin14  clear  vdd vss  ps_stage
xrep15 rep14  rep15  rin15  clear  vdd vss  ps_stage
xrep16 rep15  rep16  rin16  clear  vdd vss  ps_stage

* loads of stage 1
xd1d    vss     rep1    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd1bn   vss     rep1    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1bp   vdd     rep1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1cn   vss     rin1    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd1cp0  vdd     rin1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1cp1  vdd     rin1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1cp2  vdd     rin1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1cp3  vdd     rin1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1db   vss     rin1    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt1  rep1  vss   1f
cwi1  rin1  vss   1f

* loads of stage 2
xd2d    vss     rep2    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd2bn   vss     rep2    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2bp   vdd     rep2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2cn   vss     rin2    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd2cp0  vdd     rin2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2cp1  vdd     rin2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2cp2  vdd     rin2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2cp3  vdd     rin2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2db   vss     rin2    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt2  rep2  vss   1f
cwi2  rin2  vss   1f

* loads of stage 3
xd3d    vss     rep3    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd3bn   vss     rep3    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd3bp   vdd     rep3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd3cn   vss     rin3    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd3cp0  vdd     rin3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd3cp1  vdd     rin3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd3cp2  vdd     rin3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd3cp3  vdd     rin3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd3db   vss     rin3    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt3  rep3  vss   1f
cwi3  rin3  vss   1f

* loads of stage 4
xd4d    vss     rep4    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd4bn   vss     rep4    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd4bp   vdd     rep4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd4cn   vss     rin4    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd4cp0  vdd     rin4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd4cp1  vdd     rin4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd4cp2  vdd     rin4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd4cp3  vdd     rin4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd4db   vss     rin4    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt4  rep4  vss   1f
cwi4  rin4  vss   1f

* loads of stage 5
xd5d    vss     rep5    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd5bn   vss     rep5    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd5bp   vdd     rep5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd5cn   vss     rin5    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd5cp0  vdd     rin5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd5cp1  vdd     rin5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd5cp2  vdd     rin5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd5cp3  vdd     rin5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd5db   vss     rin5    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt5  rep5  vss   1f
cwi5  rin5  vss   1f

* loads of stage 6
xd6d    vss     rep6    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd6bn   vss     rep6    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd6bp   vdd     rep6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd6cn   vss     rin6    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd6cp0  vdd     rin6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd6cp1  vdd     rin6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd6cp2  vdd     rin6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd6cp3  vdd     rin6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd6db   vss     rin6    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt6  rep6  vss   1f
cwi6  rin6  vss   1f

* loads of stage 7
xd7d    vss     rep7    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd7bn   vss     rep7    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd7bp   vdd     rep7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd7cn   vss     rin7    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd7cp0  vdd     rin7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd7cp1  vdd     rin7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd7cp2  vdd     rin7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd7cp3  vdd     rin7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd7db   vss     rin7    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt7  rep7  vss   1f
cwi7  rin7  vss   1f

* loads of stage 8
xd8d    vss     rep8    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd8bn   vss     rep8    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd8bp   vdd     rep8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd8cn   vss     rin8    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd8cp0  vdd     rin8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd8cp1  vdd     rin8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd8cp2  vdd     rin8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd8cp3  vdd     rin8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd8db   vss     rin8    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt8  rep8  vss   1f
cwi8  rin8  vss   1f

* loads of stage 9
xd9d    vss     rep9    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd9bn   vss     rep9    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd9bp   vdd     rep9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd9cn   vss     rin9    vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd9cp0  vdd     rin9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd9cp1  vdd     rin9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd9cp2  vdd     rin9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd9cp3  vdd     rin9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd9db   vss     rin9    vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt9  rep9  vss   1f
cwi9  rin9  vss   1f

* loads of stage 10
xd10d   vss     rep10   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd10bn  vss     rep10   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd10bp  vdd     rep10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd10cn  vss     rin10   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd10cp0 vdd     rin10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd10cp1 vdd     rin10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd10cp2 vdd     rin10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd10cp3 vdd     rin10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd10db  vss     rin10   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt10 rep10 vss   1f
cwi10 rin10 vss   1f

* loads of stage 11
xd11d   vss     rep11   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd11bn  vss     rep11   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd11bp  vdd     rep11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd11cn  vss     rin11   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd11cp0 vdd     rin11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd11cp1 vdd     rin11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd11cp2 vdd     rin11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd11cp3 vdd     rin11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd11db  vss     rin11   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt11 rep11 vss   1f
cwi11 rin11 vss   1f

* loads of stage 12
xd12d   vss     rep12   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd12bn  vss     rep12   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd12bp  vdd     rep12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd12cn  vss     rin12   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd12cp0 vdd     rin12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd12cp1 vdd     rin12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd12cp2 vdd     rin12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd12cp3 vdd     rin12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd12db  vss     rin12   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt12 rep12 vss   1f
cwi12 rin12 vss   1f

* loads of stage 13
xd13d   vss     rep13   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd13bn  vss     rep13   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd13bp  vdd     rep13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd13cn  vss     rin13   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd13cp0 vdd     rin13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd13cp1 vdd     rin13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd13cp2 vdd     rin13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd13cp3 vdd     rin13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd13db  vss     rin13   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt13 rep13 vss   1f
cwi13 rin13 vss   1f

* loads of stage 14
xd14d   vss     rep14   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd14bn  vss     rep14   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd14bp  vdd     rep14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd14cn  vss     rin14   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd14cp0 vdd     rin14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd14cp1 vdd     rin14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd14cp2 vdd     rin14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd14cp3 vdd     rin14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd14db  vss     rin14   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt14 rep14 vss   1f
cwi14 rin14 vss   1f

* loads of stage 15
xd15d   vss     rep15   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd15bn  vss     rep15   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd15bp  vdd     rep15   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd15cn  vss     rin15   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd15cp0 vdd     rin15   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd15cp1 vdd     rin15   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd15cp2 vdd     rin15   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd15cp3 vdd     rin15   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd15db  vss     rin15   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt15 rep15 vss   1f
cwi15 rin15 vss   1f

* loads of stage 16
xd16d   vss     rep16   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xd16bn  vss     rep16   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd16bp  vdd     rep16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd16cn  vss     rin16   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xd16cp0 vdd     rin16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd16cp1 vdd     rin16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd16cp2 vdd     rin16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd16cp3 vdd     rin16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xd16db  vss     rin16   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
cwt16 rep16 vss   1f
cwi16 rin16 vss   1f

* ----------------------------------------------------------------------------
* Margin and gate
* ----------------------------------------------------------------------------
* margin inverter
* The margin m is this inverter plus the edge differences of the NAND and
* of the entry NOR. With these sizes m is 0.28 to 0.32 stage.
xmn     trail_n rep16   vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xmp     trail_n rep16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10

* inj = lead_d and trail_n
* 1.26 um pfets keep the fall of inj short, because its delay adds to m
xan_a   inj_b   lead_d  nx      vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xan_b   nx      trail_n vss     vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xap_a   inj_b   lead_d  vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10
xap_b   inj_b   trail_n vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.10  ps=3.10
xon     inj     inj_b   vss     vss     sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xop     inj     inj_b   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377 as=0.377 pd=3.18  ps=3.18

* wire estimates
cwl   lead_d  vss   0.5f
cwr   rep0    vss   0.5f
cwm   trail_n vss   0.5f
cwo   inj     vss   1f

.ends
