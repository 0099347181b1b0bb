// ----------------------------------------------------------------------------
// sequencer_activity.sv    4 MS/s mode W stimulus for the power estimate
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_activity;

  // --------------------------------------------------------------------------
  // Core figures at tt
  // --------------------------------------------------------------------------

  // Coarse period, guard and calibration codes from doc/notes/handover.rst
  // (section 5 and the stop sweep), the leading stage from doc/notes/ring.rst,
  // and the pulse former and clear timing from doc/notes/crossings.rst
  // (sections 5.5 and 5.4). The start flag toggles with busy here, without
  // the delay of its own flip-flop.
  localparam real COARSE_NS      = 0.878;
  localparam real GUARD_NS       = 0.523;
  localparam int  GUARD_CODE     = 70;
  localparam int  K_CODES        = 100;
  localparam real STAGE_NS       = 0.170;
  localparam real BUSY_NS        = 0.384;
  localparam real RUN_NS         = 0.390;
  localparam real CLOCK_DONE_NS  = 0.449;
  localparam real DONE_CLEAR_NS  = 1.066;
  localparam real CLEAR_WIDTH_NS = 1.373;
  localparam real SAFF_SET_NS    = 0.276;

  localparam real CLK_HALF_NS    = 2.5;
  localparam real SLOT_NS        = 250.0;
  localparam real INPUT_NS       = 100.0;
  localparam int  SLOTS          = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        range = 1'b1;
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
  wire         arm;
  wire         mode;
  wire         cal_zero;
  wire         cal_set;
  wire         abort;
  wire  [15:0] code;
  wire  [9:0]  raw_coarse;
  wire  [8:0]  raw_fine;
  wire         valid;
  wire         ready;
  wire         cal_busy;
  wire         overrange;

  int results = 0;

  // cal_hold is left open so the same stimulus drives older revisions
  tdc_sequencer sequencer (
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
    .abort      (abort),
    .code       (code),
    .raw_coarse (raw_coarse),
    .raw_fine   (raw_fine),
    .valid      (valid),
    .ready      (ready),
    .cal_busy   (cal_busy),
    .overrange  (overrange)
  );

  always #(CLK_HALF_NS) clk = ~clk;

  // --------------------------------------------------------------------------
  // Core model
  // --------------------------------------------------------------------------

  // The residue runs from the guard to the guard plus one period and codes
  // linearly between the two calibration codes.
  function automatic int fine_code(input real residue_ns);
    return GUARD_CODE + int'((residue_ns - GUARD_NS) * (K_CODES - 1) / COARSE_NS);
  endfunction

  task automatic core_clear();
    clear  = 1'b1;
    busy   = 1'b0;
    handed = 1'b0;
    cnt0   = 1'b0;
    cnt1   = 1'b0;
    lap_a  = 1'b0;
    lap_b  = 1'b0;
    #(SAFF_SET_NS);
    done   = 1'b0;
    sample = '0;
    #(CLEAR_WIDTH_NS - SAFF_SET_NS) clear = 1'b0;
  endtask

  // A mode W conversion of input_ns, or a calibration conversion whose
  // residue is given, started now.
  task automatic core_convert(input real input_ns, input real forced_residue_ns);
    real start_ns;
    real residue_ns;
    real handed_ns;
    int  fine;
    int  laps;
    int  stage;

    start_ns = $realtime;
    if (forced_residue_ns > 0.0) begin
      residue_ns = forced_residue_ns;
      handed_ns  = RUN_NS + COARSE_NS + GUARD_NS;
    end else begin
      residue_ns = COARSE_NS * $ceil((input_ns - RUN_NS) / COARSE_NS) + RUN_NS - input_ns + GUARD_NS;
      handed_ns  = input_ns + residue_ns;
    end

    #(BUSY_NS);
    busy       = 1'b1;
    start_flag = ~start_flag;

    // coarse count until the hand-over, bits 0 and 1 from the dividers
    for (int period = 1; RUN_NS + (period - 1) * COARSE_NS < handed_ns; period++) begin
      #(start_ns + RUN_NS + (period - 1) * COARSE_NS - $realtime);
      cnt0 = period[0];
      cnt1 = period[1];
    end
    #(start_ns + handed_ns - $realtime);
    handed = 1'b1;

    // fine ring, lap_a falling at tap 15 and lap_b at tap 31 of every lap
    fine  = fine_code(residue_ns);
    laps  = fine / 32;
    stage = fine % 32;
    for (int lap = 0; lap < laps; lap++) begin
      #(8 * STAGE_NS) lap_a = 1'b1;
      #(8 * STAGE_NS) lap_a = 1'b0;
      #(8 * STAGE_NS) lap_b = 1'b1;
      #(8 * STAGE_NS) lap_b = 1'b0;
    end
    if (stage > 15) begin
      #(8 * STAGE_NS) lap_a = 1'b1;
      #(8 * STAGE_NS) lap_a = 1'b0;
      #(stage * STAGE_NS);
    end else begin
      #((stage + 16) * STAGE_NS);
    end

    sample[stage] = 1'b1;
    #(CLOCK_DONE_NS) done = 1'b1;
    #(DONE_CLEAR_NS);
    core_clear();
  endtask

  // As in the core, cal_set at the rise of arm picks the short calibration
  // conversion (DFF1 set from the start) or the long one.
  logic cal_early = 1'b0;

  always @(posedge arm) cal_early = cal_set;

  always @(posedge cal_zero)
    fork
      core_convert(0.0, cal_early ? GUARD_NS : GUARD_NS + COARSE_NS);
    join_none

  // The reset abort flushes the core. Every later conversion here must end
  // in done, so any other abort fails.
  always @(posedge abort)
    if (rst_n) $fatal(1, "abort at %0.3f ns", $realtime);
    else       core_clear();

  always @(posedge valid) begin
    results++;
    $strobe("result %0.3f code=%0d coarse=%0d fine=%0d over=%0d", $realtime, code, raw_coarse,
             raw_fine, overrange);
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  real slot_start;

  initial begin
    #3 rst_n = 1'b1;
    wait (ready);
    #(SLOT_NS);
    @(posedge clk);

    // The start drifts against clk by 1.3 ns a slot.
    slot_start = $realtime + 0.7;
    $dumpfile("sequencer_activity.vcd");
    $dumpvars(2, sequencer);
    for (int slot = 0; slot < SLOTS; slot++) begin
      #(slot_start + slot * SLOT_NS + (slot * 1.3 - 5.0 * $floor(slot * 1.3 / 5.0)) - $realtime);
      if (!(arm && ready)) $fatal(1, "slot %0d: channel not armed", slot);
      fork
        core_convert(INPUT_NS + 0.05 * slot, 0.0);
      join_none
    end
    #(slot_start + SLOTS * SLOT_NS - $realtime);
    $dumpflush;

    if (results != SLOTS) $fatal(1, "%0d results for %0d slots", results, SLOTS);
    $display("activity window %0.1f ns to %0.1f ns, %0d results", slot_start,
             slot_start + SLOTS * SLOT_NS, results);
    $finish;
  end

endmodule
