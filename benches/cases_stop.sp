wrasse-tdc stop cases bench: starts and stops outside their conversions
* ----------------------------------------------------------------------------
* cases_stop.sp       Starts in calibration, stray and early stops, range change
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
* Mode W from reset.
*   B  a start and a stop every 3 ns through the start-up calibration's
*      first states: no result, a good K. arm rises 37.5 ns and cal_zero
*      42.5 ns after power-up (Icarus run of the sequencer alone), so the
*      starts at 38 and 41 ns fall in the arm window of conversion A.
*   Y  a stop with no start                no result
*   G1, G2 two inputs after Y              good codes
*   R  range changed 50 ns into a 100 ns input, which gives a mode W code,
*      then the calibration for mode F, whose K must match the first
*   E  mode F stop 0.4 ns before its start no stop taken, watchdog, flagged
*   F  mode F input after E                a good code
* The calibration for mode F ends about 170 ns after the mode W result of
* R, which the drain waits for. The starts are repeated in the Makefile's
* STOP_EXPECT.
.param t_reset = 10n
.param t_burst = 14n
.param t_y     = 200n
.param t_g1    = 250n   in_g1 = 2n
.param t_g2    = 300n   in_g2 = 1n
.param t_r     = 350n   in_r  = 100n
.param t_range = 400n
.param t_e     = 710n
.param t_f     = 770n   in_f  = 0.5n
.param t_end   = 840n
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
vrange  range_s 0  pwl(0 {vdd} {t_range} {vdd} {t_range + edge} 0)
vstart  start_s 0  pwl(0 0
+  {t_burst + 0n} 0 {t_burst + 0n + edge} {vdd} {t_burst + 0n + 1n} {vdd} {t_burst + 0n + 1n + edge} 0
+  {t_burst + 3n} 0 {t_burst + 3n + edge} {vdd} {t_burst + 3n + 1n} {vdd} {t_burst + 3n + 1n + edge} 0
+  {t_burst + 6n} 0 {t_burst + 6n + edge} {vdd} {t_burst + 6n + 1n} {vdd} {t_burst + 6n + 1n + edge} 0
+  {t_burst + 9n} 0 {t_burst + 9n + edge} {vdd} {t_burst + 9n + 1n} {vdd} {t_burst + 9n + 1n + edge} 0
+  {t_burst + 12n} 0 {t_burst + 12n + edge} {vdd} {t_burst + 12n + 1n} {vdd} {t_burst + 12n + 1n + edge} 0
+  {t_burst + 15n} 0 {t_burst + 15n + edge} {vdd} {t_burst + 15n + 1n} {vdd} {t_burst + 15n + 1n + edge} 0
+  {t_burst + 18n} 0 {t_burst + 18n + edge} {vdd} {t_burst + 18n + 1n} {vdd} {t_burst + 18n + 1n + edge} 0
+  {t_burst + 21n} 0 {t_burst + 21n + edge} {vdd} {t_burst + 21n + 1n} {vdd} {t_burst + 21n + 1n + edge} 0
+  {t_burst + 24n} 0 {t_burst + 24n + edge} {vdd} {t_burst + 24n + 1n} {vdd} {t_burst + 24n + 1n + edge} 0
+  {t_burst + 27n} 0 {t_burst + 27n + edge} {vdd} {t_burst + 27n + 1n} {vdd} {t_burst + 27n + 1n + edge} 0
+  {t_burst + 30n} 0 {t_burst + 30n + edge} {vdd} {t_burst + 30n + 1n} {vdd} {t_burst + 30n + 1n + edge} 0
+  {t_burst + 33n} 0 {t_burst + 33n + edge} {vdd} {t_burst + 33n + 1n} {vdd} {t_burst + 33n + 1n + edge} 0
+  {t_burst + 36n} 0 {t_burst + 36n + edge} {vdd} {t_burst + 36n + 1n} {vdd} {t_burst + 36n + 1n + edge} 0
+  {t_burst + 39n} 0 {t_burst + 39n + edge} {vdd} {t_burst + 39n + 1n} {vdd} {t_burst + 39n + 1n + edge} 0
+  {t_burst + 42n} 0 {t_burst + 42n + edge} {vdd} {t_burst + 42n + 1n} {vdd} {t_burst + 42n + 1n + edge} 0
+  {t_burst + 45n} 0 {t_burst + 45n + edge} {vdd} {t_burst + 45n + 1n} {vdd} {t_burst + 45n + 1n + edge} 0
+  {t_burst + 48n} 0 {t_burst + 48n + edge} {vdd} {t_burst + 48n + 1n} {vdd} {t_burst + 48n + 1n + edge} 0
+  {t_burst + 51n} 0 {t_burst + 51n + edge} {vdd} {t_burst + 51n + 1n} {vdd} {t_burst + 51n + 1n + edge} 0
+  {t_burst + 54n} 0 {t_burst + 54n + edge} {vdd} {t_burst + 54n + 1n} {vdd} {t_burst + 54n + 1n + edge} 0
+  {t_burst + 57n} 0 {t_burst + 57n + edge} {vdd} {t_burst + 57n + 1n} {vdd} {t_burst + 57n + 1n + edge} 0
+  {t_g1} 0 {t_g1 + edge} {vdd} {t_g1 + 5n} {vdd} {t_g1 + 5n + edge} 0
+  {t_g2} 0 {t_g2 + edge} {vdd} {t_g2 + 5n} {vdd} {t_g2 + 5n + edge} 0
+  {t_r} 0 {t_r + edge} {vdd} {t_r + 5n} {vdd} {t_r + 5n + edge} 0
+  {t_e} 0 {t_e + edge} {vdd} {t_e + 5n} {vdd} {t_e + 5n + edge} 0
+  {t_f} 0 {t_f + edge} {vdd} {t_f + 5n} {vdd} {t_f + 5n + edge} 0)
vstop   stop_s  0  pwl(0 0
+  {t_burst + 0n + 0.5n} 0 {t_burst + 0n + 0.5n + edge} {vdd} {t_burst + 0n + 0.5n + 1n} {vdd} {t_burst + 0n + 0.5n + 1n + edge} 0
+  {t_burst + 3n + 0.5n} 0 {t_burst + 3n + 0.5n + edge} {vdd} {t_burst + 3n + 0.5n + 1n} {vdd} {t_burst + 3n + 0.5n + 1n + edge} 0
+  {t_burst + 6n + 0.5n} 0 {t_burst + 6n + 0.5n + edge} {vdd} {t_burst + 6n + 0.5n + 1n} {vdd} {t_burst + 6n + 0.5n + 1n + edge} 0
+  {t_burst + 9n + 0.5n} 0 {t_burst + 9n + 0.5n + edge} {vdd} {t_burst + 9n + 0.5n + 1n} {vdd} {t_burst + 9n + 0.5n + 1n + edge} 0
+  {t_burst + 12n + 0.5n} 0 {t_burst + 12n + 0.5n + edge} {vdd} {t_burst + 12n + 0.5n + 1n} {vdd} {t_burst + 12n + 0.5n + 1n + edge} 0
+  {t_burst + 15n + 0.5n} 0 {t_burst + 15n + 0.5n + edge} {vdd} {t_burst + 15n + 0.5n + 1n} {vdd} {t_burst + 15n + 0.5n + 1n + edge} 0
+  {t_burst + 18n + 0.5n} 0 {t_burst + 18n + 0.5n + edge} {vdd} {t_burst + 18n + 0.5n + 1n} {vdd} {t_burst + 18n + 0.5n + 1n + edge} 0
+  {t_burst + 21n + 0.5n} 0 {t_burst + 21n + 0.5n + edge} {vdd} {t_burst + 21n + 0.5n + 1n} {vdd} {t_burst + 21n + 0.5n + 1n + edge} 0
+  {t_burst + 24n + 0.5n} 0 {t_burst + 24n + 0.5n + edge} {vdd} {t_burst + 24n + 0.5n + 1n} {vdd} {t_burst + 24n + 0.5n + 1n + edge} 0
+  {t_burst + 27n + 0.5n} 0 {t_burst + 27n + 0.5n + edge} {vdd} {t_burst + 27n + 0.5n + 1n} {vdd} {t_burst + 27n + 0.5n + 1n + edge} 0
+  {t_burst + 30n + 0.5n} 0 {t_burst + 30n + 0.5n + edge} {vdd} {t_burst + 30n + 0.5n + 1n} {vdd} {t_burst + 30n + 0.5n + 1n + edge} 0
+  {t_burst + 33n + 0.5n} 0 {t_burst + 33n + 0.5n + edge} {vdd} {t_burst + 33n + 0.5n + 1n} {vdd} {t_burst + 33n + 0.5n + 1n + edge} 0
+  {t_burst + 36n + 0.5n} 0 {t_burst + 36n + 0.5n + edge} {vdd} {t_burst + 36n + 0.5n + 1n} {vdd} {t_burst + 36n + 0.5n + 1n + edge} 0
+  {t_burst + 39n + 0.5n} 0 {t_burst + 39n + 0.5n + edge} {vdd} {t_burst + 39n + 0.5n + 1n} {vdd} {t_burst + 39n + 0.5n + 1n + edge} 0
+  {t_burst + 42n + 0.5n} 0 {t_burst + 42n + 0.5n + edge} {vdd} {t_burst + 42n + 0.5n + 1n} {vdd} {t_burst + 42n + 0.5n + 1n + edge} 0
+  {t_burst + 45n + 0.5n} 0 {t_burst + 45n + 0.5n + edge} {vdd} {t_burst + 45n + 0.5n + 1n} {vdd} {t_burst + 45n + 0.5n + 1n + edge} 0
+  {t_burst + 48n + 0.5n} 0 {t_burst + 48n + 0.5n + edge} {vdd} {t_burst + 48n + 0.5n + 1n} {vdd} {t_burst + 48n + 0.5n + 1n + edge} 0
+  {t_burst + 51n + 0.5n} 0 {t_burst + 51n + 0.5n + edge} {vdd} {t_burst + 51n + 0.5n + 1n} {vdd} {t_burst + 51n + 0.5n + 1n + edge} 0
+  {t_burst + 54n + 0.5n} 0 {t_burst + 54n + 0.5n + edge} {vdd} {t_burst + 54n + 0.5n + 1n} {vdd} {t_burst + 54n + 0.5n + 1n + edge} 0
+  {t_burst + 57n + 0.5n} 0 {t_burst + 57n + 0.5n + edge} {vdd} {t_burst + 57n + 0.5n + 1n} {vdd} {t_burst + 57n + 0.5n + 1n + edge} 0
+  {t_y} 0 {t_y + edge} {vdd} {t_y + 5n} {vdd} {t_y + 5n + edge} 0
+  {t_g1 + in_g1} 0 {t_g1 + in_g1 + edge} {vdd} {t_g1 + in_g1 + 5n} {vdd} {t_g1 + in_g1 + 5n + edge} 0
+  {t_g2 + in_g2} 0 {t_g2 + in_g2 + edge} {vdd} {t_g2 + in_g2 + 5n} {vdd} {t_g2 + in_g2 + 5n + edge} 0
+  {t_r + in_r} 0 {t_r + in_r + edge} {vdd} {t_r + in_r + 5n} {vdd} {t_r + in_r + 5n + edge} 0
+  {t_e - 0.4n} 0 {t_e - 0.4n + edge} {vdd} {t_e - 0.4n + 2n} {vdd} {t_e - 0.4n + 2n + edge} 0
+  {t_f + in_f} 0 {t_f + in_f + edge} {vdd} {t_f + in_f + 5n} {vdd} {t_f + in_f + 5n + edge} 0)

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
