* ----------------------------------------------------------------------------
* clear_timer.spice   Self-timed clear after done or abort
* ----------------------------------------------------------------------------
* Kept apart from the completion detector: ngspice mis-maps the ports of a
* subcircuit with more than 100 ports when one of them is named like a
* parameter (vdd).

.subckt clear_timer done abort clear vdd vss

* clear request, done or abort
xpreqa  preq      done      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpreqb  req_b     abort     preq      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnreqa  req_b     done      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnreqb  req_b     abort     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* delay line, long channels
xpdl0   dl0       req_b     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.55  ad=0.244  as=0.244  pd=2.26  ps=2.26
xndl0   dl0       req_b     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.25  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpdl1   dl1       dl0       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.25  ad=0.244  as=0.244  pd=2.26  ps=2.26
xndl1   dl1       dl0       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.55  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpdl2   dl2       dl1       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.55  ad=0.244  as=0.244  pd=2.26  ps=2.26
xndl2   dl2       dl1       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.25  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpdl3   dl3       dl2       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.25  ad=0.244  as=0.244  pd=2.26  ps=2.26
xndl3   dl3       dl2       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.55  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpdl4   req_dly   dl3       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.55  ad=0.244  as=0.244  pd=2.26  ps=2.26
xndl4   req_dly   dl3       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.25  ad=0.122  as=0.122  pd=1.42  ps=1.42

* clear driver, abort bypasses the delay line
xpclra  pclr      req_dly   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xpclrb  clr_b     abort     pclr      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xnclra  clr_b     req_dly   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xnclrb  clr_b     abort     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xpcb1   cb1       clr_b     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xncb1   cb1       clr_b     vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xpcb2   cb2       cb1       vdd       vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58
xncb2   cb2       cb1       vss       vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58 ps=10.58
xpcb3   clear     cb2       vdd       vdd  sky130_fd_pr__pfet_01v8  w=32    l=0.15  ad=9.28   as=9.28   pd=64.58 ps=64.58
xncb3   clear     cb2       vss       vss  sky130_fd_pr__nfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58 ps=32.58

* wire estimates
cwclr    clear     vss  5f
.ends
