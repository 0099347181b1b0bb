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
* resid_end down as it does in the core.
.param edge     = 30p
.param t_startf = 2n
.param t_stopf  = 3n
.param t_clearf = 8n
.param t_mode   = 10n
.param t_startw = 12n
.param t_stopw  = 14.37n
.param t_resid  = 15.5n
.param t_clearw = 18n
.param t_end    = 21n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0

vstart  start_s  0  pwl(0 0 {t_startf} 0 {t_startf + edge} {vdd} {t_startf + 4n} {vdd} {t_startf + 4n + edge} 0
+  {t_startw} 0 {t_startw + edge} {vdd} {t_startw + 4n} {vdd} {t_startw + 4n + edge} 0)
vstop   stop_s   0  pwl(0 0 {t_stopf} 0 {t_stopf + edge} {vdd} {t_stopf + 3n} {vdd} {t_stopf + 3n + edge} 0
+  {t_stopw} 0 {t_stopw + edge} {vdd} {t_stopw + 3n} {vdd} {t_stopw + 3n + edge} 0)
vresid  resid_s  0  pwl(0 0 {t_resid} 0 {t_resid + edge} {vdd} {t_clearw + 0.2n} {vdd} {t_clearw + 0.2n + edge} 0)
vclear  clear_s  0  pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0
+  {t_clearf} 0 {t_clearf + edge} {vdd} {t_clearf + 1.4n} {vdd} {t_clearf + 1.4n + edge} 0
+  {t_clearw} 0 {t_clearw + edge} {vdd} {t_clearw + 1.4n} {vdd} {t_clearw + 1.4n + edge} 0)
varm    arm_s    0  pwl(0 0 0.3n 0 {0.3n + edge} {vdd})
vmode   mode_s   0  pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd})
rstart  start_s  start    1k
rstop   stop_s   stop     1k
rresid  resid_s  resid_r  1k
rclear  clear_s  clear_r  1k
rarm    arm_s    arm_r    1k
rmode   mode_s   mode_r   1k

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
xbres   resid_r  resid_end  vdd vss  buffer
xbclr   clear_r  clear      vdd vss  buffer

* ----------------------------------------------------------------------------
* Circuit, as in the core
* ----------------------------------------------------------------------------
* Outside calibration cal_zero is low and the coarse ring's node 1 idles low.
xformer start stop arm_c mode_c vss vss resid_end clear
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
print start_to_lead_f_ps stop_to_trail_f_ps skew_f_ps start_to_busy_f_ps run_f_max_v clear_to_lead_f_ps clear_to_trail_f_ps clear_to_busy_f_ps
print start_to_run_w_ps start_to_busy_w_ps lead_early_w_v stop_to_stop_c_w_ps stop_to_lead_w_ps resid_to_trail_w_ps clear_to_run_w_ps clear_to_lead_w_ps clear_to_busy_w_ps
.endc

.end
