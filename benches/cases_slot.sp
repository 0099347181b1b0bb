wrasse-tdc slot cases bench: 200 ns conversions and an early stop in mode W
* ----------------------------------------------------------------------------
* cases_slot.sp       Mode W slot: the longest input and an early stop
* ----------------------------------------------------------------------------

.include ../spice/saff.spice
.include ../spice/ps_stage.spice
.include ../spice/ps_entry.spice
.include ../spice/tspc_div2.spice
.include ../spice/coarse_ring.spice
.include ../spice/pulse_former.spice
.include ../spice/injector.spice
.include ../spice/ps_ring.spice
.include ../spice/completion.spice
.include ../spice/clear_timer.spice
.include ../spice/handover.spice
.include ../spice/tdc_core.spice
.include channel.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* Mode W from reset, then the start-up calibration.
*   L  199.5 ns input                     a good code, no watchdog abort
*   N  next start 250 ns after L          a good code
*   S  stop 0.4 ns before its start       no stop taken, watchdog, flagged
*   G  next start 250 ns after S          a good code
* The starts are repeated in the Makefile's SLOT_EXPECT.
.param t_reset = 10n
.param t_l     = 200n   in_l = 199.5n
.param t_n     = 450n   in_n = 2n
.param t_s     = 500n
.param t_g     = 750n   in_g = 2n
.param t_end   = 870n
.param edge    = 30p

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
* The supply ramps up and the transient starts from zero (uic), as in the
* other channel benches.
vdd     vdd  0  pwl(0 0 1n {vdd})
vss     vss  0  0

vclk    clk_s   0  pulse(0 {vdd} 2.5n {edge} {edge} 2.47n 5n)
vrst    rst_s   0  pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
vrange  range_s 0  {vdd}
vstart  start_s 0  pwl(0 0
+  {t_l} 0 {t_l + edge} {vdd} {t_l + 5n} {vdd} {t_l + 5n + edge} 0
+  {t_n} 0 {t_n + edge} {vdd} {t_n + 5n} {vdd} {t_n + 5n + edge} 0
+  {t_s} 0 {t_s + edge} {vdd} {t_s + 5n} {vdd} {t_s + 5n + edge} 0
+  {t_g} 0 {t_g + edge} {vdd} {t_g + 5n} {vdd} {t_g + 5n + edge} 0)
vstop   stop_s  0  pwl(0 0
+  {t_l + in_l} 0 {t_l + in_l + edge} {vdd} {t_l + in_l + 5n} {vdd} {t_l + in_l + 5n + edge} 0
+  {t_n + in_n} 0 {t_n + in_n + edge} {vdd} {t_n + in_n + 5n} {vdd} {t_n + in_n + 5n + edge} 0
+  {t_s - 0.4n} 0 {t_s - 0.4n + edge} {vdd} {t_s - 0.4n + 2n} {vdd} {t_s - 0.4n + 2n + edge} 0
+  {t_g + in_g} 0 {t_g + in_g + edge} {vdd} {t_g + in_g + 5n} {vdd} {t_g + in_g + 5n + edge} 0)

* source impedance of the pixel front end and the clock tree
rclk    clk_s    clk    500
rrst    rst_s    rst_n  1k
rrange  range_s  range  1k
rstart  start_s  start  1k
rstop   stop_s   stop   1k

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xdut  start stop range clk rst_n valid ready cal_busy overrange
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 code14 code15 raw_coarse0 raw_coarse1 raw_coarse2 raw_coarse3
+ raw_coarse4 raw_coarse5 raw_coarse6 raw_coarse7 raw_coarse8 raw_coarse9
+ raw_fine0 raw_fine1 raw_fine2 raw_fine3 raw_fine4 raw_fine5 raw_fine6
+ raw_fine7 raw_fine8 vdd vss wrasse_tdc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* results are logged by the sequencer's wrapper and judged by cases.py
.option noinit
* 1 ns step cap for the idle stretches, as in the function bench
.tran 50p {t_end} 0 1n uic
.save v(start) v(stop) v(xdut.done) v(valid)

* batch mode runs nothing without a .control run, a .meas or a .print
.control
run
rusage time
.endc
.end
