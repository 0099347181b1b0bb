wrasse-tdc stop_sweep bench: whole channel in mode W, stop swept over one coarse period
* ----------------------------------------------------------------------------
* stop_sweep.sp       Whole channel, mode W stop over one coarse period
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
* range is high from power-up, so the start-up calibration sets K. Fourteen
* conversions 65 ns apart, stop k 3 ns plus k steps after its start. The
* step is set by the supply, because the coarse period is 0.66 ns at
* 1.98 V, 0.88 ns at 1.8 V and 1.24 ns at 1.62 V (handover bench), and
* thirteen steps must span one period with each step at most a tenth of
* it. The post script checks both against K. The starts are repeated in
* its --starts.
.param t_reset = 10n
.param spacing = 65n
.param in_base = 3n
.param step    = {vdd < 1.7 ? 100p : (vdd > 1.9 ? 55p : 75p)}
.param edge    = 30p
.param t0   = 200n   s0   = {t0 + in_base}
.param t1   = 265n   s1   = {t1 + in_base + 1 * step}
.param t2   = 330n   s2   = {t2 + in_base + 2 * step}
.param t3   = 395n   s3   = {t3 + in_base + 3 * step}
.param t4   = 460n   s4   = {t4 + in_base + 4 * step}
.param t5   = 525n   s5   = {t5 + in_base + 5 * step}
.param t6   = 590n   s6   = {t6 + in_base + 6 * step}
.param t7   = 655n   s7   = {t7 + in_base + 7 * step}
.param t8   = 720n   s8   = {t8 + in_base + 8 * step}
.param t9   = 785n   s9   = {t9 + in_base + 9 * step}
.param t10  = 850n   s10  = {t10 + in_base + 10 * step}
.param t11  = 915n   s11  = {t11 + in_base + 11 * step}
.param t12  = 980n   s12  = {t12 + in_base + 12 * step}
.param t13  = 1045n  s13  = {t13 + in_base + 13 * step}
.param t_end   = 1125n

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
* The supply ramps up and the transient starts from zero (uic), because
* the operating point of the whole channel converges only after minutes
* of gmin and source stepping. The reset that follows clears what the
* latches took at power-up.
vdd     vdd  0  pwl(0 0 1n {vdd})
vss     vss  0  0

vclk    clk_s   0  pulse(0 {vdd} 2.5n {edge} {edge} 2.47n 5n)
vrst    rst_s   0  pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
vrange  range_s 0  {vdd}
vstart  start_s 0  pwl(0 0
+  {t0} 0 {t0 + edge} {vdd} {t0 + 5n} {vdd} {t0 + 5n + edge} 0
+  {t1} 0 {t1 + edge} {vdd} {t1 + 5n} {vdd} {t1 + 5n + edge} 0
+  {t2} 0 {t2 + edge} {vdd} {t2 + 5n} {vdd} {t2 + 5n + edge} 0
+  {t3} 0 {t3 + edge} {vdd} {t3 + 5n} {vdd} {t3 + 5n + edge} 0
+  {t4} 0 {t4 + edge} {vdd} {t4 + 5n} {vdd} {t4 + 5n + edge} 0
+  {t5} 0 {t5 + edge} {vdd} {t5 + 5n} {vdd} {t5 + 5n + edge} 0
+  {t6} 0 {t6 + edge} {vdd} {t6 + 5n} {vdd} {t6 + 5n + edge} 0
+  {t7} 0 {t7 + edge} {vdd} {t7 + 5n} {vdd} {t7 + 5n + edge} 0
+  {t8} 0 {t8 + edge} {vdd} {t8 + 5n} {vdd} {t8 + 5n + edge} 0
+  {t9} 0 {t9 + edge} {vdd} {t9 + 5n} {vdd} {t9 + 5n + edge} 0
+  {t10} 0 {t10 + edge} {vdd} {t10 + 5n} {vdd} {t10 + 5n + edge} 0
+  {t11} 0 {t11 + edge} {vdd} {t11 + 5n} {vdd} {t11 + 5n + edge} 0
+  {t12} 0 {t12 + edge} {vdd} {t12 + 5n} {vdd} {t12 + 5n + edge} 0
+  {t13} 0 {t13 + edge} {vdd} {t13 + 5n} {vdd} {t13 + 5n + edge} 0)
vstop   stop_s  0  pwl(0 0
+  {s0} 0 {s0 + edge} {vdd} {s0 + 5n} {vdd} {s0 + 5n + edge} 0
+  {s1} 0 {s1 + edge} {vdd} {s1 + 5n} {vdd} {s1 + 5n + edge} 0
+  {s2} 0 {s2 + edge} {vdd} {s2 + 5n} {vdd} {s2 + 5n + edge} 0
+  {s3} 0 {s3 + edge} {vdd} {s3 + 5n} {vdd} {s3 + 5n + edge} 0
+  {s4} 0 {s4 + edge} {vdd} {s4 + 5n} {vdd} {s4 + 5n + edge} 0
+  {s5} 0 {s5 + edge} {vdd} {s5 + 5n} {vdd} {s5 + 5n + edge} 0
+  {s6} 0 {s6 + edge} {vdd} {s6 + 5n} {vdd} {s6 + 5n + edge} 0
+  {s7} 0 {s7 + edge} {vdd} {s7 + 5n} {vdd} {s7 + 5n + edge} 0
+  {s8} 0 {s8 + edge} {vdd} {s8 + 5n} {vdd} {s8 + 5n + edge} 0
+  {s9} 0 {s9 + edge} {vdd} {s9 + 5n} {vdd} {s9 + 5n + edge} 0
+  {s10} 0 {s10 + edge} {vdd} {s10 + 5n} {vdd} {s10 + 5n + edge} 0
+  {s11} 0 {s11 + edge} {vdd} {s11 + 5n} {vdd} {s11 + 5n + edge} 0
+  {s12} 0 {s12 + edge} {vdd} {s12 + 5n} {vdd} {s12 + 5n + edge} 0
+  {s13} 0 {s13 + edge} {vdd} {s13 + 5n} {vdd} {s13 + 5n + edge} 0)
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
* codes are logged by the sequencer's wrapper and read by codes.py
.option noinit
* The print step of .tran would cap the time step at 50 ps through every
* idle stretch. A 1 ns cap leaves the step to the truncation error while
* edges are in flight.
.tran 50p {t_end} 0 1n uic
.save v(start) v(stop) v(xdut.done) v(valid)

* batch mode runs nothing without a .control run, a .meas or a .print
.control
run
rusage time
.endc
.end
