// ----------------------------------------------------------------------------
// logic_bench.sv      Self-checking testbench of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

  localparam int  CORNERS       = 4;
  localparam real CLK_PERIOD    = 5.0;
  localparam int  SLOTS         = 8192;
  localparam int  OFFSET        = 64;
  localparam int  K_MIN         = 80;
  localparam int  K_MAX         = 140;

  // waits, in clk cycles
  localparam int  READY_CYCLES  = 600;
  localparam int  END_CYCLES    = 120;
  localparam int  REARM_CYCLES  = 20;
  localparam int  RESULT_CYCLES = 40;
  localparam int  QUIET_CYCLES  = 60;

  localparam int  SHOWN_FAILURES = 400;

  // starts of the fast case in each mode, re-arm waits in 10 ps steps
  localparam int  FAST_STARTS   = 200;
  localparam int  REARM_STEPS   = REARM_CYCLES * 500;

  // watchdog windows, ns from the start edge
  localparam real F_ABORT_MIN   = 40.0;
  localparam real F_ABORT_MAX   = 50.0;
  localparam real W_INPUT       = 200.0;
  localparam real W_HANDED_BY   = 202.5;
  localparam real W_ABORT_BY    = 225.0;
  localparam real W_SLOT        = 250.0;
  localparam real BACKSTOP_MIN  = 240.0;
  localparam real BACKSTOP_MAX  = 246.0;

  // model outcomes (logic_core)
  localparam int  RUNNING       = 0;
  localparam int  FINISHED      = 1;
  localparam int  ABORTED       = 2;
  localparam int  RESET         = 3;

  // calibration states as the outputs show them
  localparam int  CAL_WAIT_A    = 0;
  localparam int  CAL_ARM_A     = 1;
  localparam int  CAL_CONV_A    = 2;
  localparam int  CAL_WAIT_B    = 3;
  localparam int  CAL_ARM_B     = 4;
  localparam int  CAL_CONV_B    = 5;
  localparam int  NOT_CAL       = -1;
  localparam int  UNKNOWN_STATE = -2;

  // --------------------------------------------------------------------------
  // Sequencer and core
  // --------------------------------------------------------------------------

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        range = 1'b1;
  logic        done;
  logic        clear;
  logic        busy;
  logic        start_flag;
  logic        handed;
  logic        lap_a;
  logic        lap_b;
  logic        cnt0;
  logic        cnt1;
  logic [31:0] sample;
  logic        arm;
  logic        mode;
  logic        cal_zero;
  logic        cal_set;
  logic        cal_hold;
  logic        abort;
  logic [15:0] code;
  logic [9:0]  raw_coarse;
  logic [8:0]  raw_fine;
  logic        valid;
  logic        ready;
  logic        cal_busy;
  logic        overrange;

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  tdc_sequencer dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .range      (range),
    .done       (done),
    .clear      (clear),
    .busy       (busy),
    .start_flag (start_flag),
    .handed     (handed),
    .lap_a      (lap_a),
    .lap_b      (lap_b),
    .cnt0       (cnt0),
    .cnt1       (cnt1),
    .sample     (sample),
    .arm        (arm),
    .mode       (mode),
    .cal_zero   (cal_zero),
    .cal_set    (cal_set),
    .cal_hold   (cal_hold),
    .abort      (abort),
    .code       (code),
    .raw_coarse (raw_coarse),
    .raw_fine   (raw_fine),
    .valid      (valid),
    .ready      (ready),
    .cal_busy   (cal_busy),
    .overrange  (overrange)
  );

  logic_core core (
    .rst_n      (rst_n),
    .arm        (arm),
    .mode       (mode),
    .cal_zero   (cal_zero),
    .cal_set    (cal_set),
    .cal_hold   (cal_hold),
    .abort      (abort),
    .done       (done),
    .clear      (clear),
    .busy       (busy),
    .start_flag (start_flag),
    .handed     (handed),
    .lap_a      (lap_a),
    .lap_b      (lap_b),
    .cnt0       (cnt0),
    .cnt1       (cnt1),
    .sample     (sample)
  );

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int    checks          = 0;
  int    failures        = 0;
  string case_name       = "none";
  int    case_checks     = 0;
  int    case_failures   = 0;
  int    case_strays     = 0;
  int    case_protocol   = 0;
  int    case_cal_aborts = 0;
  int    case_unknown    = 0;
  int    unknown_cycles  = 0;
  int    k_expect        = 0;
  int    guard_expect    = 0;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL %s %s at %0.3f ns: %s", core.corner, case_name, $realtime, what);
    end
  endtask

  task automatic wait_to(real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // Icarus 13 gives $isunknown of a concatenation of single bits as 1 even
  // when every bit is known, so a reduction is used.
  always @(negedge clk)
    if (rst_n === 1'b1 && (^{arm, mode, cal_zero, cal_set, cal_hold, abort, valid, ready}) === 1'bx)
      unknown_cycles++;

  // --------------------------------------------------------------------------
  // Results
  // --------------------------------------------------------------------------

  int  next_result    = 0;
  int  results_taken  = 0;
  int  refused_starts = 0;
  bit  result_seen [SLOTS];
  int  result_code [SLOTS];
  bit  result_over [SLOTS];
  real valid_rise     = 0.0;
  real previous_rise  = 0.0;

  // done to valid, per mode, over one case, of finished conversions whose
  // done came after the result before them and 60 ns after the last
  // calibration done, so that no result ahead held them up
  real latency_min [2];
  real latency_max [2];

  bit expect_good;
  int expect_code;
  int expect_coarse;
  int expect_fine;

  // Expected result of a finished or aborted conversion, from the model's
  // own counts and fine codes and the K and guard it was calibrated with
  task automatic expectation(int id);
    longint value;
    expect_coarse = core.conv_count[id];
    expect_fine   = core.conv_fine[id];
    expect_code   = 16'hffff;
    expect_good   = 1'b0;
    if (core.conv_outcome[id] != FINISHED || core.conv_bad[id] || expect_coarse >= 1024) return;
    if (!core.conv_wide[id]) begin
      expect_code = expect_fine;
      expect_good = 1'b1;
      return;
    end
    value = OFFSET + longint'(expect_coarse - 1) * k_expect + guard_expect - expect_fine;
    if (value < 0 || value >= 65536) return;
    expect_code = int'(value);
    expect_good = 1'b1;
  endtask

  task automatic note_latency(bit wide, real latency);
    if (latency < latency_min[wide]) latency_min[wide] = latency;
    if (latency > latency_max[wide]) latency_max[wide] = latency;
  endtask

  function automatic real calibration_done(int id);
    calibration_done = -1.0e9;
    for (int earlier = id - 1; earlier >= 0; earlier--)
      if (!core.conv_user[earlier] && core.conv_outcome[earlier] == FINISHED)
        return core.conv_start[earlier] + core.conv_end[earlier];
  endfunction

  // Captures that the model holds unread: user conversions done and not
  // yet answered. The sequencer frees a bank when it loads the capture,
  // before the result comes out, so this count is never below its own.
  function automatic int unread_captures();
    unread_captures = 0;
    for (int id = next_result; id < core.conversions; id++)
      if (core.conv_user[id] && core.conv_outcome[id] == FINISHED && !result_seen[id])
        unread_captures++;
  endfunction

  // Results answer user conversions in order. Calibration conversions and
  // those cut by a reset give none.
  task automatic take_result();
    int  id;
    real done_time;
    id = next_result;
    while (id < core.conversions && (!core.conv_user[id] || core.conv_outcome[id] == RESET)) id++;
    if (id >= core.conversions) begin
      check(1'b0, $sformatf("result %0d, overrange %0b, matches no conversion", code, overrange));
      return;
    end
    if (core.conv_outcome[id] == RUNNING) begin
      check(1'b0, $sformatf("result %0d came before conversion %0d ended", code, id));
      return;
    end
    next_result     = id + 1;
    result_seen[id] = 1'b1;
    result_code[id] = code;
    result_over[id] = overrange;
    results_taken++;
    done_time = core.conv_start[id] + core.conv_end[id];
    if (core.conv_outcome[id] == FINISHED && done_time > previous_rise
        && done_time > calibration_done(id) + 60.0)
      note_latency(core.conv_wide[id], valid_rise - done_time);
    expectation(id);
    if (expect_good)
      check(overrange === 1'b0 && code === 16'(expect_code) && raw_coarse === 10'(expect_coarse)
            && raw_fine === 9'(expect_fine),
            $sformatf("conversion %0d (mode %s, coarse %0d, fine %0d): code %0d, raw %0d %0d, overrange %b, expected code %0d",
                      id, core.conv_wide[id] ? "W" : "F", expect_coarse, expect_fine, code,
                      raw_coarse, raw_fine, overrange, expect_code));
    else
      check(overrange === 1'b1 && code === 16'hffff,
            $sformatf("conversion %0d (mode %s, coarse %0d, fine %0d, outcome %0d): code %0d, overrange %b, expected a flagged result",
                      id, core.conv_wide[id] ? "W" : "F", expect_coarse, expect_fine,
                      core.conv_outcome[id], code, overrange));
  endtask

  always @(posedge valid) begin
    previous_rise = valid_rise;
    valid_rise    = $realtime;
  end

  always @(negedge clk)
    if (rst_n === 1'b1 && valid === 1'b1) take_result();

  // results of ended conversions, before a reset clears the pipeline
  task automatic await_results();
    int cycles;
    int last;
    last = -1;
    for (int id = next_result; id < core.conversions; id++)
      if (core.conv_user[id] && (core.conv_outcome[id] == FINISHED || core.conv_outcome[id] == ABORTED))
        last = id;
    cycles = 0;
    while (last >= 0 && !result_seen[last] && cycles < RESULT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic wait_result(int id);
    int cycles;
    cycles = 0;
    while (id >= 0 && !result_seen[id] && cycles < RESULT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic begin_case(string name);
    latency_min     = '{1.0e9, 1.0e9};
    latency_max     = '{0.0, 0.0};
    case_name       = name;
    case_checks     = checks;
    case_failures   = failures;
    case_strays     = core.stray_aborts;
    case_protocol   = core.protocol_errors;
    case_cal_aborts = core.cal_aborts;
    case_unknown    = unknown_cycles;
  endtask

  // Every conversion ended and answered, nothing left over
  task automatic end_case();
    int cycles;
    cycles = 0;
    while (core.active && cycles < END_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    check(!core.active, "core still converting at the end of the case");
    repeat (QUIET_CYCLES) @(posedge clk);
    for (int id = next_result; id < core.conversions; id++) begin
      if (core.conv_user[id] && core.conv_outcome[id] == RUNNING)
        check(1'b0, $sformatf("conversion %0d never ended", id));
      else if (core.conv_user[id] && core.conv_outcome[id] != RESET)
        check(1'b0, $sformatf("conversion %0d gave no result", id));
    end
    next_result = core.conversions;
    check(core.stray_aborts == case_strays, "abort with no conversion running");
    check(core.protocol_errors == case_protocol, "calibration conversion launched out of order");
    check(core.cal_aborts == case_cal_aborts, "calibration conversion aborted");
    check(unknown_cycles == case_unknown, "unknown control output after reset");
    $display("case %-8s %-20s checks %4d  failures %3d", core.corner, case_name,
             checks - case_checks, failures - case_failures);
  endtask

  task automatic align(real phase);
    @(posedge clk);
    if (phase > 0.0) #(phase);
  endtask

  task automatic wait_ready();
    int cycles;
    cycles = 0;
    while (ready !== 1'b1 && cycles < READY_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #0.1;
    check(ready === 1'b1, "ready not reached");
    check(cal_hold === 1'b0, "cal_hold high with ready");
  endtask

  task automatic reset_pulse();
    await_results();
    @(posedge clk);
    #1.0 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #0.1;
    check(abort === 1'b1 && cal_hold === 1'b1 && ready === 1'b0 && valid === 1'b0 && arm === 1'b0,
          $sformatf("in reset: abort %b, cal_hold %b, ready %b, valid %b, arm %b",
                    abort, cal_hold, ready, valid, arm));
    #1.0 rst_n = 1'b1;
  endtask

  task automatic power_up(bit wide);
    range = wide;
    reset_pulse();
    wait_ready();
    check(mode === wide, $sformatf("mode %b after calibration for range %b", mode, wide));
  endtask

  task automatic change_range(bit value);
    int cycles;
    bit accepted;
    align(1.5);
    range  = value;
    cycles = 0;
    while (arm === 1'b1 && cycles < 6) begin
      @(posedge clk);
      cycles++;
    end
    #1.0;
    check(arm === 1'b0, "arm still high 6 cycles after a range change");
    core.user_start(accepted);
    check(!accepted, "start taken after arm fell for a range change");
    wait_ready();
    check(mode === value, $sformatf("mode %b after calibration for range %b", mode, value));
  endtask

  // --------------------------------------------------------------------------
  // Conversions
  // --------------------------------------------------------------------------

  // A start may be refused, by arm alone, only while both banks are full,
  // which the model knows from its own dones and results. A refused start
  // gives no conversion.
  task automatic start(output int id);
    bit accepted;
    bit full;
    int unread;
    unread = unread_captures();
    full   = unread >= 2 && !core.active && cal_hold === 1'b0 && arm !== 1'b1;
    core.user_start(accepted);
    id = accepted ? core.current : -1;
    if (!accepted && full) refused_starts++;
    check(accepted || full,
          $sformatf("start refused with %0d captures unread (arm %b, cal_hold %b, core busy %b)",
                    unread, arm, cal_hold, core.active));
  endtask

  // until the model holds fewer than two captures unread
  task automatic wait_room();
    int cycles;
    cycles = 0;
    while (unread_captures() >= 2 && cycles < RESULT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    check(unread_captures() < 2, "two captures still unread");
  endtask

  // until the core is re-armed, to 10 ps
  task automatic wait_rearm();
    int steps;
    steps = 0;
    while (core.active && steps < REARM_STEPS) begin
      #0.01;
      steps++;
    end
    check(!core.active, "core not re-armed");
  endtask

  // until arm is high, to 10 ps
  task automatic wait_arm();
    int steps;
    steps = 0;
    while (arm !== 1'b1 && steps < REARM_STEPS) begin
      #0.01;
      steps++;
    end
    check(arm === 1'b1, "arm not raised again after a refused start");
  endtask

  task automatic wait_end(int id);
    int cycles;
    if (id < 0) return;
    cycles = 0;
    while (core.conv_outcome[id] == RUNNING && cycles < END_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    check(core.conv_outcome[id] != RUNNING, $sformatf("conversion %0d never ended", id));
    wait_rearm();
  endtask

  task automatic expect_finished(int id, string what);
    if (id >= 0)
      check(core.conv_outcome[id] == FINISHED,
            $sformatf("%s: conversion %0d aborted %0.3f ns after its start", what, id,
                      core.conv_end[id]));
  endtask

  // an input of t_in ns from now, in the sequencer's present mode
  task automatic convert(real t_in, output int id);
    start(id);
    if (id < 0) return;
    #(t_in);
    core.user_stop();
    wait_end(id);
    expect_finished(id, $sformatf("mode %s %0.3f ns", core.conv_wide[id] ? "W" : "F", t_in));
  endtask

  // Mode W stop placed for a given fine code, taken at DFF1 edge index
  task automatic convert_w_fine(int index, int fine, output int id);
    real ahead;
    ahead = (fine - core.zero) * core.lsb - core.guard;
    check(ahead > 0.002 && ahead < core.period - 0.002,
          $sformatf("fine %0d cannot be reached in mode W", fine));
    start(id);
    if (id < 0) return;
    wait_to(core.dff1_edge(core.conv_ring[id], index) - ahead);
    core.user_stop();
    wait_end(id);
    expect_finished(id, $sformatf("mode W fine %0d", fine));
  endtask

  // Shift of the coarse ring's start that puts a DFF1 edge t after the
  // start edge. It stands for a corner whose ring has an edge there, which
  // gives a stop at t its longest residue (1 ps before) or its shortest.
  function automatic real ring_shift_for(real t);
    real position;
    position = (t - core.to_run) / core.period - core.DFF1_PHASE;
    ring_shift_for = (position - $rtoi(position)) * core.period;
  endfunction

  // K and guard read back from two mode W codes of counts 2 and 3
  task automatic probe_calibration();
    int first;
    int second;
    int fine_first;
    int fine_second;
    int k_seen;
    int guard_seen;
    fine_first  = guard_expect + 10;
    fine_second = guard_expect + 40;
    align(1.0);
    convert_w_fine(0, fine_first, first);
    align(1.0);
    convert_w_fine(1, fine_second, second);
    wait_result(second);
    if (first < 0 || second < 0 || !result_seen[first] || !result_seen[second]
        || result_over[first] || result_over[second]) begin
      check(1'b0, "no codes to read K and the guard from");
      return;
    end
    check(core.conv_count[first] == 2 && core.conv_count[second] == 3,
          "probe conversions missed their coarse counts");
    k_seen     = (result_code[second] + fine_second) - (result_code[first] + fine_first);
    guard_seen = result_code[first] - OFFSET - k_seen + fine_first;
    check(k_seen == k_expect, $sformatf("K %0d, expected %0d", k_seen, k_expect));
    check(guard_seen == guard_expect,
          $sformatf("guard %0d, expected %0d", guard_seen, guard_expect));
  endtask

  // --------------------------------------------------------------------------
  // Calibration states
  // --------------------------------------------------------------------------

  function automatic int cal_state(int previous);
    if (cal_hold !== 1'b1) return NOT_CAL;
    if (arm === 1'b0 && cal_set === 1'b0 && cal_zero === 1'b0) return CAL_WAIT_A;
    if (arm === 1'b1 && cal_set === 1'b0 && cal_zero === 1'b0) return CAL_ARM_A;
    if (arm === 1'b0 && cal_set === 1'b1 && cal_zero === 1'b0) return CAL_WAIT_B;
    if (arm === 1'b1 && cal_set === 1'b1 && cal_zero === 1'b0) return CAL_ARM_B;
    if (arm === 1'b1 && cal_set === 1'b1 && cal_zero === 1'b1)
      return (previous == CAL_ARM_B || previous == CAL_CONV_B) ? CAL_CONV_B : CAL_CONV_A;
    return UNKNOWN_STATE;
  endfunction

  function automatic string state_name(int state);
    case (state)
      CAL_WAIT_A: return "CAL_WAIT_A";
      CAL_ARM_A:  return "CAL_ARM_A";
      CAL_CONV_A: return "CAL_CONV_A";
      CAL_WAIT_B: return "CAL_WAIT_B";
      CAL_ARM_B:  return "CAL_ARM_B";
      CAL_CONV_B: return "CAL_CONV_B";
      default:    return "unknown";
    endcase
  endfunction

  // User pulses at the given phase of the first cycle of every calibration
  // state: 0 a start, 1 a stop, 2 a start and a stop 1 ns later.
  task automatic calibrate_with_pulses(bit by_reset, int pulses, real phase);
    int state;
    int previous;
    int cycles;
    int seen [6];
    int cal_a_before;
    int cal_b_before;
    int taken_before;
    bit accepted;
    foreach (seen[i]) seen[i] = 0;
    cal_a_before = core.cal_a;
    cal_b_before = core.cal_b;
    taken_before = core.taken;
    if (by_reset) begin
      reset_pulse();
    end else begin
      align(1.5);
      range  = ~range;
      cycles = 0;
      while (ready === 1'b1 && cycles < 6) begin
        @(posedge clk);
        cycles++;
      end
    end
    previous = NOT_CAL;
    cycles   = 0;
    while (ready !== 1'b1 && cycles < READY_CYCLES) begin
      @(posedge clk);
      cycles++;
      #0.1;
      state = cal_state(previous);
      if (state == UNKNOWN_STATE)
        check(1'b0, $sformatf("outputs match no calibration state (arm %b, cal_set %b, cal_zero %b)",
                              arm, cal_set, cal_zero));
      if (state >= 0 && state != previous) begin
        seen[state]++;
        #(phase - 0.1);
        check(cal_hold === 1'b1, $sformatf("cal_hold low in %s", state_name(state)));
        if (pulses != 1) core.user_start(accepted);
        if (pulses == 1) core.user_stop();
        if (pulses == 2) begin
          fork
            begin
              #1.0;
              core.user_stop();
            end
          join_none
        end
      end
      if (state != UNKNOWN_STATE) previous = state;
    end
    wait_ready();
    for (int i = 0; i < 6; i++)
      check(seen[i] > 0, $sformatf("%s never seen, no pulse placed in it", state_name(i)));
    check(core.cal_a - cal_a_before == 1 && core.cal_b - cal_b_before == 1,
          $sformatf("%0d conversions A and %0d B in one calibration",
                    core.cal_a - cal_a_before, core.cal_b - cal_b_before));
    check(core.taken == taken_before, "a user start was taken during calibration");
  endtask

  // --------------------------------------------------------------------------
  // Case list
  // --------------------------------------------------------------------------

  task automatic case_reset_calibration();
    int id;
    int cal_a_before;
    int cal_b_before;
    begin_case("reset_calibration");
    cal_a_before = core.cal_a;
    cal_b_before = core.cal_b;
    power_up(1'b1);
    check(core.cal_a - cal_a_before == 1 && core.cal_b - cal_b_before == 1,
          "calibration at reset is not one conversion A and one B");
    probe_calibration();

    // a start in the first cycle of RUN
    power_up(1'b1);
    #0.4;
    convert(3.0, id);
    power_up(1'b0);
    #0.4;
    convert(0.5, id);
    end_case();
  endtask

  // a first conversion A that gives K 20 above or below the window
  task automatic case_k_window();
    int cal_a_before;
    int k_wrong;
    begin_case("k_window");
    for (int pass = 0; pass < 2; pass++) begin
      k_wrong        = (pass == 0) ? K_MAX + 20 : K_MIN - 20;
      cal_a_before   = core.cal_a;
      core.cal_shift = k_wrong - k_expect;
      power_up(1'b1);
      check(core.cal_a - cal_a_before == 2,
            $sformatf("K of %0d: %0d conversions A, two expected", k_wrong,
                      core.cal_a - cal_a_before));
      probe_calibration();
    end
    end_case();
  endtask

  task automatic case_u1();
    int  id;
    real shown [2];
    begin_case("u1_handover");
    power_up(1'b1);
    for (int phase = 0; phase < 5; phase++) begin
      for (int longest = 0; longest < 2; longest++) begin
        align(phase);
        core.ring_shift = ring_shift_for(longest ? W_INPUT - 0.001 : W_INPUT);
        convert(W_INPUT, id);
        if (id >= 0) begin
          shown[longest] = core.conv_handed[id];
          check(core.conv_handed[id] < W_HANDED_BY,
                $sformatf("hand-over at %0.3f ns", core.conv_handed[id]));
        end
      end
    end
    $display("u1 %-8s hand-over at %0.3f and %0.3f ns", core.corner, shown[0], shown[1]);
    end_case();
  endtask

  // a mode W slot without a stop, and a good conversion in the next slot
  task automatic case_no_stop();
    int  first;
    int  second;
    real slot_start;
    begin_case("w_no_stop");
    power_up(1'b1);
    for (int phase = 0; phase < 5; phase++) begin
      align(phase);
      slot_start = $realtime;
      start(first);
      wait_end(first);
      if (first >= 0) begin
        check(core.conv_outcome[first] == ABORTED, "slot without a stop not aborted");
        check(core.conv_end[first] >= W_HANDED_BY && core.conv_end[first] <= W_ABORT_BY,
              $sformatf("no-stop abort %0.3f ns after the start", core.conv_end[first]));
      end
      wait_to(slot_start + W_SLOT);
      convert(100.0, second);
    end
    end_case();
  endtask

  // handed over, but done never comes
  task automatic case_backstop();
    int  id;
    real stop;
    begin_case("w_backstop");
    power_up(1'b1);
    for (int phase = 0; phase < 5; phase++) begin
      for (int late = 0; late < 2; late++) begin
        stop = late ? W_INPUT : 50.0;
        align(phase);
        core.hold_done  = 1'b1;
        core.ring_shift = late ? ring_shift_for(stop - 0.001) : 0.0;
        start(id);
        if (id < 0) continue;
        #(stop);
        core.user_stop();
        wait_end(id);
        check(core.conv_outcome[id] == ABORTED && core.conv_end[id] >= BACKSTOP_MIN
              && core.conv_end[id] <= BACKSTOP_MAX,
              $sformatf("hand-over at %0.3f ns without done: outcome %0d at %0.3f ns",
                        core.conv_handed[id], core.conv_outcome[id], core.conv_end[id]));
      end
    end
    end_case();
  endtask

  task automatic case_u4();
    real phases [3];
    phases[0] = 0.5;
    phases[1] = 2.5;
    phases[2] = 4.5;
    begin_case("u4_cal_states");
    power_up(1'b1);
    for (int pulses = 0; pulses < 3; pulses++) begin
      for (int p = 0; p < 3; p++) begin
        range = 1'b1;
        calibrate_with_pulses(1'b1, pulses, phases[p]);
        probe_calibration();
      end
    end
    change_range(1'b0);
    calibrate_with_pulses(1'b0, 2, 2.5);
    check(mode === 1'b1, "mode not W after the calibration with pulses");
    probe_calibration();
    end_case();
  endtask

  task automatic case_range_idle();
    int id;
    begin_case("range_idle");
    power_up(1'b1);
    change_range(1'b0);
    align(2.0);
    convert(0.75, id);
    change_range(1'b1);
    probe_calibration();
    end_case();
  endtask

  // a range change while a conversion runs: it ends in its own mode
  task automatic case_range_in_flight();
    int id;
    begin_case("range_in_flight");
    power_up(1'b1);
    align(2.0);
    start(id);
    if (id >= 0) begin
      #50.0 range = 1'b0;
      #50.0 core.user_stop();
      wait_end(id);
      expect_finished(id, "mode W across a range change");
      check(!core.conv_hold[id], "calibration began before the mode W conversion was done");
    end
    wait_ready();
    check(mode === 1'b0, "mode not F after the range change");
    align(3.0);
    convert(1.5, id);

    align(1.0);
    start(id);
    if (id >= 0) begin
      #1.5 core.user_stop();
      #8.5 range = 1'b1;
      wait_end(id);
      expect_finished(id, "mode F across a range change");
      check(!core.conv_hold[id], "calibration began before the mode F conversion was done");
    end
    wait_ready();
    check(mode === 1'b1, "mode not W after the range change");
    probe_calibration();
    end_case();
  endtask

  // starts 0 to 19 ns after a range change, around the fall of arm
  task automatic case_range_slip();
    int id;
    bit accepted;
    bit old_mode;
    int taken_count;
    int refused_count;
    int cycles;
    begin_case("range_slip");
    taken_count   = 0;
    refused_count = 0;
    power_up(1'b1);
    for (int delay = 0; delay < 20; delay++) begin
      old_mode = mode;
      align(0.5);
      range = ~old_mode;
      #(delay);
      core.user_start(accepted);
      if (accepted) begin
        id = core.current;
        taken_count++;
        #(old_mode ? 5.0 : 0.5);
        core.user_stop();
        wait_end(id);
        expect_finished(id, $sformatf("start %0d ns after a range change", delay));
        check(core.conv_wide[id] == old_mode, "slipped start taken in the new mode");
      end else begin
        refused_count++;
      end
      cycles = 0;
      while (ready === 1'b1 && cycles < 6) begin
        @(posedge clk);
        cycles++;
      end
      check(ready === 1'b0, "ready still high after a range change");
      wait_ready();
      check(mode === ~old_mode, "mode not changed after the range change");
    end
    check(taken_count > 0 && refused_count > 0,
          $sformatf("%0d starts taken and %0d refused around the fall of arm",
                    taken_count, refused_count));
    end_case();
  endtask

  task automatic case_reset_in_flight();
    int id;
    int state;
    int previous;
    int cycles;
    begin_case("reset_in_flight");
    power_up(1'b1);
    align(1.0);
    start(id);
    if (id >= 0) begin
      #50.0 rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #1.0 rst_n = 1'b1;
      check(core.conv_outcome[id] == RESET, "conversion not cut by the reset");
    end
    wait_ready();
    probe_calibration();

    // reset in the middle of each calibration conversion
    for (int target = CAL_CONV_A; target <= CAL_CONV_B; target += CAL_CONV_B - CAL_CONV_A) begin
      reset_pulse();
      previous = NOT_CAL;
      cycles   = 0;
      state    = NOT_CAL;
      while (state != target && cycles < READY_CYCLES) begin
        @(posedge clk);
        cycles++;
        #0.1;
        state = cal_state(previous);
        if (state >= 0) previous = state;
      end
      check(state == target, $sformatf("%s never reached", state_name(target)));
      #2.0 rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #1.0 rst_n = 1'b1;
      wait_ready();
      probe_calibration();
    end
    end_case();
  endtask

  task automatic case_mode_f();
    int  id;
    real inputs [8];
    inputs = '{0.0, 0.1, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5};
    begin_case("mode_f");
    power_up(1'b0);
    for (int i = 0; i < 8; i++) begin
      align(i % 5);
      convert(inputs[i], id);
    end
    wait_result(id);
    show_latency(1'b0);
    end_case();
  endtask

  // a mode F conversion that never completes, then done racing the abort
  task automatic case_f_watchdog();
    int  id;
    int  aborts_before;
    real abort_after;
    real leads [2];
    leads[0] = 1.0;
    leads[1] = 0.2;
    begin_case("f_watchdog");
    power_up(1'b0);
    for (int phase = 0; phase < 5; phase++) begin
      align(phase);
      start(id);
      wait_end(id);
      if (id < 0) continue;
      abort_after = core.conv_end[id];
      check(core.conv_outcome[id] == ABORTED && abort_after >= F_ABORT_MIN
            && abort_after <= F_ABORT_MAX,
            $sformatf("mode F without a stop: outcome %0d at %0.3f ns", core.conv_outcome[id],
                      abort_after));
      for (int l = 0; l < 2; l++) begin
        aborts_before   = core.watch_aborts;
        align(phase);
        core.done_delay = abort_after - leads[l] - core.f_done_after(1.0);
        convert(1.0, id);
        check(core.watch_aborts == aborts_before,
              $sformatf("abort after a done %0.1f ns ahead of it", leads[l]));

        // next start 2 ns after the re-arm
        #2.0;
        convert(0.3, id);
      end
    end
    end_case();
  endtask

  task automatic case_mode_w();
    int  id;
    real inputs [8];
    inputs = '{0.3, 2.7, 9.1, 17.4, 50.0, 100.0, 150.0, 199.5};
    begin_case("mode_w");
    power_up(1'b1);
    for (int i = 0; i < 8; i++) begin
      align(i % 5);
      convert(inputs[i], id);
    end
    wait_result(id);
    show_latency(1'b1);
    end_case();
  endtask

  // Starts at the core's fastest rate: each comes as the core re-arms, or
  // as arm rises again after a refusal. Inputs run from 0 to 1.5 ns in
  // mode F, a third of them zero, and from 0.3 to 9.9 ns in mode W.
  task automatic fast_run(bit wide);
    int  id;
    int  taken_count;
    int  refused_before;
    int  results_before;
    real input_ns;
    real refused_at;
    real longest_before;
    real longest_hold;
    taken_count    = 0;
    refused_before = refused_starts;
    results_before = results_taken;
    longest_before = 0.0;
    longest_hold   = 0.0;
    for (int i = 0; i < FAST_STARTS; i++) begin
      input_ns = wide ? 0.3 + ((i * 53) % 97) * 0.1
                      : ((i % 3 == 0) ? 0.0 : ((i * 37) % 151) * 0.01);
      wait_rearm();
      start(id);
      if (id < 0) begin
        refused_at = $realtime;
        if (core.conv_end[core.current] > longest_before)
          longest_before = core.conv_end[core.current];
        wait_arm();
        if ($realtime - refused_at > longest_hold) longest_hold = $realtime - refused_at;
        start(id);
      end
      if (id < 0) continue;
      taken_count++;
      #(input_ns);
      core.user_stop();
      wait_rearm();
      expect_finished(id, $sformatf("fast mode %s %0.2f ns", wide ? "W" : "F", input_ns));
    end
    wait_result(id);
    check(results_taken - results_before == taken_count,
          $sformatf("%0d results for %0d starts taken", results_taken - results_before,
                    taken_count));
    if (wide)
      check(refused_starts > refused_before, "no start refused in mode W at the fastest rate");
    if (refused_starts == refused_before)
      $display("fast %-8s mode %s: %0d starts taken, none refused", core.corner,
               wide ? "W" : "F", taken_count);
    else
      $display("fast %-8s mode %s: %0d starts taken, %0d refused, after conversions of at most %0.2f ns, each for at most %0.2f ns",
               core.corner, wide ? "W" : "F", taken_count, refused_starts - refused_before,
               longest_before, longest_hold);
  endtask

  task automatic case_fast();
    begin_case("fast_starts");
    power_up(1'b0);
    fast_run(1'b0);
    change_range(1'b1);
    fast_run(1'b1);
    end_case();
  endtask

  // clk edges up to each start flag
  int clk_edges       = 0;
  int edges_at_flag   = 0;
  int edges_at_before = -1;

  always @(posedge clk) clk_edges++;

  always @(start_flag) begin
    edges_at_before = edges_at_flag;
    edges_at_flag   = clk_edges;
  end

  // A zero mode F input restarted as the core re-arms, the first start
  // 4.605 to 4.995 ns after a clk edge. Where both start flags fall between
  // the same two edges the sequencer sees neither start, and the second
  // conversion must still be timed: it runs to its stop, or without one to
  // the watchdog.
  task automatic case_start_pairs();
    int  first;
    int  second;
    int  hidden;
    real least_gap;
    begin_case("start_pairs");
    power_up(1'b0);
    hidden    = 0;
    least_gap = 1.0e9;
    for (int hang = 0; hang < 2; hang++) begin
      for (int step = 0; step < 40; step++) begin
        align(4.605 + 0.01 * step);
        start(first);
        if (first < 0) continue;
        core.user_stop();
        wait_rearm();
        start(second);
        if (second < 0) continue;
        if (!hang) core.user_stop();
        wait_end(second);
        if (core.conv_start[second] - core.conv_start[first] < least_gap)
          least_gap = core.conv_start[second] - core.conv_start[first];
        if (edges_at_flag == edges_at_before) hidden++;
        if (hang)
          check(core.conv_outcome[second] == ABORTED && core.conv_end[second] >= F_ABORT_MIN
                && core.conv_end[second] <= F_ABORT_MAX,
                $sformatf("second of a pair without a stop: outcome %0d at %0.3f ns",
                          core.conv_outcome[second], core.conv_end[second]));
        else
          expect_finished(second, "second of a pair");
        wait_result(second);
      end
    end
    if (least_gap < CLK_PERIOD - 0.02)
      check(hidden > 0, "no pair of start flags between two clk edges");
    $display("pairs %-8s starts %0.2f ns apart at least, %0d pairs between two clk edges",
             core.corner, least_gap, hidden);
    end_case();
  endtask

  task automatic show_latency(bit wide);
    $display("latency %-8s mode %s: done to valid %0.1f to %0.1f ns", core.corner,
             wide ? "W" : "F", latency_min[wide], latency_max[wide]);
  endtask

  // detection at stages 15, 16, 31 and 0 of every lap, with the lap edge
  // at the detecting tap moved to 20 ps either side of done
  task automatic lap_set(bit wide, int lowest, int highest);
    int id;
    int fine;
    int variants;
    int stages [4];
    stages = '{15, 16, 31, 32};
    for (int lap = 0; lap * 32 <= highest; lap++) begin
      for (int s = 0; s < 4; s++) begin
        fine = lap * 32 + stages[s];
        if (fine < lowest || fine > highest) continue;
        variants = (fine % 32 == 15 || fine % 32 == 31) ? 3 : 1;
        for (int v = 0; v < variants; v++) begin
          wait_room();
          core.lap_skewed = v > 0;
          core.lap_skew   = (v == 1) ? -0.02 : 0.02;
          align(1.0 + v);
          if (wide) begin
            convert_w_fine(12, fine, id);
          end else begin
            convert(core.f_input(fine), id);
          end
          if (id >= 0) check(core.conv_fine[id] == fine, $sformatf("fine %0d not placed", fine));
        end
      end
    end
  endtask

  task automatic case_laps();
    begin_case("lap_counters");
    power_up(1'b0);
    lap_set(1'b0, core.zero, core.fine_of(1.5 + core.trail_f - core.lead_f));
    change_range(1'b1);
    lap_set(1'b1, guard_expect + 1, core.cal_fine(1'b0) - 1);
    end_case();
  endtask

  task automatic case_overrange();
    int id;
    int fine;
    int counts [3];
    begin_case("overrange");
    power_up(1'b1);

    // coarse counts past 16 bits of code and past the counter
    fine      = core.fine_of(core.guard + 0.5 * core.period);
    counts[1] = (65536 - OFFSET - guard_expect + fine + k_expect - 1) / k_expect + 1;
    counts[0] = counts[1] - 1;
    counts[2] = 1100;
    for (int i = 0; i < 3; i++) begin
      align(1.0);
      core.fast_count = counts[i];
      start(id);
      if (id < 0) continue;
      wait_to(core.conv_ring[id] + core.period + 0.1 * counts[i] + 1.0);
      core.user_stop();
      wait_end(id);
      expect_finished(id, $sformatf("fast count %0d", counts[i]));
      wait_result(id);
      check(core.conv_count[id] == counts[i] && result_seen[id] && result_over[id] == (i > 0),
            $sformatf("count %0d: %s", counts[i], (i > 0) ? "not flagged" : "flagged"));
    end

    // decodes that cannot be read
    change_range(1'b0);
    for (int i = 0; i < 3; i++) begin
      align(1.0);
      core.full_sample = i == 0;
      core.no_lap_a    = i > 0;
      convert(core.f_input((i == 2) ? 52 : 20), id);
      wait_result(id);
      check(id >= 0 && core.conv_bad[id] && result_seen[id] && result_over[id],
            "unreadable decode not flagged");
    end
    end_case();
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    for (int corner = 0; corner < CORNERS; corner++) begin
      core.set_corner(corner);
      k_expect     = core.cal_fine(1'b0) - core.cal_fine(1'b1) + 1;
      guard_expect = core.cal_fine(1'b1);
      $display("model %-8s K %0d, guard code %0d, fine A %0d, 1.5 ns mode F done after %0.2f ns",
               core.corner, k_expect, guard_expect, core.cal_fine(1'b0), core.f_done_after(1.5));
      if (k_expect < K_MIN || k_expect > K_MAX) $fatal(1, "model K %0d outside the window", k_expect);

      case_reset_calibration();
      case_k_window();
      case_u1();
      case_no_stop();
      case_backstop();
      case_u4();
      case_range_idle();
      case_range_in_flight();
      case_range_slip();
      case_reset_in_flight();
      case_mode_f();
      case_f_watchdog();
      case_mode_w();
      case_laps();
      case_overrange();
      case_fast();
      case_start_pairs();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic_bench finished at %0.1f ns", $realtime);
    $finish;
  end

  // a run that stalls ends without its figures
  initial begin
    #2_000_000.0;
    $fatal(1, "logic_bench still running at 2 ms");
  end

endmodule
