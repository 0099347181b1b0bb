wrasse-tdc pulse_former block bench: lead, trail, run and busy in modes F and W
* ----------------------------------------------------------------------------
* pulse_former.sp     Edge delays of the pulse former in both modes
* ----------------------------------------------------------------------------

.include ../../spice/saff.spice
.include ../../spice/pulse_former.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* Mode F: a 1 ns input, then clear. Mode W: start, stop 2.37 ns later, the
* hand-over's resid_end 1.13 ns after that, then clear, which takes
* resid_end down as it does in the core. Then the stop enable in mode W,
* each case followed by clear:
*   a stop with no start                  must change nothing
*   a stop 0.4 ns before its start        must change nothing
*   a stop with its start                 must be taken
*   arm falls mid-conversion, stop, start the stop is taken, busy holds
*   start and stop under hold             must change nothing
.param edge     = 30p
.param t_startf = 2n
.param t_stopf  = 3n
.param t_clearf = 8n
.param t_mode   = 10n
.param t_startw = 12n
.param t_stopw  = 14.37n
.param t_resid  = 15.5n
.param t_clearw = 18n
.param t_stray  = 22n
.param t_early  = 26n
.param t_clearx = 30n
.param t_same   = 33n
.param t_clears = 37n
.param t_drain  = 40n
.param t_disarm = 41n
.param t_clearo = 46n
.param t_rearm  = 47n
.param t_hold   = 48n
.param t_held   = 49n
.param t_free   = 52n
.param t_end    = 54n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

vstart  start_s  0  pwl(0 0 {t_startf} 0 {t_startf + edge} {vdd} {t_startf + 4n} {vdd} {t_startf + 4n + edge} 0
+  {t_startw} 0 {t_startw + edge} {vdd} {t_startw + 4n} {vdd} {t_startw + 4n + edge} 0
+  {t_early + 0.4n} 0 {t_early + 0.4n + edge} {vdd} {t_early + 2n} {vdd} {t_early + 2n + edge} 0
+  {t_same} 0 {t_same + edge} {vdd} {t_same + 2n} {vdd} {t_same + 2n + edge} 0
+  {t_drain} 0 {t_drain + edge} {vdd} {t_drain + 1n} {vdd} {t_drain + 1n + edge} 0
+  {t_drain + 3n} 0 {t_drain + 3n + edge} {vdd} {t_drain + 4n} {vdd} {t_drain + 4n + edge} 0
+  {t_held} 0 {t_held + edge} {vdd} {t_held + 1n} {vdd} {t_held + 1n + edge} 0)
vstop   stop_s   0  pwl(0 0 {t_stopf} 0 {t_stopf + edge} {vdd} {t_stopf + 3n} {vdd} {t_stopf + 3n + edge} 0
+  {t_stopw} 0 {t_stopw + edge} {vdd} {t_stopw + 3n} {vdd} {t_stopw + 3n + edge} 0
+  {t_stray} 0 {t_stray + edge} {vdd} {t_stray + 1n} {vdd} {t_stray + 1n + edge} 0
+  {t_early} 0 {t_early + edge} {vdd} {t_early + 1n} {vdd} {t_early + 1n + edge} 0
+  {t_same} 0 {t_same + edge} {vdd} {t_same + 2n} {vdd} {t_same + 2n + edge} 0
+  {t_drain + 2n} 0 {t_drain + 2n + edge} {vdd} {t_drain + 3n} {vdd} {t_drain + 3n + edge} 0
+  {t_held + 0.5n} 0 {t_held + 0.5n + edge} {vdd} {t_held + 1.5n} {vdd} {t_held + 1.5n + edge} 0)
vresid  resid_s  0  pwl(0 0 {t_resid} 0 {t_resid + edge} {vdd} {t_clearw + 0.2n} {vdd} {t_clearw + 0.2n + edge} 0)
vclear  clear_s  0  pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0
+  {t_clearf} 0 {t_clearf + edge} {vdd} {t_clearf + 1.4n} {vdd} {t_clearf + 1.4n + edge} 0
+  {t_clearw} 0 {t_clearw + edge} {vdd} {t_clearw + 1.4n} {vdd} {t_clearw + 1.4n + edge} 0
+  {t_clearx} 0 {t_clearx + edge} {vdd} {t_clearx + 1.4n} {vdd} {t_clearx + 1.4n + edge} 0
+  {t_clears} 0 {t_clears + edge} {vdd} {t_clears + 1.4n} {vdd} {t_clears + 1.4n + edge} 0
+  {t_clearo} 0 {t_clearo + edge} {vdd} {t_clearo + 0.6n} {vdd} {t_clearo + 0.6n + edge} 0)
varm    arm_s    0  pwl(0 0 0.3n 0 {0.3n + edge} {vdd}
+  {t_disarm} {vdd} {t_disarm + edge} 0 {t_rearm} 0 {t_rearm + edge} {vdd})
vhold   hold_s   0  pwl(0 0 {t_hold} 0 {t_hold + edge} {vdd} {t_free} {vdd} {t_free + edge} 0)
vmode   mode_s   0  pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd})
rstart  start_s  start    1k
rstop   stop_s   stop     1k
rresid  resid_s  resid_r  1k
rclear  clear_s  clear_r  1k
rarm    arm_s    arm_r    1k
rmode   mode_s   mode_r   1k
rhold   hold_s   hold_r   1k

* two-inverter buffers: the core's control inputs, the hand-over's output
* and the clear driver
.subckt buffer in out vdd vss
xap   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xan   mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbn   out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
xbarm   arm_r    arm_c      vdd vss  buffer
xbmode  mode_r   mode_c     vdd vss  buffer
xbhold  hold_r   hold_c     vdd vss  buffer
xbres   resid_r  resid_end  vdd vss  buffer
xbclr   clear_r  clear      vdd vss  buffer

* ----------------------------------------------------------------------------
* Circuit, as in the core
* ----------------------------------------------------------------------------
* cal_zero stays low and the coarse ring's calibration tap idles low.
xformer start stop arm_c mode_c vss hold_c vss resid_end clear
+       lead trail run stop_c busy vdd vss  pulse_former

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* lead and trail: the injector's input inverters
xllp    vdd  lead    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlln    vss  lead    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltp    vdd  trail   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xltn    vss  trail   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* run: the coarse ring's enable inverter and the count reset inverter
xlr1p   vdd  run     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr1n   vss  run     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlr2p   vdd  run     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlr2n   vss  run     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stop_c: the hand-over's inverter and DFF1's data input
xlsp    vdd  stop_c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlsn    vss  stop_c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlsd    vss  stop_c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* busy: the start flag's clock input and one sequencer input
xlbt    vss  busy    vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xlbc    vdd  busy    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlbn    vss  busy    vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlbp    vdd  busy    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* wire estimates of the core
cwinj   lead    vss  1f
cwtrl   trail   vss  1f
cwrun   run     vss  3f

.save v(vdd) v(start) v(stop) v(resid_end) v(clear) v(lead) v(trail) v(run) v(stop_c) v(busy)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.tran 2p {t_end} 0 10p

.control
run
let h = v(vdd)[0]/2

* mode F
meas tran startf_at  when v(start)=$&h rise=1
meas tran stopf_at   when v(stop)=$&h rise=1
meas tran leadf_at   when v(lead)=$&h rise=1
meas tran trailf_at  when v(trail)=$&h rise=1
meas tran busyf_at   when v(busy)=$&h rise=1
meas tran clearf_at  when v(clear)=$&h rise=1
meas tran leadf_off  when v(lead)=$&h fall=1
meas tran trailf_off when v(trail)=$&h fall=1
meas tran busyf_off  when v(busy)=$&h fall=1
meas tran run_f_max  max v(run) from=1n to=9.9n

* mode W
meas tran startw_at  when v(start)=$&h rise=2
meas tran stopw_at   when v(stop)=$&h rise=2
meas tran residw_at  when v(resid_end)=$&h rise=1
meas tran clearw_at  when v(clear)=$&h rise=2
meas tran runw_at    when v(run)=$&h rise=1
meas tran busyw_at   when v(busy)=$&h rise=2
meas tran stopcw_at  when v(stop_c)=$&h rise=2
meas tran leadw_at   when v(lead)=$&h rise=2
meas tran trailw_at  when v(trail)=$&h rise=2
meas tran runw_off   when v(run)=$&h fall=1
meas tran leadw_off  when v(lead)=$&h fall=2
meas tran trailw_off when v(trail)=$&h fall=2
meas tran busyw_off  when v(busy)=$&h fall=2
meas tran lead_w_max max v(lead) from=11n to=$&stopw_at

let start_to_lead_f_ps = (leadf_at - startf_at)*1e12
let stop_to_trail_f_ps = (trailf_at - stopf_at)*1e12
let skew_f_ps = stop_to_trail_f_ps - start_to_lead_f_ps
let start_to_busy_f_ps = (busyf_at - startf_at)*1e12
let run_f_max_v = run_f_max
let clear_to_lead_f_ps = (leadf_off - clearf_at)*1e12
let clear_to_trail_f_ps = (trailf_off - clearf_at)*1e12
let clear_to_busy_f_ps = (busyf_off - clearf_at)*1e12
let start_to_run_w_ps = (runw_at - startw_at)*1e12
let start_to_busy_w_ps = (busyw_at - startw_at)*1e12
let lead_early_w_v = lead_w_max
let stop_to_stop_c_w_ps = (stopcw_at - stopw_at)*1e12
let stop_to_lead_w_ps = (leadw_at - stopw_at)*1e12
let resid_to_trail_w_ps = (trailw_at - residw_at)*1e12
let clear_to_run_w_ps = (runw_off - clearw_at)*1e12
let clear_to_lead_w_ps = (leadw_off - clearw_at)*1e12
let clear_to_busy_w_ps = (busyw_off - clearw_at)*1e12

* stop enable, windows as in the timeline
meas tran stray_stop_max max v(stop_c) from=22n to=26n
meas tran early_stop_max max v(stop_c) from=26n to=30n
meas tran same_stop_at   when v(stop)=$&h rise=5
meas tran same_stop_c_at when v(stop_c)=$&h rise=3
meas tran drain_stop_at  when v(stop)=$&h rise=6
meas tran drain_stop_c   when v(stop_c)=$&h rise=4
meas tran drain_busy_min min v(busy) from=$&drain_stop_c to=46n
meas tran held_busy_max  max v(busy) from=48n to=52n
meas tran held_stop_max  max v(stop_c) from=48n to=52n
let stray_stop_v = stray_stop_max
let early_stop_v = early_stop_max
let same_stop_ps = (same_stop_c_at - same_stop_at)*1e12
let drain_stop_ps = (drain_stop_c - drain_stop_at)*1e12
let drain_busy_v = drain_busy_min
let held_busy_v = held_busy_max
let held_stop_v = held_stop_max
print start_to_lead_f_ps stop_to_trail_f_ps skew_f_ps start_to_busy_f_ps run_f_max_v clear_to_lead_f_ps clear_to_trail_f_ps clear_to_busy_f_ps
print start_to_run_w_ps start_to_busy_w_ps lead_early_w_v stop_to_stop_c_w_ps stop_to_lead_w_ps resid_to_trail_w_ps clear_to_run_w_ps clear_to_lead_w_ps clear_to_busy_w_ps
print stray_stop_v early_stop_v same_stop_ps drain_stop_ps drain_busy_v held_busy_v held_stop_v
.endc

.end
