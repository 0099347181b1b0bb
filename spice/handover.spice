* ----------------------------------------------------------------------------
* handover.spice      Stop hand-over pair from coarse to fine ring
* ----------------------------------------------------------------------------

.include saff_bridge.spice

.subckt handover stop_c dff1_clk dff2_clk gate_tap cnt0 arm cal_zero cal_set clear
+ resid_end vdd vss

* complement of stop_c, minimum size for one flip-flop input
xpstb   stop_b     stop_c  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnstb   stop_b     stop_c  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* first flip-flop, stop_c on dff1_clk
* Bridged sense nodes, because DFF2 samples it only a quarter period later.
xdff1      stop_c  stop_b  dff1_clk  force  reset1  q1  qb1  vdd  vss  saff_bridge

* second flip-flop, q1 on dff2_clk
xdff2      q1      qb1     dff2_clk  vss    clear   q2  qb2  vdd  vss  saff

* output buffer
* Skewed for the timed rising edge. A strong nfet trips early on the slow rise of
* q2 and a wide pfet drives resid_end. qb2 carries an equal dummy.
xpra    rm         q2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnra    rm         q2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xprb    resid_end  rm      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xnrb    resid_end  rm      vss     vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpda    dm         qb2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnda    dm         qb2     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Calibration force of DFF1
* ----------------------------------------------------------------------------
* In calibration DFF1 never samples. It is held reset until force rises and
* set from then on. force = cal_set and (early or gate):
*   early  cal_set was already high when arm rose, so DFF1 is set from the start
*   gate   gate_tap rose with cnt0 high, which is its second edge, between
*          the first and second edges of dff2_clk
* gate feeds back through the OR, so it holds until clear once set.
xpsb    set_b      cal_set vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnsb    set_b      cal_set vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xearly     cal_set  set_b    arm       vss    vss     early  early_b  vdd  vss  saff

* gate_or = cnt0 or gate
xpgo1   gor_m      cnt0    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpgo2   gate_nor   gate    gor_m   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xngo1   gate_nor   cnt0    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xngo2   gate_nor   gate    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpgi    gate_or    gate_nor vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xngi    gate_or    gate_nor vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xgate      gate_or  gate_nor gate_tap  vss    clear   gate   gate_b   vdd  vss  saff

* force_b = not (cal_set and (early or gate))
xpfo1   force_b    cal_set vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpfo2   fo_m       early   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpfo3   force_b    gate    fo_m    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnfo1   force_b    cal_set fo_n    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnfo2   fo_n       early   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnfo3   fo_n       gate    vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpfi    force      force_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnfi    force      force_b vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* reset1 = clear or (cal_zero and force_b)
xprs1   rs_m       clear   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xprs2   reset1_b   cal_zero rs_m   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xprs3   reset1_b   force_b rs_m    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnrs1   reset1_b   clear   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnrs2   reset1_b   cal_zero rs_n   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnrs3   rs_n       force_b vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xpri    reset1     reset1_b vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnri    reset1     reset1_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* wire estimates
cwstb      stop_b    vss  0.5f
cwq1       q1        vss  0.5f
cwqb1      qb1       vss  0.5f
cwrm       rm        vss  0.5f
cwdm       dm        vss  0.5f
cwres      resid_end vss  2f
cwforce    force     vss  1f
cwreset    reset1    vss  1f
cwgo       gate_or   vss  0.5f
.ends
