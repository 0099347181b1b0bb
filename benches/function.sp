wrasse-tdc function bench: whole channel from reset, mode F then mode W
* ----------------------------------------------------------------------------
* function.sp         Whole channel, both modes, calibration between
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
* Reset, then the start-up calibration. Three mode F inputs, a range
* change with its calibration, then two mode W inputs. The range changes
* 20 ns into the 1.5 ns conversion, which must still finish in mode F.
* The mode W inputs are 70 ns apart. At ss_hot the 1 ns input is done
* 46 ns after its start, and a start 1.4 ns after busy fell was lost.
* The starts are repeated in the post script's --f-starts and --w-starts.
.param t_reset = 10n
.param t_f0    = 200n   in_f0 = 0
.param t_f1    = 250n   in_f1 = 0.25n
.param t_f2    = 300n   in_f2 = 1.5n
.param t_range = 320n
.param t_w0    = 520n   in_w0 = 1n
.param t_w1    = 590n   in_w1 = 6n
.param t_end   = 690n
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
vrange  range_s 0  pwl(0 0 {t_range} 0 {t_range + edge} {vdd})
vstart  start_s 0  pwl(0 0
+  {t_f0} 0 {t_f0 + edge} {vdd} {t_f0 + 5n} {vdd} {t_f0 + 5n + edge} 0
+  {t_f1} 0 {t_f1 + edge} {vdd} {t_f1 + 5n} {vdd} {t_f1 + 5n + edge} 0
+  {t_f2} 0 {t_f2 + edge} {vdd} {t_f2 + 5n} {vdd} {t_f2 + 5n + edge} 0
+  {t_w0} 0 {t_w0 + edge} {vdd} {t_w0 + 5n} {vdd} {t_w0 + 5n + edge} 0
+  {t_w1} 0 {t_w1 + edge} {vdd} {t_w1 + 5n} {vdd} {t_w1 + 5n + edge} 0)
vstop   stop_s  0  pwl(0 0
+  {t_f0 + in_f0} 0 {t_f0 + in_f0 + edge} {vdd} {t_f0 + in_f0 + 5n} {vdd} {t_f0 + in_f0 + 5n + edge} 0
+  {t_f1 + in_f1} 0 {t_f1 + in_f1 + edge} {vdd} {t_f1 + in_f1 + 5n} {vdd} {t_f1 + in_f1 + 5n + edge} 0
+  {t_f2 + in_f2} 0 {t_f2 + in_f2 + edge} {vdd} {t_f2 + in_f2 + 5n} {vdd} {t_f2 + in_f2 + 5n + edge} 0
+  {t_w0 + in_w0} 0 {t_w0 + in_w0 + edge} {vdd} {t_w0 + in_w0 + 5n} {vdd} {t_w0 + in_w0 + 5n + edge} 0
+  {t_w1 + in_w1} 0 {t_w1 + in_w1 + edge} {vdd} {t_w1 + in_w1 + 5n} {vdd} {t_w1 + in_w1 + 5n + edge} 0)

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
* Run and figures
* ----------------------------------------------------------------------------
.option noinit
* The print step of .tran would cap the time step at 50 ps through every
* idle stretch. A 1 ns cap leaves the step to the truncation error while
* edges are in flight.
.tran 50p {t_end} 0 1n uic
.save v(start) v(stop) v(xdut.done) v(valid)

* the 1.5 ns mode F input: its start edge to its done
.meas tran f_time    trig v(start) val={vdd/2} rise=1 td={t_f2 - 1n}
+                    targ v(xdut.done) val={vdd/2} rise=1 td={t_f2 - 1n}
.meas tran f_time_ns param='f_time * 1e9'

.end
