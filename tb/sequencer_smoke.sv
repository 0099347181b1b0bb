// ----------------------------------------------------------------------------
// sequencer_smoke.sv    Directed smoke test of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_smoke;

  localparam int FINE_A     = 120;
  localparam int FINE_B     = 20;
  localparam int K_EXPECTED = FINE_A - FINE_B + 1;
  localparam int GUARD      = FINE_B;
  localparam int OFFSET     = 64;
  localparam int W_CODE     = OFFSET + 36 * K_EXPECTED + GUARD - 150;
  localparam int WAIT_LIMIT = 400;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        range = 1'b0;
  logic        done = 1'b0;
  logic        clear = 1'b0;
  logic        busy = 1'b0;
  logic        start_flag = 1'b0;
  logic        handed = 1'b0;
  logic        lap_a = 1'b0;
  logic        lap_b = 1'b0;
  logic        cnt0 = 1'b0;
  logic        cnt1 = 1'b0;
  logic [31:0] sample = '0;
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

  int  passed = 0;
  int  results = 0;
  int  aborts = 0;                // the reset abort counts as the first
  int  cal_conversions = 0;
  real start_ns = 0.0;
  real abort_ns = 0.0;

  // fine_A of the next calibrations, FINE_A once it is empty
  int  cal_fine_a[$];

  tdc_sequencer dut (.*);

  always #2.5 clk = ~clk;

  // --------------------------------------------------------------------------
  // Core model
  // --------------------------------------------------------------------------

  // Coarse periods and ring laps are compressed to 0.1 ns steps so that
  // long conversions stay inside the watchdog windows. The start edge is
  // the call, the flag toggles 0.3 ns later, and every conversion still
  // takes the 6 ns of the offset pulse's first pass, as the core's shortest
  // does. handed_ns, when set, places the hand-over after the start edge,
  // late_ns holds done back after it, and a conversion without hand_over
  // never reports a handed stop.
  task automatic core_convert(input int fine, input int coarse, input bit hang,
                              input real late_ns = 0.0, input bit hand_over = 1'b1,
                              input real handed_ns = 0.0);
    int  laps;
    int  stage;
    real start_edge;
    laps       = fine / 32;
    stage      = fine % 32;
    start_edge = $realtime;
    start_ns   = start_edge;
    #0.3;
    busy       = 1'b1;
    start_flag = ~start_flag;
    #6.0;

    for (int period = 1; period <= coarse; period++) begin
      #0.1;
      cnt0 = period[0];
      cnt1 = period[1];
    end

    if (handed_ns > 0.0) #(start_edge + handed_ns - $realtime);
    if (mode && hand_over) handed = 1'b1;

    for (int lap = 0; lap < laps; lap++) begin
      #0.1 lap_a = 1'b1;
      #0.1 lap_a = 1'b0;
      #0.1 lap_b = 1'b1;
      #0.1 lap_b = 1'b0;
    end
    if (stage > 15) begin
      #0.1 lap_a = 1'b1;
      #0.1 lap_a = 1'b0;
    end

    #(late_ns);

    if (!hang) begin
      #0.2 sample = {32'h0000ffff, 32'h0000ffff} >> (32 - stage);
      #0.3 done = 1'b1;
      #1.0 core_clear();
    end
  endtask

  task automatic core_clear();
    clear  = 1'b1;
    done   = 1'b0;
    busy   = 1'b0;
    handed = 1'b0;
    sample = '0;
    cnt0   = 1'b0;
    cnt1   = 1'b0;
    #2.0 clear = 1'b0;
  endtask

  // As in the core, cal_set at the rise of arm picks the conversion: the
  // short one (DFF1 set from the start) or the long one (set a period later).
  logic cal_early = 1'b0;

  always @(posedge arm) cal_early = cal_set;

  always @(posedge cal_zero) begin
    int fine_a;
    if (!cal_set) $fatal(1, "calibration conversion without cal_set");
    if (!cal_hold) $fatal(1, "calibration conversion without cal_hold");
    fine_a = FINE_A;
    if (!cal_early && cal_fine_a.size() > 0) fine_a = cal_fine_a.pop_front();
    cal_conversions++;
    core_convert(cal_early ? FINE_B : fine_a, 0, 1'b0);
  end

  always @(posedge abort) begin
    aborts++;
    abort_ns = $realtime - start_ns;
    #1.0 core_clear();
  end

  always @(posedge valid) results++;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic wait_for_ready();
    int cycles = 0;
    while (!ready) begin
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) $fatal(1, "ready not reached after %0d cycles", WAIT_LIMIT);
    end
  endtask

  task automatic expect_result(input string name, input int expected, input bit expect_over);
    int cycles = 0;
    while (!valid) begin
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) $fatal(1, "%s: no valid result", name);
    end
    $display("%-14s code=%0d raw_coarse=%0d raw_fine=%0d overrange=%0b",
             name, code, raw_coarse, raw_fine, overrange);
    if (overrange !== expect_over || (!expect_over && code !== 16'(expected)))
      $fatal(1, "%s: expected code %0d overrange %0b", name, expected, expect_over);
    passed++;
    @(posedge clk);
  endtask

  // The core takes a user start only while arm is high and cal_hold low.
  task automatic external_conversion(input int fine, input int coarse, input bit hang,
                                     input real late_ns = 0.0, input bit hand_over = 1'b1,
                                     input real handed_ns = 0.0, input real phase_ns = 1.3);
    @(posedge clk);
    #(phase_ns);
    if (!arm || cal_hold) $fatal(1, "conversion requested while the core holds off starts");
    start_ns = $realtime;
    fork
      core_convert(fine, coarse, hang, late_ns, hand_over, handed_ns);
    join_none
  endtask

  task automatic expect_abort(input string name, input int count, input real earliest_ns,
                              input real latest_ns);
    if (aborts != count) $fatal(1, "%s: %0d aborts, %0d expected", name, aborts, count);
    if (abort_ns < earliest_ns || abort_ns > latest_ns)
      $fatal(1, "%s: abort %0.1f ns after the start, expected %0.1f to %0.1f ns",
             name, abort_ns, earliest_ns, latest_ns);
    $display("%-14s abort %0.1f ns after the start", name, abort_ns);
    passed++;
  endtask

  // no result and no abort for a number of cycles
  task automatic expect_quiet(input string name, input int cycles);
    int results_before;
    int aborts_before;
    results_before = results;
    aborts_before  = aborts;
    repeat (cycles) @(posedge clk);
    if (results != results_before) $fatal(1, "%s: a result matches no conversion", name);
    if (aborts != aborts_before) $fatal(1, "%s: an abort reached no running conversion", name);
    passed++;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    real slot_ns;

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #3;
    if (abort !== 1'b1 || cal_hold !== 1'b1) $fatal(1, "abort or cal_hold not held during reset");
    passed++;

    // calibration for mode F, K = 71 first, below the window
    cal_fine_a.push_back(90);
    #20 rst_n = 1'b1;
    wait_for_ready();
    if (dut.k_factor !== 9'(K_EXPECTED)) $fatal(1, "K = %0d, expected %0d", dut.k_factor, K_EXPECTED);
    if (cal_conversions != 4) $fatal(1, "%0d calibration conversions, 4 expected", cal_conversions);
    if (cal_hold !== 1'b0) $fatal(1, "cal_hold high in the run state");
    $display("%-14s K=%0d after %0d conversions", "calibration", dut.k_factor, cal_conversions);
    passed++;

    external_conversion(300, 0, 1'b0);
    expect_result("mode F", 300, 1'b0);

    external_conversion(12, 0, 1'b1);
    expect_result("mode F hang", 0, 1'b1);
    expect_abort("mode F hang", 2, 40.0, 46.0);

    // done just before the 45 ns watchdog, the next start 2 ns after clear
    external_conversion(200, 0, 1'b0, 30.0);
    wait (done);
    #3.2;
    fork
      core_convert(100, 0, 1'b0);
    join_none
    expect_result("mode F late", 200, 1'b0);
    expect_result("mode F next", 100, 1'b0);
    if (aborts != 2) $fatal(1, "mode F late: %0d aborts, 2 expected", aborts);
    expect_quiet("mode F late", 60);

    // recalibration for mode W, K = 151 first, above the window
    cal_conversions = 0;
    cal_fine_a.push_back(170);
    range = 1'b1;
    repeat (4) @(posedge clk);
    if (!cal_busy) $fatal(1, "range change did not start a calibration");
    wait_for_ready();
    if (mode !== 1'b1) $fatal(1, "mode not set after calibration");
    if (cal_conversions != 4) $fatal(1, "%0d calibration conversions, 4 expected", cal_conversions);
    passed++;

    external_conversion(150, 37, 1'b0);
    expect_result("mode W", W_CODE, 1'b0);

    external_conversion(40, 1000, 1'b0);
    expect_result("mode W over", 0, 1'b1);

    // no stop in one slot, a good conversion in the next
    external_conversion(0, 0, 1'b1, 0.0, 1'b0);
    slot_ns = start_ns;
    #(slot_ns + 250.0 - $realtime);
    expect_abort("mode W no stop", 3, 205.0, 225.0);
    if (!arm || cal_hold) $fatal(1, "mode W no stop: not re-armed for the next slot");
    fork
      core_convert(150, 37, 1'b0);
    join_none
    expect_result("mode W no stop", 0, 1'b1);
    expect_result("mode W next", W_CODE, 1'b0);
    expect_quiet("mode W next", 60);

    // hand-over at 202.5 ns at five start phases
    for (int phase = 0; phase < 5; phase++) begin
      external_conversion(150, 37, 1'b0, 30.0, 1'b1, 202.5, 0.3 + phase);
      expect_result($sformatf("mode W 202.5/%0d", phase), W_CODE, 1'b0);
      if (aborts != 3) $fatal(1, "mode W 202.5 ns at phase %0d: aborted", phase);
    end

    // a handed-over conversion with a slow fine stage runs past the check
    external_conversion(150, 37, 1'b0, 215.0);
    expect_result("mode W long", W_CODE, 1'b0);
    if (aborts != 3) $fatal(1, "mode W long: %0d aborts, 3 expected", aborts);

    // handed over, but done never comes
    external_conversion(150, 37, 1'b1);
    expect_result("mode W hang", 0, 1'b1);
    expect_abort("mode W hang", 4, 240.0, 246.0);
    expect_quiet("mode W hang", 60);

    // range change while a conversion runs: it finishes in its own mode
    cal_conversions = 0;
    external_conversion(150, 37, 1'b0, 60.0);
    repeat (2) @(posedge clk);
    range = 1'b0;
    expect_result("mode W range", W_CODE, 1'b0);
    if (dut.result_mode !== 1'b1) $fatal(1, "mode W range: result labelled mode F");
    wait_for_ready();
    if (mode !== 1'b0) $fatal(1, "mode not cleared after calibration");
    if (cal_conversions != 2) $fatal(1, "%0d calibration conversions, 2 expected", cal_conversions);
    external_conversion(300, 0, 1'b0);
    expect_result("mode F again", 300, 1'b0);
    if (dut.result_mode !== 1'b0) $fatal(1, "mode F again: result labelled mode W");

    // a start taken in the cycle before arm falls for a range change
    @(posedge clk);
    #0.1 range = 1'b1;
    repeat (2) @(posedge clk);
    #4.0;
    if (!arm) $fatal(1, "mode F slip: arm fell before the synchronised range change");
    fork
      core_convert(250, 0, 1'b0, 20.0);
    join_none
    expect_result("mode F slip", 250, 1'b0);
    if (dut.result_mode !== 1'b0) $fatal(1, "mode F slip: result labelled mode W");
    wait_for_ready();
    if (mode !== 1'b1) $fatal(1, "mode not set after the slipped conversion");
    external_conversion(150, 37, 1'b0);
    expect_result("mode W after", W_CODE, 1'b0);
    expect_quiet("mode W after", 60);

    $display("sequencer smoke: %0d passed, 0 failed", passed);
    $finish;
  end

endmodule
