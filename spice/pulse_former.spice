* ----------------------------------------------------------------------------
* pulse_former.spice  Start and stop capture, mode and calibration routing
* ----------------------------------------------------------------------------
* Junctions use a 0.29 um diffusion run: ad = as = 0.29*W, pd = ps = 2*W + 0.58.
* Start and stop take structurally identical paths (AO22 clock gate, two
* inverters, saff, AO22 mode select, buffer), so their delays cancel in
* mode F.

.subckt pulse_former start stop arm mode cal_zero hold cal_tap resid_end clear
+ lead trail run stop_c busy vdd vss

* ---------------------------------------------------------------------------
* Control inverters
* ---------------------------------------------------------------------------
xarmp  arm_b   arm      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xarmn  arm_b   arm      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold is high through every calibration state and closes the user's start
* and stop by level, not only while cal_zero is up
xholp  hold_b  hold     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xholn  hold_b  hold     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmodp  mode_b  mode     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmodn  mode_b  mode     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Start clock: start outside calibration, cal_zero rising in calibration
* ---------------------------------------------------------------------------
* AO22 as three NAND2, 0.84 um pull-ups and series pull-downs for a
* 25 ps edge into the saff clock
xsa1p  sa1  start    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa2p  sa1  hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa1n  sa1  start    sa1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa2n  sa1m hold_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb1p  sb1  cal_zero vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb2p  sb1  vdd      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb1n  sb1  cal_zero sb1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb2n  sb1m vdd      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsc1p  clk_sa     sa1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsc2p  clk_sa     sb1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsc1n  clk_sa     sa1  clk_sm   vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsc2n  clk_sm     sb1  vss      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10

* ---------------------------------------------------------------------------
* Stop clock: stop outside calibration, cal_tap in calibration
* ---------------------------------------------------------------------------
xpa1p  pa1  stop     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2p  pa1  hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa1n  pa1  stop     pa1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2n  pa1m hold_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb1p  pb1  cal_tap  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2p  pb1  cal_zero vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb1n  pb1  cal_tap  pb1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2n  pb1m cal_zero vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc1p  clk_pa    pa1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpc2p  clk_pa    pb1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpc1n  clk_pa    pa1  clk_pm   vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpc2n  clk_pm    pb1  vss      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10

* ---------------------------------------------------------------------------
* Clock delay
* ---------------------------------------------------------------------------
* Two inverters on each clock let the stop enable below settle before a
* stop that comes with its start is sampled.
xsd1p  clk_sb     clk_sa   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xsd1n  clk_sb     clk_sa   vss  vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15  ad=0.183 as=0.183 pd=1.84 ps=1.84
xsd2p  clk_start  clk_sb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xsd2n  clk_start  clk_sb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd1p  clk_pb     clk_pa   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpd1n  clk_pb     clk_pa   vss  vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15  ad=0.183 as=0.183 pd=1.84 ps=1.84
xpd2p  clk_stop   clk_pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xpd2n  clk_stop   clk_pb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Start enable: arm, or a start already taken
* ---------------------------------------------------------------------------
* A start during a drain samples arm low, and must not undo the start of
* the conversion in flight, so a set q_s holds itself.
xsep1  sen_m   arm      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsep2  sen_b   q_s      sen_m   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsen1  sen_b   arm      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xsen2  sen_b   q_s      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xseip  sen     sen_b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsein  sen     sen_b    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Stop enable: a start already taken, or an armed start now rising
* ---------------------------------------------------------------------------
* pen_b = not (q_s or (start and arm and hold_b)). The start leg is one
* gate from the pin, so pen has settled about two gate delays before the
* delayed stop clock of a stop that comes with its start. A stop with no
* start, or one before it, samples pen low and changes nothing.
xpep1  pen_pm  q_s      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xpep2  pen_b   start    pen_pm  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xpep3  pen_b   arm      pen_pm  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xpep4  pen_b   hold_b   pen_pm  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xpen1  pen_b   q_s      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpen2  pen_b   start    pen_n1  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpen3  pen_n1  arm      pen_n2  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpen4  pen_n2  hold_b   vss     vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpeip  pen     pen_b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xpein  pen     pen_b    vss     vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15  ad=0.183 as=0.183 pd=1.84 ps=1.84

* Equal loads on the stop pin and on q_p, so that start and stop keep one
* edge rate and lead and trail one delay in mode F
xpldp  vdd     stop     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xpldn  vss     stop     vss     vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.10 ps=3.10
xqldp  vdd     q_p      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62
xqldn  vss     q_p      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Edge capture
* ---------------------------------------------------------------------------
xfs    sen  sen_b  clk_start  vss  clear  q_s  q_s_b  vdd  vss  saff
xfp    pen  pen_b  clk_stop   vss  clear  q_p  q_p_b  vdd  vss  saff

* ---------------------------------------------------------------------------
* Mode select: lead and trail
* ---------------------------------------------------------------------------
* mode F: lead = q_s, trail = q_p.  mode W: lead = q_p, trail = resid_end.
xla1p  la1  q_s      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xla2p  la1  mode_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xla1n  la1  q_s      la1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xla2n  la1m mode_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb1p  lb1  q_p      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb2p  lb1  mode     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb1n  lb1  q_p      lb1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb2n  lb1m mode     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc1p  lead_a  la1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc2p  lead_a  lb1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc1n  lead_a  la1  lead_m   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc2n  lead_m  lb1  vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

xta1p  ta1  q_p       vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xta2p  ta1  mode_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xta1n  ta1  q_p       ta1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xta2n  ta1m mode_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb1p  tb1  resid_end vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb2p  tb1  mode      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb1n  tb1  resid_end tb1m vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb2n  tb1m mode      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc1p  trail_a  ta1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2p  trail_a  tb1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc1n  trail_a  ta1  trail_m  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2n  trail_m  tb1  vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers, matched
xlo1p  lead_i   lead_a   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xlo1n  lead_i   lead_a   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xlo2p  lead     lead_i   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=4.52 ps=4.52
xlo2n  lead     lead_i   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xto1p  trail_i  trail_a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xto1n  trail_i  trail_a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xto2p  trail    trail_i  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=4.52 ps=4.52
xto2n  trail    trail_i  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* run, stop_c and busy
* ---------------------------------------------------------------------------
xru1p  run_b  mode  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xru2p  run_b  q_s   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xru1n  run_b  mode  run_m  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xru2n  run_m  q_s   vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xru3p  run    run_b vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=4.52 ps=4.52
xru3n  run    run_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

xsp1p  stop_cb  q_p      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp1n  stop_cb  q_p      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2p  stop_c   stop_cb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=4.52 ps=4.52
xsp2n  stop_c   stop_cb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

xbu1p  busy_b   q_s      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xbu1n  busy_b   q_s      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbu2p  busy     busy_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xbu2n  busy     busy_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cwcs   clk_start  vss  1f
cwcp   clk_stop   vss  1f
cwsen  pen        vss  1f
cwqs   q_s        vss  1f
cwqp   q_p        vss  1f
cwld   lead       vss  2f
cwtr   trail      vss  2f
cwru   run        vss  2f
cwsc   stop_c     vss  2f
.ends
