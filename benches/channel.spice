* ----------------------------------------------------------------------------
* channel.spice       Channel testbench top with co-simulated sequencer
* ----------------------------------------------------------------------------
* The analog core is the IP. The sequencer runs in Icarus through d_cosim
* (build it first with make rtl), and the bridges, the sequencer cells'
* drive resistance and its input loads stand in for the synthesised logic.
* Every bridge and the co-simulation get explicit 10 ps delays, because
* XSPICE defaults to 1 ns. The input bridges have one threshold at half the
* supply: a band between two thresholds passes each edge as 0, x, 1, which
* Icarus counts as two rising edges.

.subckt wrasse_tdc start stop range clk rst_n valid ready cal_busy overrange
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 code14 code15 raw_coarse0 raw_coarse1 raw_coarse2 raw_coarse3
+ raw_coarse4 raw_coarse5 raw_coarse6 raw_coarse7 raw_coarse8 raw_coarse9
+ raw_fine0 raw_fine1 raw_fine2 raw_fine3 raw_fine4 raw_fine5 raw_fine6
+ raw_fine7 raw_fine8 vdd vss

xcore  start stop arm mode cal_zero cal_set cal_hold abort sample0 sample1 sample2
+ sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10 sample11
+ sample12 sample13 sample14 sample15 sample16 sample17 sample18 sample19
+ sample20 sample21 sample22 sample23 sample24 sample25 sample26 sample27
+ sample28 sample29 sample30 sample31 done clear busy start_flag handed lap_a
+ lap_b cnt0 cnt1 vdd vss tdc_core

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
atoseq  [ clk rst_n range done clear busy start_flag handed lap_a lap_b cnt0 cnt1 sample31
+  sample30 sample29 sample28 sample27 sample26 sample25 sample24 sample23
+  sample22 sample21 sample20 sample19 sample18 sample17 sample16 sample15
+  sample14 sample13 sample12 sample11 sample10 sample9 sample8 sample7
+  sample6 sample5 sample4 sample3 sample2 sample1 sample0 ]
+       [ d_clk d_rst_n d_range d_done d_clear d_busy d_start_flag d_handed
+  d_lap_a d_lap_b d_cnt0
+  d_cnt1 d_sample31 d_sample30 d_sample29 d_sample28 d_sample27 d_sample26
+  d_sample25 d_sample24 d_sample23 d_sample22 d_sample21 d_sample20
+  d_sample19 d_sample18 d_sample17 d_sample16 d_sample15 d_sample14
+  d_sample13 d_sample12 d_sample11 d_sample10 d_sample9 d_sample8 d_sample7
+  d_sample6 d_sample5 d_sample4 d_sample3 d_sample2 d_sample1 d_sample0 ]
+  to_logic
aseq    [ d_clk d_rst_n d_range d_done d_clear d_busy d_start_flag d_handed
+  d_lap_a d_lap_b d_cnt0
+  d_cnt1 d_sample31 d_sample30 d_sample29 d_sample28 d_sample27 d_sample26
+  d_sample25 d_sample24 d_sample23 d_sample22 d_sample21 d_sample20
+  d_sample19 d_sample18 d_sample17 d_sample16 d_sample15 d_sample14
+  d_sample13 d_sample12 d_sample11 d_sample10 d_sample9 d_sample8 d_sample7
+  d_sample6 d_sample5 d_sample4 d_sample3 d_sample2 d_sample1 d_sample0 ]
+       [ d_arm_l d_mode_l d_cal_zero_l d_cal_set_l d_cal_hold_l d_abort_l d_valid d_ready
+  d_cal_busy d_overrange d_code15 d_code14 d_code13 d_code12 d_code11
+  d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+  d_code1 d_code0 d_raw_coarse9 d_raw_coarse8 d_raw_coarse7 d_raw_coarse6
+  d_raw_coarse5 d_raw_coarse4 d_raw_coarse3 d_raw_coarse2 d_raw_coarse1
+  d_raw_coarse0 d_raw_fine8 d_raw_fine7 d_raw_fine6 d_raw_fine5 d_raw_fine4
+  d_raw_fine3 d_raw_fine2 d_raw_fine1 d_raw_fine0 ] sequencer
afromseq [ d_arm_l d_mode_l d_cal_zero_l d_cal_set_l d_cal_hold_l d_abort_l d_valid d_ready
+  d_cal_busy d_overrange d_code15 d_code14 d_code13 d_code12 d_code11
+  d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+  d_code1 d_code0 d_raw_coarse9 d_raw_coarse8 d_raw_coarse7 d_raw_coarse6
+  d_raw_coarse5 d_raw_coarse4 d_raw_coarse3 d_raw_coarse2 d_raw_coarse1
+  d_raw_coarse0 d_raw_fine8 d_raw_fine7 d_raw_fine6 d_raw_fine5 d_raw_fine4
+  d_raw_fine3 d_raw_fine2 d_raw_fine1 d_raw_fine0 ]
+        [ arm_l mode_l cal_zero_l cal_set_l cal_hold_l abort_l valid ready cal_busy
+  overrange code15 code14 code13 code12 code11 code10 code9 code8 code7 code6
+  code5 code4 code3 code2 code1 code0 raw_coarse9 raw_coarse8 raw_coarse7
+  raw_coarse6 raw_coarse5 raw_coarse4 raw_coarse3 raw_coarse2 raw_coarse1
+  raw_coarse0 raw_fine8 raw_fine7 raw_fine6 raw_fine5 raw_fine4 raw_fine3
+  raw_fine2 raw_fine1 raw_fine0 ] to_analog

* output resistance of the sequencer's driving cells
rarm    arm_l       arm       2k
rmode   mode_l      mode      2k
rcal    cal_zero_l  cal_zero  2k
rset    cal_set_l   cal_set   2k
rhold   cal_hold_l  cal_hold  2k
rabort  abort_l     abort     2k

* logic input loads on the core's outputs
cldone     done     vss  2f
clclear    clear    vss  2f
clbusy     busy     vss  2f
clflag     start_flag vss 2f
clhanded   handed   vss  2f
cllap_a    lap_a    vss  2f
cllap_b    lap_b    vss  2f
clcnt0     cnt0     vss  2f
clcnt1     cnt1     vss  2f

.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p
.model sequencer d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/tdc_sequencer.vvp"]
.ends
