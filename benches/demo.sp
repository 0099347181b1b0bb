wrasse-tdc demo: calibration and one mode W conversion at typical
* ----------------------------------------------------------------------------
* demo.sp             Short channel sequence in mode W, codes printed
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
* Reset in mode W, the start-up calibration and one input, which starts
* once the calibration is ready (147.5 ns). Each whole-channel conversion
* costs minutes of one core, and a mode F input would need a range change
* and a second calibration. The start and input are repeated in the
* Makefile's demo target.
.param t_reset = 10n
.param t_w0    = 155n   in_w0 = 17.4n
.param t_end   = 265n
.param edge    = 30p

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
+  {t_w0} 0 {t_w0 + edge} {vdd} {t_w0 + 5n} {vdd} {t_w0 + 5n + edge} 0)
vstop   stop_s  0  pwl(0 0
+  {t_w0 + in_w0} 0 {t_w0 + in_w0 + edge} {vdd} {t_w0 + in_w0 + 5n} {vdd} {t_w0 + in_w0 + 5n + edge} 0)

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
.option noinit
* The print step of .tran would cap the time step at 50 ps through every
* idle stretch. A 1 ns cap leaves the step to the truncation error while
* edges are in flight.
.tran 50p {t_end} 0 1n uic
.save v(start) v(stop) v(xdut.done) v(valid) v(xdut.cnt0)

* Coarse period from four count edges of the input, for the LSB that
* calibration implies (period over K). The codes are logged by the
* sequencer's wrapper and printed by codes.py. With these .meas cards a
* .control section would run the transient twice.
.meas tran count_span trig v(xdut.cnt0) val={vdd/2} rise=1 td={t_w0 + 2n}
+                     targ v(xdut.cnt0) val={vdd/2} rise=3 td={t_w0 + 2n}
.meas tran coarse_period_ps param='count_span / 4 * 1e12'

.end
