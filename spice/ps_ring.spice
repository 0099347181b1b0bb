* ----------------------------------------------------------------------------
* ps_ring.spice       32-stage pulse-shrinking ring with tap buffers
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt ps_ring inj clear
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7
+ inner8 inner9 inner10 inner11 inner12 inner13 inner14 inner15
+ inner16 inner17 inner18 inner19 inner20 inner21 inner22 inner23
+ inner24 inner25 inner26 inner27 inner28 inner29 inner30 inner31
+ lap_a lap_b vdd vss

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xstage0  inj     tap31   tap0    inner0  clear   vdd vss  ps_entry
xstage1  tap0    tap1    inner1  clear   vdd vss  ps_stage
xstage2  tap1    tap2    inner2  clear   vdd vss  ps_stage
xstage3  tap2    tap3    inner3  clear   vdd vss  ps_stage
xstage4  tap3    tap4    inner4  clear   vdd vss  ps_stage
xstage5  tap4    tap5    inner5  clear   vdd vss  ps_stage
xstage6  tap5    tap6    inner6  clear   vdd vss  ps_stage
xstage7  tap6    tap7    inner7  clear   vdd vss  ps_stage
xstage8  tap7    tap8    inner8  clear   vdd vss  ps_stage
xstage9  tap8    tap9    inner9  clear   vdd vss  ps_stage
xstage10 tap9    tap10   inner10 clear   vdd vss  ps_stage
xstage11 tap10   tap11   inner11 clear   vdd vss  ps_stage
xstage12 tap11   tap12   inner12 clear   vdd vss  ps_stage
xstage13 tap12   tap13   inner13 clear   vdd vss  ps_stage
xstage14 tap13   tap14   inner14 clear   vdd vss  ps_stage
xstage15 tap14   tap15   inner15 clear   vdd vss  ps_stage
xstage16 tap15   tap16   inner16 clear   vdd vss  ps_stage
xstage17 tap16   tap17   inner17 clear   vdd vss  ps_stage
xstage18 tap17   tap18   inner18 clear   vdd vss  ps_stage
xstage19 tap18   tap19   inner19 clear   vdd vss  ps_stage
xstage20 tap19   tap20   inner20 clear   vdd vss  ps_stage
xstage21 tap20   tap21   inner21 clear   vdd vss  ps_stage
xstage22 tap21   tap22   inner22 clear   vdd vss  ps_stage
xstage23 tap22   tap23   inner23 clear   vdd vss  ps_stage
xstage24 tap23   tap24   inner24 clear   vdd vss  ps_stage
xstage25 tap24   tap25   inner25 clear   vdd vss  ps_stage
xstage26 tap25   tap26   inner26 clear   vdd vss  ps_stage
xstage27 tap26   tap27   inner27 clear   vdd vss  ps_stage
xstage28 tap27   tap28   inner28 clear   vdd vss  ps_stage
xstage29 tap28   tap29   inner29 clear   vdd vss  ps_stage
xstage30 tap29   tap30   inner30 clear   vdd vss  ps_stage
xstage31 tap30   tap31   inner31 clear   vdd vss  ps_stage

* ----------------------------------------------------------------------------
* Tap buffers
* ----------------------------------------------------------------------------
* Every tap drives the same buffer, and every buffer output the same
* load, so the taps stay equal. Buffers 15 and 31 feed the lap outputs.
* Minimum first inverter keeps the tap load small, the doubled second pfet
* drives a logic input and its wire.
xbn0a   mb0     tap0    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp0a   mb0     tap0    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn0b   buf0    mb0     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp0b   buf0    mb0     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn1a   mb1     tap1    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp1a   mb1     tap1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn1b   buf1    mb1     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp1b   buf1    mb1     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn2a   mb2     tap2    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp2a   mb2     tap2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn2b   buf2    mb2     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp2b   buf2    mb2     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn3a   mb3     tap3    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp3a   mb3     tap3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn3b   buf3    mb3     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp3b   buf3    mb3     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn4a   mb4     tap4    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp4a   mb4     tap4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn4b   buf4    mb4     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp4b   buf4    mb4     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn5a   mb5     tap5    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp5a   mb5     tap5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn5b   buf5    mb5     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp5b   buf5    mb5     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn6a   mb6     tap6    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp6a   mb6     tap6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn6b   buf6    mb6     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp6b   buf6    mb6     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn7a   mb7     tap7    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp7a   mb7     tap7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn7b   buf7    mb7     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp7b   buf7    mb7     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn8a   mb8     tap8    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp8a   mb8     tap8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn8b   buf8    mb8     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp8b   buf8    mb8     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn9a   mb9     tap9    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp9a   mb9     tap9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn9b   buf9    mb9     vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp9b   buf9    mb9     vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn10a  mb10    tap10   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp10a  mb10    tap10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn10b  buf10   mb10    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp10b  buf10   mb10    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn11a  mb11    tap11   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp11a  mb11    tap11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn11b  buf11   mb11    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp11b  buf11   mb11    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn12a  mb12    tap12   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp12a  mb12    tap12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn12b  buf12   mb12    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp12b  buf12   mb12    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn13a  mb13    tap13   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp13a  mb13    tap13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn13b  buf13   mb13    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp13b  buf13   mb13    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn14a  mb14    tap14   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp14a  mb14    tap14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn14b  buf14   mb14    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp14b  buf14   mb14    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn15a  mb15    tap15   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp15a  mb15    tap15   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn15b  lap_a   mb15    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp15b  lap_a   mb15    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn16a  mb16    tap16   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp16a  mb16    tap16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn16b  buf16   mb16    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp16b  buf16   mb16    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn17a  mb17    tap17   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp17a  mb17    tap17   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn17b  buf17   mb17    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp17b  buf17   mb17    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn18a  mb18    tap18   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp18a  mb18    tap18   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn18b  buf18   mb18    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp18b  buf18   mb18    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn19a  mb19    tap19   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp19a  mb19    tap19   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn19b  buf19   mb19    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp19b  buf19   mb19    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn20a  mb20    tap20   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp20a  mb20    tap20   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn20b  buf20   mb20    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp20b  buf20   mb20    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn21a  mb21    tap21   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp21a  mb21    tap21   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn21b  buf21   mb21    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp21b  buf21   mb21    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn22a  mb22    tap22   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp22a  mb22    tap22   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn22b  buf22   mb22    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp22b  buf22   mb22    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn23a  mb23    tap23   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp23a  mb23    tap23   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn23b  buf23   mb23    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp23b  buf23   mb23    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn24a  mb24    tap24   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp24a  mb24    tap24   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn24b  buf24   mb24    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp24b  buf24   mb24    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn25a  mb25    tap25   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp25a  mb25    tap25   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn25b  buf25   mb25    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp25b  buf25   mb25    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn26a  mb26    tap26   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp26a  mb26    tap26   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn26b  buf26   mb26    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp26b  buf26   mb26    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn27a  mb27    tap27   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp27a  mb27    tap27   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn27b  buf27   mb27    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp27b  buf27   mb27    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn28a  mb28    tap28   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp28a  mb28    tap28   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn28b  buf28   mb28    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp28b  buf28   mb28    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn29a  mb29    tap29   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp29a  mb29    tap29   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn29b  buf29   mb29    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp29b  buf29   mb29    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn30a  mb30    tap30   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp30a  mb30    tap30   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn30b  buf30   mb30    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp30b  buf30   mb30    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

xbn31a  mb31    tap31   vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp31a  mb31    tap31   vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbn31b  lap_b   mb31    vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xbp31b  lap_b   mb31    vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------
* gates of one logic input, as seen by lap_a and lap_b
xdn0    vss     buf0    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp0    vdd     buf0    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn1    vss     buf1    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp1    vdd     buf1    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn2    vss     buf2    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp2    vdd     buf2    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn3    vss     buf3    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp3    vdd     buf3    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn4    vss     buf4    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp4    vdd     buf4    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn5    vss     buf5    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp5    vdd     buf5    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn6    vss     buf6    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp6    vdd     buf6    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn7    vss     buf7    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp7    vdd     buf7    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn8    vss     buf8    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp8    vdd     buf8    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn9    vss     buf9    vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp9    vdd     buf9    vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn10   vss     buf10   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp10   vdd     buf10   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn11   vss     buf11   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp11   vdd     buf11   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn12   vss     buf12   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp12   vdd     buf12   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn13   vss     buf13   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp13   vdd     buf13   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn14   vss     buf14   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp14   vdd     buf14   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn16   vss     buf16   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp16   vdd     buf16   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn17   vss     buf17   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp17   vdd     buf17   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn18   vss     buf18   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp18   vdd     buf18   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn19   vss     buf19   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp19   vdd     buf19   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn20   vss     buf20   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp20   vdd     buf20   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn21   vss     buf21   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp21   vdd     buf21   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn22   vss     buf22   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp22   vdd     buf22   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn23   vss     buf23   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp23   vdd     buf23   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn24   vss     buf24   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp24   vdd     buf24   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn25   vss     buf25   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp25   vdd     buf25   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn26   vss     buf26   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp26   vdd     buf26   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn27   vss     buf27   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp27   vdd     buf27   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn28   vss     buf28   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp28   vdd     buf28   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn29   vss     buf29   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp29   vdd     buf29   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58
xdn30   vss     buf30   vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88
xdp30   vdd     buf30   vdd     vdd     sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.290 as=0.290 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* taps and inner nodes run to the detector flip-flops
cwt0    tap0    vss     1f
cwt1    tap1    vss     1f
cwt2    tap2    vss     1f
cwt3    tap3    vss     1f
cwt4    tap4    vss     1f
cwt5    tap5    vss     1f
cwt6    tap6    vss     1f
cwt7    tap7    vss     1f
cwt8    tap8    vss     1f
cwt9    tap9    vss     1f
cwt10   tap10   vss     1f
cwt11   tap11   vss     1f
cwt12   tap12   vss     1f
cwt13   tap13   vss     1f
cwt14   tap14   vss     1f
cwt15   tap15   vss     1f
cwt16   tap16   vss     1f
cwt17   tap17   vss     1f
cwt18   tap18   vss     1f
cwt19   tap19   vss     1f
cwt20   tap20   vss     1f
cwt21   tap21   vss     1f
cwt22   tap22   vss     1f
cwt23   tap23   vss     1f
cwt24   tap24   vss     1f
cwt25   tap25   vss     1f
cwt26   tap26   vss     1f
cwt27   tap27   vss     1f
cwt28   tap28   vss     1f
cwt29   tap29   vss     1f
cwt30   tap30   vss     1f
cwt31   tap31   vss     1f
cwi0    inner0  vss     1f
cwi1    inner1  vss     1f
cwi2    inner2  vss     1f
cwi3    inner3  vss     1f
cwi4    inner4  vss     1f
cwi5    inner5  vss     1f
cwi6    inner6  vss     1f
cwi7    inner7  vss     1f
cwi8    inner8  vss     1f
cwi9    inner9  vss     1f
cwi10   inner10 vss     1f
cwi11   inner11 vss     1f
cwi12   inner12 vss     1f
cwi13   inner13 vss     1f
cwi14   inner14 vss     1f
cwi15   inner15 vss     1f
cwi16   inner16 vss     1f
cwi17   inner17 vss     1f
cwi18   inner18 vss     1f
cwi19   inner19 vss     1f
cwi20   inner20 vss     1f
cwi21   inner21 vss     1f
cwi22   inner22 vss     1f
cwi23   inner23 vss     1f
cwi24   inner24 vss     1f
cwi25   inner25 vss     1f
cwi26   inner26 vss     1f
cwi27   inner27 vss     1f
cwi28   inner28 vss     1f
cwi29   inner29 vss     1f
cwi30   inner30 vss     1f
cwi31   inner31 vss     1f
* buffer outputs
cwb0    buf0    vss     1f
cwb1    buf1    vss     1f
cwb2    buf2    vss     1f
cwb3    buf3    vss     1f
cwb4    buf4    vss     1f
cwb5    buf5    vss     1f
cwb6    buf6    vss     1f
cwb7    buf7    vss     1f
cwb8    buf8    vss     1f
cwb9    buf9    vss     1f
cwb10   buf10   vss     1f
cwb11   buf11   vss     1f
cwb12   buf12   vss     1f
cwb13   buf13   vss     1f
cwb14   buf14   vss     1f
cwb15   lap_a   vss     1f
cwb16   buf16   vss     1f
cwb17   buf17   vss     1f
cwb18   buf18   vss     1f
cwb19   buf19   vss     1f
cwb20   buf20   vss     1f
cwb21   buf21   vss     1f
cwb22   buf22   vss     1f
cwb23   buf23   vss     1f
cwb24   buf24   vss     1f
cwb25   buf25   vss     1f
cwb26   buf26   vss     1f
cwb27   buf27   vss     1f
cwb28   buf28   vss     1f
cwb29   buf29   vss     1f
cwb30   buf30   vss     1f
cwb31   lap_b   vss     1f

.ends
