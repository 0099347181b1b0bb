// ----------------------------------------------------------------------------
// logic_reset.sv      Reset test: unknown sequencer outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset;

  localparam int OUTPUT_BITS  = 45;
  localparam int WAIT_CYCLES  = 600;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        range = 1'b0;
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

  always #2.5 clk = ~clk;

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

  // Its outputs are driven low from time 0 (tt figures).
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
  // Output bits
  // --------------------------------------------------------------------------

  int unknown_outputs = 0;

  function automatic string bit_name(int index);
    if (index >= 29)      return $sformatf("code[%0d]", index - 29);
    else if (index >= 19) return $sformatf("raw_coarse[%0d]", index - 19);
    else if (index >= 10) return $sformatf("raw_fine[%0d]", index - 10);
    case (index)
      0:       return "overrange";
      1:       return "cal_busy";
      2:       return "ready";
      3:       return "valid";
      4:       return "abort";
      5:       return "cal_hold";
      6:       return "cal_set";
      7:       return "cal_zero";
      8:       return "mode";
      default: return "arm";
    endcase
  endfunction

  task automatic point(string name);
    logic [OUTPUT_BITS-1:0] outputs;
    int    unknown;
    string listed;
    outputs = {code, raw_coarse, raw_fine, arm, mode, cal_zero, cal_set, cal_hold, abort, valid,
               ready, cal_busy, overrange};
    unknown = 0;
    listed  = "";
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        listed = {listed, " ", bit_name(i)};
      end
    end
    unknown_outputs += unknown;
    $display("point %-28s at %8.1f ns: %0d unknown%s", name, $realtime, unknown, listed);
  endtask

  // A point that cannot be reached shows none of its outputs known.
  task automatic missed(string name);
    unknown_outputs += OUTPUT_BITS;
    $display("point %-28s not reached, its %0d output bits count as unknown", name, OUTPUT_BITS);
  endtask

  localparam int CAL_ZERO  = 0;
  localparam int READY     = 1;
  localparam int NOT_READY = 2;
  localparam int VALID     = 3;

  task automatic wait_for(int what, output bit reached);
    int cycles;
    cycles  = 0;
    reached = 1'b0;
    while (!reached && cycles < WAIT_CYCLES) begin
      @(posedge clk);
      #1.0;
      cycles++;
      case (what)
        CAL_ZERO:  reached = cal_zero === 1'b1;
        READY:     reached = ready === 1'b1;
        NOT_READY: reached = ready === 1'b0;
        default:   reached = valid === 1'b1;
      endcase
    end
  endtask

  task automatic conversion(real t_in);
    bit accepted;
    @(posedge clk);
    #1.0;
    core.user_start(accepted);
    #(t_in);
    core.user_stop();
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    bit reached;
    rst_n = 1'b0;
    range = 1'b0;
    repeat (8) @(posedge clk);
    #1.0;
    point("in reset");
    rst_n = 1'b1;

    @(posedge clk);
    #1.0;
    point("one cycle after reset");
    repeat (3) @(posedge clk);
    #1.0;
    point("four cycles after reset");

    wait_for(CAL_ZERO, reached);
    if (reached) point("first calibration conversion");
    else         missed("first calibration conversion");
    wait_for(READY, reached);
    if (reached) point("calibrated for mode F");
    else         missed("calibrated for mode F");

    conversion(0.5);
    wait_for(VALID, reached);
    if (reached) point("first mode F result");
    else         missed("first mode F result");

    range = 1'b1;
    wait_for(NOT_READY, reached);
    wait_for(READY, reached);
    if (reached) point("calibrated for mode W");
    else         missed("calibrated for mode W");

    conversion(20.0);
    wait_for(VALID, reached);
    if (reached) point("first mode W result");
    else         missed("first mode W result");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_reset finished at %0.1f ns", $realtime);
    $finish;
  end

endmodule
