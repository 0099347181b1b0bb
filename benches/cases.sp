wrasse-tdc cases bench: faults of timing and control, each followed by a good conversion
* ----------------------------------------------------------------------------
* cases.sp            Missing stops, reset and range change mid-conversion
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
* Power-up with part of the ring high, then a reset and the start-up
* calibration. Each case below is followed by a 0.5 ns (mode F) or 2 ns
* (mode W) conversion that must give a good code.
*   A  mode F start with no stop          watchdog, flagged code
*   B  reset 5 ns into a conversion       calibration again, no result
*   E  1.49 ns mode F, next start 40 ns after it, about 2 ns after re-arm
*   C  range change 2 ns into a mode F conversion, which finishes first
*   D  mode W start with no stop          watchdog at about 205 ns, flagged
* The calibration for mode W is ready about 803 ns (tt) and 818 ns (ss_hot)
* after power-up, since the serial arithmetic holds each calibration result
* for eight clk cycles, and a result of mode W comes about 50 ns after its
* done. The starts are repeated in the Makefile's REVIEW_EXPECT.
.param t_reset = 10n
.param t_a     = 150n
.param t_a_ok  = 240n
.param t_b     = 300n
.param t_b_rst = 305n
.param t_b_ok  = 470n
.param t_e     = 520n
.param t_e_ok  = 560n
.param t_c     = 620n
.param t_c_rng = 622n
.param t_c_ok  = 830n
.param t_d     = 890n
.param t_d_ok  = 1140n
.param t_end   = 1280n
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
vrst    rst_s   0  pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd}
+                      {t_b_rst} {vdd} {t_b_rst + edge} 0 {t_b_rst + 10n} 0 {t_b_rst + 10n + edge} {vdd})
vrange  range_s 0  pwl(0 0 {t_c_rng} 0 {t_c_rng + edge} {vdd})
vstart  start_s 0  pwl(0 0
+  {t_a}    0 {t_a + edge}    {vdd} {t_a + 5n}    {vdd} {t_a + 5n + edge}    0
+  {t_a_ok} 0 {t_a_ok + edge} {vdd} {t_a_ok + 5n} {vdd} {t_a_ok + 5n + edge} 0
+  {t_b}    0 {t_b + edge}    {vdd} {t_b + 5n}    {vdd} {t_b + 5n + edge}    0
+  {t_b_ok} 0 {t_b_ok + edge} {vdd} {t_b_ok + 5n} {vdd} {t_b_ok + 5n + edge} 0
+  {t_e}    0 {t_e + edge}    {vdd} {t_e + 5n}    {vdd} {t_e + 5n + edge}    0
+  {t_e_ok} 0 {t_e_ok + edge} {vdd} {t_e_ok + 5n} {vdd} {t_e_ok + 5n + edge} 0
+  {t_c}    0 {t_c + edge}    {vdd} {t_c + 5n}    {vdd} {t_c + 5n + edge}    0
+  {t_c_ok} 0 {t_c_ok + edge} {vdd} {t_c_ok + 5n} {vdd} {t_c_ok + 5n + edge} 0
+  {t_d}    0 {t_d + edge}    {vdd} {t_d + 5n}    {vdd} {t_d + 5n + edge}    0
+  {t_d_ok} 0 {t_d_ok + edge} {vdd} {t_d_ok + 5n} {vdd} {t_d_ok + 5n + edge} 0)
vstop   stop_s  0  pwl(0 0
+  {t_a_ok + 0.5n} 0 {t_a_ok + 0.5n + edge} {vdd} {t_a_ok + 5n} {vdd} {t_a_ok + 5n + edge} 0
+  {t_b + 1.5n}    0 {t_b + 1.5n + edge}    {vdd} {t_b + 5n}    {vdd} {t_b + 5n + edge}    0
+  {t_b_ok + 0.5n} 0 {t_b_ok + 0.5n + edge} {vdd} {t_b_ok + 5n} {vdd} {t_b_ok + 5n + edge} 0
+  {t_e + 1.49n}   0 {t_e + 1.49n + edge}   {vdd} {t_e + 5n}    {vdd} {t_e + 5n + edge}    0
+  {t_e_ok + 0.5n} 0 {t_e_ok + 0.5n + edge} {vdd} {t_e_ok + 5n} {vdd} {t_e_ok + 5n + edge} 0
+  {t_c + 1.5n}    0 {t_c + 1.5n + edge}    {vdd} {t_c + 5n}    {vdd} {t_c + 5n + edge}    0
+  {t_c_ok + 2n}   0 {t_c_ok + 2n + edge}   {vdd} {t_c_ok + 6n} {vdd} {t_c_ok + 6n + edge} 0
+  {t_d_ok + 2n}   0 {t_d_ok + 2n + edge}   {vdd} {t_d_ok + 6n} {vdd} {t_d_ok + 6n + edge} 0)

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

* unknown ring state at power-up
.ic v(xdut.xcore.xring.tap3)=1.8  v(xdut.xcore.xring.tap4)=1.8  v(xdut.xcore.xring.tap5)=1.8
+   v(xdut.xcore.xring.tap17)=1.8 v(xdut.xcore.xring.tap18)=1.8 v(xdut.xcore.xring.tap29)=1.8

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
