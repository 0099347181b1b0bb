// ----------------------------------------------------------------------------
// tdc_sequencer.sv    Conversion sequencer, capture banks and code arithmetic
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// verilator lint_off SYMRSVDWORD
module tdc_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range,
  input  logic        done,
  input  logic        clear,
  input  logic        busy,
  input  logic        start_flag,
  input  logic        handed,
  input  logic        lap_a,
  input  logic        lap_b,
  input  logic        cnt0,
  input  logic        cnt1,
  input  logic [31:0] sample,
  output logic        arm,
  output logic        mode,
  output logic        cal_zero,
  output logic        cal_set,
  output logic        abort,
  output logic [15:0] code,
  output logic [9:0]  raw_coarse,
  output logic [8:0]  raw_fine,
  output logic        valid,
  output logic        ready,
  output logic        cal_busy,
  output logic        overrange
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  localparam int         CLK_NS        = 5;
  localparam int         SYNC_CYCLES   = 2;
  localparam int         F_LIMIT_NS    = 45;
  localparam int         W_CHECK_NS    = 205;
  localparam int         W_BACKSTOP_NS = 300;
  localparam int         FLUSH_CYCLES  = 4;
  localparam logic [20:0] OFFSET       = 21'd64;

  // Watchdog compare values, counted from the synchronised start flag
  localparam logic [5:0] F_LAST  = 6'(F_LIMIT_NS / CLK_NS - SYNC_CYCLES - 1);
  localparam logic [5:0] W_CHECK = 6'(W_CHECK_NS / CLK_NS - SYNC_CYCLES - 1);
  localparam logic [5:0] W_LAST  = 6'(W_BACKSTOP_NS / CLK_NS - SYNC_CYCLES - 1);

  typedef struct packed {
    logic [31:0] sample;
    logic [4:0]  count_a;
    logic [4:0]  count_b;
    logic [9:0]  coarse;
    logic        overflow;
  } capture_t;

  typedef enum logic [2:0] {
    CAL_WAIT_A,
    CAL_ARM_A,
    CAL_CONV_A,
    CAL_WAIT_B,
    CAL_ARM_B,
    CAL_CONV_B,
    RUN,
    DRAIN
  } state_t;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // --------------------------------------------------------------------------
  // Core-timed counters
  // --------------------------------------------------------------------------

  logic [4:0] count_a;
  logic [4:0] count_b;
  logic [7:0] coarse_count;
  logic       coarse_overflow;

  always_ff @(negedge lap_a or posedge clear)
    if (clear) count_a <= '0;
    else       count_a <= count_a + 5'd1;

  always_ff @(negedge lap_b or posedge clear)
    if (clear) count_b <= '0;
    else       count_b <= count_b + 5'd1;

  // Overflow is sticky so a long interval is flagged instead of wrapping
  always_ff @(negedge cnt1 or posedge clear)
    if (clear) begin
      coarse_count    <= '0;
      coarse_overflow <= 1'b0;
    end else begin
      coarse_count    <= coarse_count + 8'd1;
      if (&coarse_count) coarse_overflow <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Capture banks
  // --------------------------------------------------------------------------

  capture_t capture_now;
  capture_t bank0;
  capture_t bank1;
  logic     write_sel;

  assign capture_now = {sample, count_a, count_b, coarse_count, cnt1, cnt0, coarse_overflow};

  // Banks alternate, so the clock domain reads one bank while the next
  // conversion is captured into the other and re-arming never waits for clk.
  always_ff @(posedge done)
    if (write_sel) bank1 <= capture_now;
    else           bank0 <= capture_now;

  always_ff @(posedge done or negedge reset_n)
    if (!reset_n) write_sel <= 1'b0;
    else          write_sel <= ~write_sel;

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------

  logic [1:0] capture_pipe;
  logic [1:0] start_pipe;
  logic [1:0] handed_pipe;
  logic [1:0] busy_pipe;
  logic [1:0] range_pipe;
  logic       capture_seen;
  logic       start_seen;
  logic [1:0] quiet_count;
  logic       new_capture;
  logic       new_start;
  logic       handed_sync;
  logic       busy_quiet;
  logic       range_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      capture_pipe <= '0;
      capture_seen <= 1'b0;
      start_pipe   <= '0;
      start_seen   <= 1'b0;
      handed_pipe  <= '0;
      busy_pipe    <= '0;
      range_pipe   <= '0;
      quiet_count  <= '0;
    end else begin
      capture_pipe <= {capture_pipe[0], write_sel};
      capture_seen <= capture_pipe[1];
      start_pipe   <= {start_pipe[0], start_flag};
      start_seen   <= start_pipe[1];
      handed_pipe  <= {handed_pipe[0], handed};
      busy_pipe    <= {busy_pipe[0], busy};
      range_pipe   <= {range_pipe[0], range};
      if (busy_pipe[1])        quiet_count <= '0;
      else if (!quiet_count[1]) quiet_count <= quiet_count + 2'd1;
    end

  assign new_capture = capture_pipe[1] ^ capture_seen;
  assign new_start   = start_pipe[1] ^ start_seen;
  assign handed_sync = handed_pipe[1];
  assign busy_quiet  = quiet_count[1];
  assign range_sync  = range_pipe[1];

  // --------------------------------------------------------------------------
  // Fine decode
  // --------------------------------------------------------------------------

  // Lowest j with sample[j] set and sample[j-1] clear, 32 when there is none
  function automatic logic [5:0] first_detect(input logic [31:0] bits);
    logic [31:0] edges;
    edges        = bits & ~{bits[30:0], bits[31]};
    first_detect = 6'd32;
    for (int i = 31; i >= 0; i--)
      if (edges[i]) first_detect = 6'(i);
  endfunction

  capture_t   bank_read;
  capture_t   fetched;
  logic [5:0] detect;
  logic [4:0] laps;
  logic       fine_bad;
  logic [8:0] fine_value;

  // The bank written last is the one opposite the synchronised select. It
  // is copied into the clock domain first to keep the mux out of the decode.
  assign bank_read = capture_pipe[1] ? bank0 : bank1;

  always_ff @(posedge clk)
    if (new_capture) fetched <= bank_read;

  assign detect = first_detect(fetched.sample);

  // Read the lap counter whose tap lies farthest from the detecting stage,
  // so no counter edge races the capture.
  assign laps       = detect[4] ? fetched.count_a - 5'd1 : fetched.count_b;
  assign fine_bad   = detect[5] | laps[4] | (detect[4] & (fetched.count_a == '0));
  assign fine_value = {laps[3:0], detect[4:0]};

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------

  logic       watch_run;
  logic [5:0] watch_count;
  logic       watch_mode;
  logic       watch_flag;
  logic       watch_sel;
  logic       watch_late;
  logic       watch_fire;
  logic       flush_run;
  logic [2:0] flush_count;
  logic       timeout;
  logic       abort_hold;
  logic       abort_again;

  // Mode W checks for a handed-over stop at W_CHECK and gives a fine
  // conversion that never completes until W_LAST. A start or a capture in
  // the same cycle wins over the count, so a fire always times the
  // conversion that is still running.
  assign watch_late = watch_mode ? (watch_count == W_LAST || (watch_count == W_CHECK && !handed_sync))
                                 : (watch_count == F_LAST);
  assign watch_fire = watch_run && watch_late && !new_start && !new_capture;
  assign timeout    = flush_run && (flush_count == 3'd1) && !new_capture;

  // The abort names its conversion by the start flag and the capture bank
  // at that conversion's start. Both inputs gate it without a clock, so a
  // done or a new start that beats the synchronisers still drops it, and an
  // abort never reaches the next conversion.
  assign abort = !reset_n || (abort_hold && (start_flag == watch_flag) && (write_sel == watch_sel));

  // A done that races the abort still gives a valid capture, so the
  // overrange result is only reported when no capture follows within
  // the flush window.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      watch_run   <= 1'b0;
      watch_count <= '0;
      watch_mode  <= 1'b0;
      watch_flag  <= 1'b0;
      watch_sel   <= 1'b0;
      flush_run   <= 1'b0;
      flush_count <= '0;
      abort_again <= 1'b0;
      abort_hold  <= 1'b1;
    end else begin
      if (new_start) begin
        watch_run   <= 1'b1;
        watch_count <= 6'd1;
        watch_mode  <= mode;
        watch_flag  <= start_pipe[1];
        watch_sel   <= capture_pipe[1];
      end else if (new_capture || watch_fire) begin
        watch_run   <= 1'b0;
        watch_count <= '0;
      end else if (watch_run) begin
        watch_count <= watch_count + 6'd1;
      end

      if (watch_fire) begin
        flush_run   <= 1'b1;
        flush_count <= 3'(FLUSH_CYCLES);
      end else if (new_capture || timeout) begin
        flush_run   <= 1'b0;
        flush_count <= '0;
      end else if (flush_run) begin
        flush_count <= flush_count - 3'd1;
      end

      abort_again <= watch_fire;
      abort_hold  <= watch_fire | abort_again;
    end

  // --------------------------------------------------------------------------
  // Control sequence
  // --------------------------------------------------------------------------

  state_t     state;
  state_t     state_next;
  logic       fetch_valid;
  logic       fetch_timeout;
  logic       fetch_cal;
  logic       fetch_report;
  logic       fetch_mode;
  logic       decode_valid;
  logic       decode_cal;
  logic       decode_report;
  logic       decode_mode;
  logic [8:0] decode_fine;
  logic [9:0] decode_coarse;
  logic       decode_over;
  logic [8:0] fine_a;
  logic [9:0] k_factor;
  logic [9:0] k_next;
  logic [20:0] code_base;
  logic       cal_good;
  logic [1:0] drain_count;
  logic       drained;

  // A range change first lowers arm and keeps the mode. A start that the
  // core took just before arm fell shows as new_start within three cycles,
  // and its conversion then finishes in its own mode before calibration.
  assign drained = (drain_count == 2'd3) && busy_quiet && !watch_run && !flush_run && !new_start;

  // Calibration K = fine_A - fine_B + 1, rejected unless it is positive.
  // Conversion A holds DFF1 until the coarse tap after DFF2's first edge,
  // so its residue is the guard and one period, and conversion B sets DFF1
  // from the start, so its residue is the guard.
  assign k_next   = {1'b0, fine_a} - {1'b0, decode_fine} + 10'd1;
  assign cal_good = !decode_over && (fine_a >= decode_fine);

  // The core tells the two conversions apart by cal_set at the rise of arm.
  // In A it rises with cal_zero, after arm. In B it rises in CAL_WAIT_B,
  // while arm is low. arm and cal_set settle one cycle before cal_zero
  // launches the start.
  always_comb begin
    state_next = state;
    case (state)
      CAL_WAIT_A: if (busy_quiet) state_next = CAL_ARM_A;
      CAL_ARM_A:  state_next = CAL_CONV_A;
      CAL_CONV_A: if (decode_valid && decode_cal && decode_over) state_next = CAL_WAIT_A;
                  else if (decode_valid && decode_cal)          state_next = CAL_WAIT_B;
      CAL_WAIT_B: if (busy_quiet) state_next = CAL_ARM_B;
      CAL_ARM_B:  state_next = CAL_CONV_B;
      CAL_CONV_B: if (decode_valid && decode_cal && !cal_good) state_next = CAL_WAIT_A;
                  else if (decode_valid && decode_cal)        state_next = RUN;
      RUN:        if (range_sync != mode) state_next = DRAIN;
      DRAIN:      if (range_sync == mode) state_next = RUN;
                  else if (drained)       state_next = CAL_WAIT_A;
      default:    state_next = CAL_WAIT_A;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= CAL_WAIT_A;
      drain_count <= '0;
      arm         <= 1'b0;
      mode        <= 1'b1;
      cal_zero    <= 1'b0;
      cal_set     <= 1'b0;
      ready       <= 1'b0;
      cal_busy    <= 1'b1;
      fine_a      <= '0;
      k_factor    <= '0;
      code_base   <= '0;
    end else begin
      state       <= state_next;
      drain_count <= (state != DRAIN) ? 2'd0 : (drain_count == 2'd3) ? drain_count : drain_count + 2'd1;
      arm         <= state_next != CAL_WAIT_A && state_next != CAL_WAIT_B && state_next != DRAIN;
      mode        <= (state_next == RUN || state_next == DRAIN)
                     ? ((state == RUN || state == DRAIN) ? mode : range_sync) : 1'b1;
      cal_zero    <= state_next == CAL_CONV_A || state_next == CAL_CONV_B;
      cal_set     <= state_next == CAL_CONV_A || state_next == CAL_WAIT_B
                     || state_next == CAL_ARM_B || state_next == CAL_CONV_B;
      ready       <= state_next == RUN;
      cal_busy    <= state_next != RUN;
      if (state == CAL_CONV_A && decode_valid && decode_cal) fine_a <= decode_fine;
      if (state == CAL_CONV_B && decode_valid && decode_cal && cal_good) begin
        k_factor  <= k_next;
        code_base <= OFFSET + 21'(decode_fine) - 21'(k_next);
      end
    end

  // --------------------------------------------------------------------------
  // Result pipeline
  // --------------------------------------------------------------------------

  logic        product_valid;
  logic        product_mode;
  logic [8:0]  product_fine;
  logic [9:0]  product_coarse;
  logic        product_over;
  logic [20:0] product_sum;
  logic [20:0] product_carry;
  logic [11:0] k_triple;
  logic [20:0] rows [6];
  logic [20:0] level1_sum [2];
  logic [20:0] level1_carry [2];
  logic [20:0] level2_sum;
  logic [20:0] level2_carry;
  logic [20:0] level3_sum;
  logic [20:0] level3_carry;
  logic [20:0] code_sum;
  logic        sum_valid;
  logic        sum_mode;
  logic [8:0]  sum_fine;
  logic [9:0]  sum_coarse;
  logic        sum_over;
  logic [20:0] sum_value;
  logic        result_mode;

  function automatic logic [20:0] k_multiple(input logic [1:0] digit, input logic [9:0] k,
                                             input logic [11:0] k3);
    case (digit)
      2'd0:    k_multiple = '0;
      2'd1:    k_multiple = 21'(k);
      2'd2:    k_multiple = 21'({k, 1'b0});
      default: k_multiple = 21'(k3);
    endcase
  endfunction

  // code = offset + (coarse - 1) * K + guard - fine, where the guard is
  // fine_B, the residue of a stop taken exactly at a DFF1 edge. The count
  // node rises once before DFF1's first edge in every conversion, which the
  // -1 removes. A zero input then codes a few LSB, and the offset keeps it
  // clear of zero at every corner and seed. Radix-4 rows of
  // coarse * K and the base are reduced in carry-save form, modulo 2^21, so
  // the only carry chain is the final add in the next stage.
  always_comb begin
    for (int i = 0; i < 5; i++)
      rows[i] = k_multiple(decode_coarse[2*i +: 2], k_factor, k_triple) << (2*i);
    rows[5] = code_base - 21'(decode_fine);

    for (int i = 0; i < 2; i++) begin
      level1_sum[i]   = rows[3*i] ^ rows[3*i + 1] ^ rows[3*i + 2];
      level1_carry[i] = ((rows[3*i] & rows[3*i + 1]) | (rows[3*i] & rows[3*i + 2])
                         | (rows[3*i + 1] & rows[3*i + 2])) << 1;
    end

    level2_sum   = level1_sum[0] ^ level1_carry[0] ^ level1_sum[1];
    level2_carry = ((level1_sum[0] & level1_carry[0]) | (level1_sum[0] & level1_sum[1])
                    | (level1_carry[0] & level1_sum[1])) << 1;

    level3_sum   = level2_sum ^ level2_carry ^ level1_carry[1];
    level3_carry = ((level2_sum & level2_carry) | (level2_sum & level1_carry[1])
                    | (level2_carry & level1_carry[1])) << 1;
  end

  // Kogge-Stone carries, written out because a plain add maps to a ripple
  // chain that does not fit one 5 ns cycle at the slow corner.
  function automatic logic [20:0] prefix_add(input logic [20:0] a, input logic [20:0] b);
    logic [20:0] generate_bits;
    logic [20:0] propagate_bits;
    logic [20:0] generate_next;
    logic [20:0] propagate_next;
    generate_bits  = a & b;
    propagate_bits = a | b;
    for (int span = 1; span < 21; span = 2 * span) begin
      generate_next  = generate_bits;
      propagate_next = propagate_bits;
      for (int i = span; i < 21; i++) begin
        generate_next[i]  = generate_bits[i] | (propagate_bits[i] & generate_bits[i - span]);
        propagate_next[i] = propagate_bits[i] & propagate_bits[i - span];
      end
      generate_bits  = generate_next;
      propagate_bits = propagate_next;
    end
    prefix_add = a ^ b ^ {generate_bits[19:0], 1'b0};
  endfunction

  assign code_sum = prefix_add(product_sum, product_carry);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      k_triple       <= '0;
      fetch_valid    <= 1'b0;
      fetch_timeout  <= 1'b0;
      fetch_cal      <= 1'b0;
      fetch_report   <= 1'b0;
      fetch_mode     <= 1'b0;
      decode_valid   <= 1'b0;
      decode_cal     <= 1'b0;
      decode_report  <= 1'b0;
      decode_mode    <= 1'b0;
      decode_fine    <= '0;
      decode_coarse  <= '0;
      decode_over    <= 1'b0;
      product_valid  <= 1'b0;
      product_mode   <= 1'b0;
      product_fine   <= '0;
      product_coarse <= '0;
      product_over   <= 1'b0;
      product_sum    <= '0;
      product_carry  <= '0;
      sum_valid      <= 1'b0;
      sum_mode       <= 1'b0;
      sum_fine       <= '0;
      sum_coarse     <= '0;
      sum_over       <= 1'b0;
      sum_value      <= '0;
      valid          <= 1'b0;
      result_mode    <= 1'b0;
      overrange      <= 1'b0;
      code           <= '0;
      raw_coarse     <= '0;
      raw_fine       <= '0;
    end else begin
      k_triple <= {1'b0, k_factor, 1'b0} + {2'd0, k_factor};

      // Stage registers load every cycle and only the valid flags qualify
      // them, which keeps enable muxes off the arithmetic paths.
      fetch_valid   <= new_capture | timeout;
      fetch_timeout <= !new_capture;
      fetch_cal     <= state == CAL_CONV_A || state == CAL_CONV_B;
      fetch_report  <= state == RUN || state == DRAIN;
      fetch_mode    <= watch_mode;

      decode_valid  <= fetch_valid;
      decode_cal    <= fetch_cal;
      decode_report <= fetch_report;
      decode_mode   <= fetch_mode;
      decode_fine   <= (fetch_timeout || fine_bad) ? 9'h1ff : fine_value;
      decode_coarse <= fetch_timeout ? 10'h3ff : fetched.coarse;
      decode_over   <= fetch_timeout | fine_bad | fetched.overflow;

      product_valid  <= decode_valid & decode_report;
      product_mode   <= decode_mode;
      product_fine   <= decode_fine;
      product_coarse <= decode_coarse;
      product_over   <= decode_over;
      product_sum    <= level3_sum;
      product_carry  <= level3_carry;

      sum_valid  <= product_valid;
      sum_mode   <= product_mode;
      sum_fine   <= product_fine;
      sum_coarse <= product_coarse;
      sum_over   <= product_over;
      sum_value  <= code_sum;

      // code
      valid <= sum_valid;
      if (sum_valid) begin
        result_mode <= sum_mode;
        raw_fine    <= sum_fine;
        raw_coarse  <= sum_coarse;
        if (sum_over || (sum_mode && |sum_value[20:16])) begin
          overrange   <= 1'b1;
          code        <= 16'hffff;
        end else begin
          overrange   <= 1'b0;
          code        <= sum_mode ? sum_value[15:0] : {7'd0, sum_fine};
        end
      end
    end

endmodule
