wrasse-tdc handover bench: coarse ring, hand-over pair and calibration force
* ----------------------------------------------------------------------------
* handover.sp         Coarse ring stop margins and calibration residues
* ----------------------------------------------------------------------------

.include ../spice/saff.spice
.include ../spice/tspc_div2.spice
.include ../spice/coarse_ring.spice
.include ../spice/pulse_former.spice
.include ../spice/handover.spice

* ----------------------------------------------------------------------------
* Timeline (ns)
* ----------------------------------------------------------------------------
* Three mode W conversions at other stop phases, then the two calibration
* conversions in the sequencer's order: the long one (cal_set rises with
* cal_zero), then the short one (cal_set high before arm rises). clear
* follows every conversion, as the clear timer would.
.param t_c0 = 10n   in_c0 = 2.3n
.param t_c1 = 20n   in_c1 = 2.62n
.param t_c2 = 30n   in_c2 = 2.94n
.param t_arm_a  = 42n
.param t_cal_a  = 45n
.param t_cal_a_end = 52n
.param t_arm_b  = 56n
.param t_cal_b  = 59n
.param t_cal_b_end = 66n
.param t_end    = 70n
.param edge     = 30p

vdd     vdd      0  {vdd}
vss     vss      0  0

vstart  start_s  0  pwl(0 0
+  {t_c0} 0 {t_c0 + edge} {vdd} {t_c0 + 3n} {vdd} {t_c0 + 3n + edge} 0
+  {t_c1} 0 {t_c1 + edge} {vdd} {t_c1 + 3n} {vdd} {t_c1 + 3n + edge} 0
+  {t_c2} 0 {t_c2 + edge} {vdd} {t_c2 + 3n} {vdd} {t_c2 + 3n + edge} 0)
vstop   stop_s   0  pwl(0 0
+  {t_c0 + in_c0} 0 {t_c0 + in_c0 + edge} {vdd} {t_c0 + in_c0 + 3n} {vdd} {t_c0 + in_c0 + 3n + edge} 0
+  {t_c1 + in_c1} 0 {t_c1 + in_c1 + edge} {vdd} {t_c1 + in_c1 + 3n} {vdd} {t_c1 + in_c1 + 3n + edge} 0
+  {t_c2 + in_c2} 0 {t_c2 + in_c2 + edge} {vdd} {t_c2 + in_c2 + 3n} {vdd} {t_c2 + in_c2 + 3n + edge} 0)
* clear after each conversion and at power-up
vclear  clear_s  0  pwl(0 {vdd} 4n {vdd} {4n + edge} 0
+  {t_c0 + 7n} 0 {t_c0 + 7n + edge} {vdd} {t_c0 + 8n} {vdd} {t_c0 + 8n + edge} 0
+  {t_c1 + 7n} 0 {t_c1 + 7n + edge} {vdd} {t_c1 + 8n} {vdd} {t_c1 + 8n + edge} 0
+  {t_c2 + 7n} 0 {t_c2 + 7n + edge} {vdd} {t_c2 + 8n} {vdd} {t_c2 + 8n + edge} 0
+  {t_cal_a + 5n} 0 {t_cal_a + 5n + edge} {vdd} {t_cal_a + 6n} {vdd} {t_cal_a + 6n + edge} 0
+  {t_cal_b + 5n} 0 {t_cal_b + 5n + edge} {vdd} {t_cal_b + 6n} {vdd} {t_cal_b + 6n + edge} 0)
* sequencer levels: arm, cal_zero, cal_set
varm    arm_s    0  pwl(0 0 5n 0 {5n + edge} {vdd}
+  {t_arm_a - 2n} {vdd} {t_arm_a - 2n + edge} 0 {t_arm_a} 0 {t_arm_a + edge} {vdd}
+  {t_arm_b - 2n} {vdd} {t_arm_b - 2n + edge} 0 {t_arm_b} 0 {t_arm_b + edge} {vdd})
vcal    cal_s    0  pwl(0 0 {t_cal_a} 0 {t_cal_a + edge} {vdd} {t_cal_a_end} {vdd} {t_cal_a_end + edge} 0
+  {t_cal_b} 0 {t_cal_b + edge} {vdd} {t_cal_b_end} {vdd} {t_cal_b_end + edge} 0)
vset    set_s    0  pwl(0 0 {t_cal_a} 0 {t_cal_a + edge} {vdd} {t_cal_b_end} {vdd} {t_cal_b_end + edge} 0)

* source impedance, then the core's two-inverter input buffers
rstart  start_s  start  1k
rstop   stop_s   stop   1k
rclear  clear_s  clear_r 2k
rarm    arm_s    arm_r  2k
rcal    cal_s    cal_r  2k
rset    set_s    set_r  2k
xbclr   clear_r  clear  vdd vss  buffer
xbarm   arm_r    arm    vdd vss  buffer
xbcal   cal_r    cal    vdd vss  buffer
xbset   set_r    set    vdd vss  buffer

.subckt buffer in out vdd vss
xp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* ----------------------------------------------------------------------------
* Circuit, wired as in tdc_core
* ----------------------------------------------------------------------------
xformer  start stop arm vdd cal cal cal_tap resid_end clear
+        lead trail run stop_c busy vdd vss  pulse_former
xring    run resid_end count_clk dff1_clk dff2_clk cal_tap gate_tap vdd vss  coarse_ring
xhand    stop_c dff1_clk dff2_clk gate_tap cnt0 arm cal set clear resid_end vdd vss  handover

xcrsp  count_rst run   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcrsn  count_rst run   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbit0  count_clk count_rst cnt0 vdd vss  tspc_div2
xcb0p  cnt0_b   cnt0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcb0n  cnt0_b   cnt0   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xbit1  cnt0_b count_rst cnt1 vdd vss  tspc_div2

* loads of the fine ring's injector and the sequencer's inputs
cllead   lead   vss  3f
cltrail  trail  vss  3f
clcnt0   cnt0   vss  2f
clcnt1   cnt1   vss  2f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 5p {t_end} 0 5p
.save v(xring.en) v(xring.n4) v(dff1_clk) v(dff2_clk) v(count_clk) v(cal_tap) v(stop_c)
+ v(lead) v(trail) v(cnt0) v(cnt1) v(cal) v(xhand.q1)

.control
run
set wr_singlescale
set wr_vecnames
wrdata handover.txt v(xring.en) v(xring.n4) v(dff1_clk) v(dff2_clk) v(count_clk) v(cal_tap)
+ v(stop_c) v(lead) v(trail) v(cnt0) v(cnt1) v(cal) v(xhand.q1)
rusage time
.endc

.end
