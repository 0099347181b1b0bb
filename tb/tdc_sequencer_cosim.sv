// ----------------------------------------------------------------------------
// tdc_sequencer_cosim.sv    Sequencer wrapper for the ngspice d_cosim model
// ----------------------------------------------------------------------------
//
// The deck connects one input and one output bracket, first node on the
// most significant bit. The Icarus shim of d_cosim packs each port into a
// 32-bit word, so both vectors are split into ports of at most 32 bits. The
// shim fills the ports in declaration order, so the brackets still see
// din[43:0] and dout[44:0] below.
//
//   din      signal         dout     signal
//   -------  -------------  -------  ---------------
//   43       clk            44       arm
//   42       rst_n          43       mode
//   41       range          42       cal_zero
//   40       done           41       cal_set
//   39       clear          40       cal_hold
//   38       busy           39       abort
//   37       start_flag     38       valid
//   36       handed         37       ready
//   35       lap_a          36       cal_busy
//   34       lap_b          35       overrange
//   33       cnt0           34:19    code[15:0]
//   32       cnt1           18:9     raw_coarse[9:0]
//   31:0     sample[31:0]   8:0      raw_fine[8:0]

`timescale 1ns/1ps

module tdc_sequencer_cosim (
  input  wire [11:0] din_control,
  input  wire [31:0] din_sample,
  output wire [9:0]  dout_control,
  output wire [15:0] dout_code,
  output wire [18:0] dout_raw
);

  wire        clk;
  wire        rst_n;
  wire        range;
  wire        done;
  wire        clear;
  wire        busy;
  wire        start_flag;
  wire        handed;
  wire        lap_a;
  wire        lap_b;
  wire        cnt0;
  wire        cnt1;
  wire [31:0] sample;
  wire        arm;
  wire        mode;
  wire        cal_zero;
  wire        cal_set;
  wire        cal_hold;
  wire        abort;
  wire        valid;
  wire        ready;
  wire        cal_busy;
  wire        overrange;
  wire [15:0] code;
  wire [9:0]  raw_coarse;
  wire [8:0]  raw_fine;

  wire [43:0] din;
  wire [44:0] dout;

  assign din = {din_control, din_sample};
  assign {clk, rst_n, range, done, clear, busy, start_flag, handed, lap_a, lap_b, cnt0, cnt1,
          sample} = din;

  assign dout = {arm, mode, cal_zero, cal_set, cal_hold, abort, valid, ready, cal_busy,
                 overrange, code, raw_coarse, raw_fine};
  assign {dout_control, dout_code, dout_raw} = dout;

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

  // result log, read by benches/codes.py; $strobe waits for the output registers
  // The mode is that of the result's own conversion, which the sequencer
  // keeps beside the code but does not bring out.
  wire [7:0] mode_letter = sequencer.result_mode ? "W" : "F";

  // calibration log: K, fine_A and the guard (fine code of conversion B)
  // once ready. The sequencer keeps K and code_base = offset + guard - K,
  // and fine_A = K + guard - 1.
  wire signed [11:0] guard_code  = 12'(sequencer.code_base) + 12'(sequencer.k_factor)
                                   - 12'(sequencer.OFFSET);
  wire signed [11:0] fine_a_code = 12'(sequencer.k_factor) + guard_code - 12'sd1;

  always @(posedge ready)
    $strobe("calibration time_ns=%0.3f k=%0d fine_a=%0d guard=%0d",
             $realtime, sequencer.k_factor, fine_a_code, guard_code);

  always @(posedge valid)
    $strobe("result time_ns=%0.3f mode=%s code=%0d raw_coarse=%0d raw_fine=%0d overrange=%0d",
             $realtime, mode_letter, code, raw_coarse, raw_fine, overrange);

endmodule
