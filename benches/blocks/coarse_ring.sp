wrasse-tdc coarse ring block bench: period, stop on run and on resid_end
* ----------------------------------------------------------------------------
* coarse_ring.sp      Coarse ring period, stop and hold
* ----------------------------------------------------------------------------

.include ../../spice/saff.spice
.include ../../spice/handover.spice
.include ../../spice/tspc_div2.spice
.include ../../spice/coarse_ring.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* First run: run high with no stop, then low, as clear takes q_s down.
* Second run: the hand-over pair stops the ring on a stop_c edge at an
* arbitrary phase, and run falls once the ring has been still for 5 ns.
.param edge     = 30p
.param t_run1   = 1n
.param t_fall1  = 15n
.param t_clear  = 21n
.param t_run2   = 23n
.param t_stop   = 29.37n
.param t_fall2  = 36n
.param t_end    = 38n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

vrun    run_s    0  pwl(0 0 {t_run1} 0 {t_run1 + edge} {vdd} {t_fall1} {vdd} {t_fall1 + edge} 0
+  {t_run2} 0 {t_run2 + edge} {vdd} {t_fall2} {vdd} {t_fall2 + edge} 0)
vstop   stop_s   0  pwl(0 0 {t_stop} 0 {t_stop + edge} {vdd} {t_fall2} {vdd} {t_fall2 + edge} 0)
vclear  clear_s  0  pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0
+  {t_clear} 0 {t_clear + edge} {vdd} {t_clear + 1n} {vdd} {t_clear + 1n + edge} 0)
rrun    run_s    run_r    1k
rstop   stop_s   stop_r   1k
rclear  clear_s  clear_r  1k

* run driver of the pulse former, NAND then 1.68/0.84 um inverter
xrdap   run_b    run_r    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdan   run_b    run_r    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdbp   run      run_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrdbn   run      run_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* stop_c driver of the pulse former
xsdap   stop_b   stop_r   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsdan   stop_b   stop_r   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdbp   stop_c   stop_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsdbn   stop_c   stop_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clear, two-inverter buffer
xcdap   clear_b  clear_r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcdan   clear_b  clear_r  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdbp   clear    clear_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcdbn   clear    clear_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Circuit, as in the core
* ----------------------------------------------------------------------------
xcoarse  run resid_end count_clk dff1_clk dff2_clk cal_tap gate_tap vdd vss  coarse_ring
xhand    stop_c dff1_clk dff2_clk gate_tap cnt0 vdd vss vss clear resid_end vdd vss  handover

xcrsp    count_rst run      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcrsn    count_rst run      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbit0    count_clk count_rst cnt0 vdd vss  tspc_div2
xcb0p    cnt0_b   cnt0      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcb0n    cnt0_b   cnt0      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbit1    cnt0_b   count_rst cnt1 vdd vss  tspc_div2

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* calibration stop input of the pulse former on dff1_clk
xlcn     vss  dff1_clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlcp     vdd  dff1_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* one sequencer input on each count bit
xl0n     vss  cnt0      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0p     vdd  cnt0      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xl1n     vss  cnt1      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1p     vdd  cnt1      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
* the pulse former's trail input on resid_end
xlrn     vss  resid_end vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlrp     vdd  resid_end vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire estimates of the core
cwrun    run       vss  5f
cwend    resid_end vss  3f
cwstop   stop_c    vss  2f

.save v(vdd) v(run) v(count_clk) v(dff1_clk) v(dff2_clk) v(xcoarse.n7) v(resid_end) v(cnt0) v(cnt1)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.tran 2p {t_end} 0 10p

.control
run
let h = v(vdd)[0]/2
let count = length(time)

* period over tap0 edges 3 to 8 of the first run
meas tran run1_at   when v(run)=$&h rise=1
meas tran edge1_at  when v(count_clk)=$&h rise=1
meas tran edge3_at  when v(count_clk)=$&h rise=3
meas tran edge8_at  when v(count_clk)=$&h rise=8
meas tran fall1_at  when v(run)=$&h fall=1
meas tran run2_at   when v(run)=$&h rise=2
meas tran resid_at  when v(resid_end)=$&h rise=1
meas tran fall2_at  when v(run)=$&h fall=2

* rising tap0 edges in a window
let high = v(count_clk) gt $&h
let rise = (high[1,count-1] - high[0,count-2]) gt 0.5
let later = time[1,count-1]
let run_edges = floor(mean(rise * (later lt fall1_at)) * (count - 1) + 0.5)
let fall_edges = floor(mean(rise * (later gt fall1_at) * (later lt run2_at)) * (count - 1) + 0.5)
let stop_edges = floor(mean(rise * (later gt resid_at) * (later lt fall2_at)) * (count - 1) + 0.5)

* DFF1 clock to DFF2 clock
meas tran dff1_at   when v(dff1_clk)=$&h rise=3
meas tran dff2_at   when v(dff2_clk)=$&h rise=1 td=$&dff1_at

* ring nodes once stopped
let still1 = fall1_at + 3n
let still2 = resid_at + 3n
meas tran fall_max  max v(xcoarse.n7) from=$&still1 to=$&run2_at
meas tran fall_min  min v(xcoarse.n7) from=$&still1 to=$&run2_at
meas tran stop_max  max v(xcoarse.n7) from=$&still2 to=$&fall2_at
meas tran stop_min  min v(xcoarse.n7) from=$&still2 to=$&fall2_at

* count bits half a period after tap0 edges 7 to 10, where the two bits
* must read 1 1, 0 0, 1 0 and 0 1; tap0 idles high, so its fall k + 1
* follows its rise k
meas tran after7   when v(count_clk)=$&h fall=8
meas tran after8   when v(count_clk)=$&h fall=9
meas tran after9   when v(count_clk)=$&h fall=10
meas tran after10  when v(count_clk)=$&h fall=11
meas tran b0_7     find v(cnt0) at=$&after7
meas tran b1_7     find v(cnt1) at=$&after7
meas tran b0_8     find v(cnt0) at=$&after8
meas tran b1_8     find v(cnt1) at=$&after8
meas tran b0_9     find v(cnt0) at=$&after9
meas tran b1_9     find v(cnt1) at=$&after9
meas tran b0_10    find v(cnt0) at=$&after10
meas tran b1_10    find v(cnt1) at=$&after10
let errors_78 = (b0_7 lt $&h) + (b1_7 lt $&h) + (b0_8 gt $&h) + (b1_8 gt $&h)
let errors_910 = (b0_9 lt $&h) + (b1_9 gt $&h) + (b0_10 gt $&h) + (b1_10 lt $&h)
let count_errors = errors_78 + errors_910

let period_ps = (edge8_at - edge3_at)/5*1e12
let first_edge_ps = (edge1_at - run1_at)*1e12
let run_fall_edges = fall_edges
let run_hold_swing_v = fall_max - fall_min
let resid_stop_edges = stop_edges
let resid_hold_swing_v = stop_max - stop_min
let clock_gap_ps = (dff2_at - dff1_at)*1e12
print period_ps first_edge_ps clock_gap_ps run_edges count_errors run_fall_edges run_hold_swing_v resid_stop_edges resid_hold_swing_v
.endc

.end
