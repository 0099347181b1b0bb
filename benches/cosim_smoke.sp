cosim_smoke sequencer reset and calibration request through d_cosim
* ----------------------------------------------------------------------------
* cosim_smoke.sp      Sequencer reset and calibration request through d_cosim
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 200 MHz clock and reset release at 20 ns, every source behind 1 k
vclk    clk_src    0  pulse(0 1.8 1n 30p 30p 2.47n 5n)
vrst    rst_src    0  pwl(0 0 20n 0 20.03n 1.8)
vlow    low_src    0  0
rclk    clk_src    clk      1k
rrst    rst_src    rst_n    1k
rlow    low_src    low      1k

* ----------------------------------------------------------------------------
* Bridges and sequencer
* ----------------------------------------------------------------------------

* The brackets list the most significant bit first, matching din and dout.
ain [clk rst_n low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low
+ low low low low low]
+ [d_clk d_rst_n d_range d_done d_clear d_busy d_lap_a d_lap_b d_cnt0 d_cnt1
+ d_sample31 d_sample30 d_sample29 d_sample28 d_sample27 d_sample26 d_sample25
+ d_sample24 d_sample23 d_sample22 d_sample21 d_sample20 d_sample19 d_sample18
+ d_sample17 d_sample16 d_sample15 d_sample14 d_sample13 d_sample12 d_sample11
+ d_sample10 d_sample9 d_sample8 d_sample7 d_sample6 d_sample5 d_sample4
+ d_sample3 d_sample2 d_sample1 d_sample0]
+ adc_in

aseq [d_clk d_rst_n d_range d_done d_clear d_busy d_lap_a d_lap_b d_cnt0
+ d_cnt1 d_sample31 d_sample30 d_sample29 d_sample28 d_sample27 d_sample26
+ d_sample25 d_sample24 d_sample23 d_sample22 d_sample21 d_sample20 d_sample19
+ d_sample18 d_sample17 d_sample16 d_sample15 d_sample14 d_sample13 d_sample12
+ d_sample11 d_sample10 d_sample9 d_sample8 d_sample7 d_sample6 d_sample5
+ d_sample4 d_sample3 d_sample2 d_sample1 d_sample0]
+ [d_arm d_mode d_cal_zero d_cal_set d_abort d_valid d_ready d_cal_busy
+ d_overrange d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_raw_coarse9 d_raw_coarse8 d_raw_coarse7 d_raw_coarse6 d_raw_coarse5
+ d_raw_coarse4 d_raw_coarse3 d_raw_coarse2 d_raw_coarse1 d_raw_coarse0
+ d_raw_fine8 d_raw_fine7 d_raw_fine6 d_raw_fine5 d_raw_fine4 d_raw_fine3
+ d_raw_fine2 d_raw_fine1 d_raw_fine0]
+ sequencer

aout [d_arm d_mode d_cal_zero d_cal_set d_abort d_valid d_ready d_cal_busy
+ d_overrange d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_raw_coarse9 d_raw_coarse8 d_raw_coarse7 d_raw_coarse6 d_raw_coarse5
+ d_raw_coarse4 d_raw_coarse3 d_raw_coarse2 d_raw_coarse1 d_raw_coarse0
+ d_raw_fine8 d_raw_fine7 d_raw_fine6 d_raw_fine5 d_raw_fine4 d_raw_fine3
+ d_raw_fine2 d_raw_fine1 d_raw_fine0]
+ [arm mode cal_zero cal_set abort valid ready cal_busy overrange code15
+ code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 raw_coarse9 raw_coarse8 raw_coarse7 raw_coarse6
+ raw_coarse5 raw_coarse4 raw_coarse3 raw_coarse2 raw_coarse1 raw_coarse0
+ raw_fine8 raw_fine7 raw_fine6 raw_fine5 raw_fine4 raw_fine3 raw_fine2
+ raw_fine1 raw_fine0]
+ dac_out

* Bridge and model delays default to 1 ns, so every one is set here. The
* input bridge has a single 0.9 V threshold because a band between in_low and
* in_high passes 0-x-1 to Verilog, which clocks every flip-flop twice.
.model adc_in    adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model dac_out   dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
.model sequencer d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/tdc_sequencer.vvp"]

.tran 10p 80n

.control
set num_threads=1
run
meas tran abort_in_reset    find v(abort)    at=15n
meas tran cal_busy_in_reset find v(cal_busy) at=15n
meas tran arm_in_reset      find v(arm)      at=15n
meas tran abort_release     when v(abort)=0.9    fall=1
meas tran cal_zero_rise     when v(cal_zero)=0.9 rise=1
meas tran arm_rise          when v(arm)=0.9      rise=1
meas tran mode_at_request   find v(mode)     at=60n
meas tran ready_at_request  find v(ready)    at=60n
.endc

.end
