* ----------------------------------------------------------------------------
* handover.spice      Stop hand-over pair from coarse to fine ring
* ----------------------------------------------------------------------------

.subckt handover stop_c tap0 tap1 cal_set clear resid_end vdd vss

* complement of stop_c, minimum size for one flip-flop input
xpstb   stop_b     stop_c  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xnstb   stop_b     stop_c  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* first flip-flop, stop_c on tap0
xdff1      stop_c  stop_b  tap0  cal_set  clear  q1  qb1  vdd  vss  saff

* second flip-flop, q1 on tap1
xdff2      q1      qb1     tap1  vss      clear  q2  qb2  vdd  vss  saff

* output buffer
* Skewed for the timed rising edge. A strong nfet trips early on the slow rise of
* q2 and a wide pfet drives resid_end. qb2 carries an equal dummy.
xpra    rm         q2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnra    rm         q2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xprb    resid_end  rm      vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
xnrb    resid_end  rm      vss     vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpda    dm         qb2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnda    dm         qb2     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* wire estimates
cwstb      stop_b    vss  0.5f
cwq1       q1        vss  0.5f
cwqb1      qb1       vss  0.5f
cwrm       rm        vss  0.5f
cwdm       dm        vss  0.5f
cwres      resid_end vss  2f
.ends
