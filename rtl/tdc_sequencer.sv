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
  output logic        cal_hold,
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

  // Watchdog counts from the synchronised start flag (sequencer note, entry 7)
  localparam logic [5:0] F_LAST  = 6'd6;
  localparam logic [5:0] W_CHECK = 6'd41;
  localparam logic [5:0] W_LAST  = 6'd46;

  localparam logic [9:0] OFFSET  = 10'd64;
  localparam int         K_MIN   = 80;
  localparam int         K_MAX   = 140;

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

  state_t state;
  state_t state_next;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic       control_clk;
  logic [1:0] reset_pipe;
  logic       reset_n;

  // The synchroniser runs on the control clock, which is on whenever the
  // state is CAL_WAIT_A, so also through every reset.
  always_ff @(posedge control_clk or negedge rst_n)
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
  logic [8:0] coarse_clocks;

  always_ff @(negedge lap_a or posedge clear)
    if (clear) count_a <= '0;
    else       count_a <= count_a + 5'd1;

  always_ff @(negedge lap_b or posedge clear)
    if (clear) count_b <= '0;
    else       count_b <= count_b + 5'd1;

  // The coarse count ripples, so only its first stage runs at the cnt1 rate.
  // It settles within a few flip-flop delays of the ring stopping, long
  // before the fine conversion ends in done.
  assign coarse_clocks = {coarse_count, cnt1};

  for (genvar i = 0; i < 8; i++) begin : coarse_stage
    logic count_bit;

    always_ff @(negedge coarse_clocks[i] or posedge clear)
      if (clear) count_bit <= 1'b0;
      else       count_bit <= ~count_bit;

    assign coarse_count[i] = count_bit;
  end

  // Overflow is sticky so a long interval is flagged instead of wrapping
  always_ff @(negedge coarse_clocks[8] or posedge clear)
    if (clear) coarse_overflow <= 1'b0;
    else       coarse_overflow <= 1'b1;

  // --------------------------------------------------------------------------
  // Capture banks
  // --------------------------------------------------------------------------

  capture_t   capture_now;
  capture_t   bank0;
  capture_t   bank1;
  logic [1:0] write_count;
  logic       bank_sel;
  logic       done0;
  logic       done1;

  // The coarse count reaches the banks only once the stop is handed over,
  // when the count has stopped. The count runs at up to 0.7 GHz, and the
  // banks' input latches would otherwise follow every count edge.
  assign capture_now = {sample, count_a, count_b,
                        {coarse_count, cnt1, cnt0} & {10{handed}}, coarse_overflow};

  // Banks alternate, so the clock domain reads one bank while the next
  // conversion is captured into the other and re-arming never waits for clk.
  // write_count is a Gray count of captures that steps as done rises, and
  // capture k lands in bank k mod 2. bank_sel follows it as done falls, so
  // each bank's clock is done gated by a select that is still while done is
  // high.
  always_ff @(posedge done or negedge reset_n)
    if (!reset_n) write_count <= '0;
    else          write_count <= {write_count[0], ~write_count[1]};

  always_ff @(negedge done or negedge reset_n)
    if (!reset_n) bank_sel <= 1'b0;
    else          bank_sel <= ~bank_sel;

  assign done0 = done & ~bank_sel;
  assign done1 = done & bank_sel;

  always_ff @(posedge done0) bank0 <= capture_now;
  always_ff @(posedge done1) bank1 <= capture_now;

  // --------------------------------------------------------------------------
  // Free-running synchronisers
  // --------------------------------------------------------------------------

  logic [1:0] start_pipe;
  logic       start_seen;
  logic [1:0] range_pipe;
  logic       new_start;
  logic       range_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_pipe <= '0;
      range_pipe <= '0;
    end else begin
      start_pipe <= {start_pipe[0], start_flag};
      range_pipe <= {range_pipe[0], range};
    end

  // start_seen is clocked with the watchdog, which always takes the edge
  // that follows new_start.
  assign new_start  = start_pipe[1] ^ start_seen;
  assign range_sync = range_pipe[1];

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------

  logic       watch_clk;
  logic       late_clk;
  logic [1:0] capture_first;
  logic [1:0] capture_count;
  logic [1:0] handed_pipe;
  logic [5:0] watch_count;
  logic [1:0] watch_base;
  logic       watching;
  logic       unmatched;
  logic       stray;
  logic       base_step;
  logic [3:0] flush;
  logic       timing;
  logic       captured;
  logic       watch_late;
  logic       watch_fire;
  logic       timeout;
  logic       abort_hold;

  // watch_base counts the captures of every conversion before the timed
  // one, and watching is high until the timed conversion is captured or
  // timed out, so a capture past watch_base belongs to the timed conversion.
  // Its done comes before the next start flag, so at that start's new_start
  // the capture has passed the synchroniser, and one past watch_base is
  // counted to the old conversion.
  assign timing     = watch_count != '0;
  assign unmatched  = capture_count != watch_base;
  assign captured   = unmatched && watching;

  // Two starts less than a clk period apart (a zero mode F input restarted
  // at once at ff_cold) can fall between the same two edges, and the start
  // synchroniser then sees neither. The first one's capture arrives with
  // nothing timed, and it starts the count for the second one, which may
  // never finish.
  assign stray      = unmatched && !watching && !new_start;
  assign watch_late = mode ? (watch_count == W_LAST || (watch_count == W_CHECK && !handed_pipe[1]))
                           : (watch_count == F_LAST);

  // watch_base holds still while the abort is held, so the abort gate below
  // cannot glitch as the hold falls. A capture then steps it one cycle
  // later, except at a new start, which never comes while the abort is held.
  assign base_step  = new_start ? captured : (unmatched && !abort_hold);

  // A start or a capture in the same cycle wins over the count, so a fire
  // always times the conversion that is still running.
  assign watch_fire = timing && watch_late && !new_start && !captured;

  // After a fire the flush register shifts a run of ones out over four
  // cycles, and the abort is held for the first two. A done that races the
  // abort still gives a valid capture, so the conversion is timed out only
  // when no capture follows within the window. A capture of the aborted
  // conversion always comes before the next start has been synchronised,
  // so that start ends the window early.
  assign abort_hold = flush[2];
  assign timeout    = flush[0] && !captured && (!flush[1] || new_start);

  // The abort names its conversion by the start flag and the capture count
  // at that conversion's start. Both inputs gate it without a clock, so a
  // done or a new start that beats the synchronisers still drops it, and an
  // abort never reaches the next conversion.
  assign abort = !reset_n || (abort_hold && (start_flag == start_seen) && (write_count == watch_base));

  // The watchdog clock runs while a conversion is timed or flushed or a
  // capture is not yet counted, and on every edge in mode F. There two
  // starts can come less than a clk period apart and pass the start
  // synchroniser as none, and the capture synchroniser must still take
  // their captures. In mode W and calibration every conversion is longer
  // than a period. The late clock takes the start registers as a start is
  // seen, watch_base as it steps, and the hand-over synchroniser and the
  // flush register only in the two cycles before the check and after a
  // fire.
  tdc_clock_gate watch_gate (
    .clk       (clk),
    .enable    (!mode || timing || new_start || flush[0] || unmatched),
    .gated_clk (watch_clk)
  );

  tdc_clock_gate late_gate (
    .clk       (watch_clk),
    .enable    (new_start || unmatched || watch_fire || flush[0] || watch_count == W_CHECK - 6'd2
                || watch_count == W_CHECK - 6'd1),
    .gated_clk (late_clk)
  );

  always_ff @(posedge watch_clk or negedge reset_n)
    if (!reset_n) begin
      capture_first <= '0;
      capture_count <= '0;
      watch_count   <= '0;
    end else begin
      capture_first <= write_count;
      capture_count <= capture_first;
      if (new_start || stray)          watch_count <= 6'd1;
      else if (captured || watch_fire) watch_count <= '0;
      else if (timing)                 watch_count <= watch_count + 6'd1;
    end

  always_ff @(posedge late_clk or negedge reset_n)
    if (!reset_n) begin
      start_seen  <= 1'b0;
      watch_base  <= '0;
      watching    <= 1'b0;
      handed_pipe <= '0;
      flush       <= '0;
    end else begin
      start_seen  <= start_pipe[1];
      if (base_step)                  watch_base <= {watch_base[0], ~watch_base[1]};
      if (new_start || stray)         watching <= 1'b1;
      else if (base_step || timeout)  watching <= 1'b0;
      handed_pipe <= {handed_pipe[0], handed};
      if (watch_fire)                 flush <= 4'b1111;
      else if (captured || timeout)   flush <= '0;
      else                            flush <= flush >> 1;
    end

  // --------------------------------------------------------------------------
  // Result queue
  // --------------------------------------------------------------------------

  // Captures wait in their banks, counted by write_count against
  // load_count, and are loaded in order. A timed-out conversion waits in
  // timeout_pending behind the timeout_mark captures that came before it.
  // A mode F result skips the arithmetic, from the load in step 0 straight
  // to the output in step 7.
  logic       result_clk;
  logic [2:0] step;
  logic [1:0] load_count;
  logic       load_bank;
  logic       pending;
  logic       timeout_pending;
  logic [1:0] timeout_mark;
  logic       result_start;
  logic       take_timeout;
  logic       result_report;
  logic       banks_full;

  assign pending      = capture_count != load_count;
  assign load_bank    = load_count[1] ^ load_count[0];
  assign take_timeout = timeout_pending && (load_count == timeout_mark);
  assign result_start = (step == 3'd0) && (pending || take_timeout);

  // Both banks hold unread captures when the two Gray counts differ in both
  // bits. arm falls with the done that fills them, without a clock, since
  // the core re-arms within 2.4 ns of done and would write over the older.
  assign banks_full = (write_count[1] != load_count[1]) && (write_count[0] != load_count[0]);

  tdc_clock_gate result_gate (
    .clk       (clk),
    .enable    (result_start || step != 3'd0 || valid || timeout),
    .gated_clk (result_clk)
  );

  always_ff @(posedge result_clk or negedge reset_n)
    if (!reset_n) begin
      step            <= '0;
      valid           <= 1'b0;
      timeout_pending <= 1'b0;
      timeout_mark    <= '0;
    end else begin
      if (result_start)           step <= mode ? 3'd1 : 3'd7;
      else if (step == 3'd7)      step <= '0;
      else if (step != 3'd0)      step <= step + 3'd1;

      valid <= step == 3'd7 && result_report;

      if (timeout) begin
        timeout_pending <= 1'b1;
        timeout_mark    <= watch_base;
      end else if (result_start && take_timeout) begin
        timeout_pending <= 1'b0;
      end
    end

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

  logic       load_clk;
  capture_t   bank_read;
  logic [5:0] detect;
  logic [4:0] laps;
  logic       fine_bad;
  logic [8:0] fine_value;
  logic [8:0] result_fine;
  logic [9:0] result_coarse;
  logic       result_over;
  logic       result_cal;

  // The decode may take two clk cycles. A bank is written at least two
  // edges before it is loaded, through the capture synchroniser, and
  // load_count changes at the previous load, at least two cycles earlier,
  // so the constraints can carry a multicycle path from both to the load
  // registers.
  assign bank_read = load_bank ? bank1 : bank0;
  assign detect    = first_detect(bank_read.sample);

  // Read the lap counter whose tap lies farthest from the detecting stage,
  // so no counter edge races the capture.
  assign laps       = detect[4] ? bank_read.count_a - 5'd1 : bank_read.count_b;
  assign fine_bad   = detect[5] | laps[4] | (detect[4] & (bank_read.count_a == '0));
  assign fine_value = {laps[3:0], detect[4:0]};

  tdc_clock_gate load_gate (
    .clk       (result_clk),
    .enable    (result_start),
    .gated_clk (load_clk)
  );

  always_ff @(posedge load_clk or negedge reset_n)
    if (!reset_n)           load_count <= '0;
    else if (!take_timeout) load_count <= {load_count[0], ~load_count[1]};

  always_ff @(posedge load_clk) begin
    result_fine   <= (take_timeout || fine_bad) ? 9'h1ff : fine_value;
    result_coarse <= take_timeout ? 10'h3ff : bank_read.coarse;
    result_over   <= take_timeout | fine_bad | bank_read.overflow;
    result_cal    <= state == CAL_CONV_A || state == CAL_CONV_B;
    result_report <= state == RUN || state == DRAIN;
  end

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------

  logic              k_clk;
  logic              base_clk;
  logic [8:0]        k_factor;
  logic [8:0]        k_triple;
  logic signed [9:0] code_base;
  logic signed [10:0] k_next;
  logic              k_good;

  // K = fine_A - fine_B + 1. Conversion A holds DFF1 until the coarse tap
  // after DFF2's first edge, so its residue is the guard and one period,
  // and conversion B sets DFF1 from the start, so its residue is the guard.
  // k_factor holds fine_A until conversion B is decoded.
  assign k_next = $signed({2'b00, k_factor}) - $signed({2'b00, result_fine}) + 11'sd1;
  assign k_good = !result_over && k_next >= K_MIN && k_next <= K_MAX;

  tdc_clock_gate k_gate (
    .clk       (result_clk),
    .enable    (result_cal && step == 3'd1),
    .gated_clk (k_clk)
  );

  tdc_clock_gate base_gate (
    .clk       (result_clk),
    .enable    (result_cal && step == 3'd2),
    .gated_clk (base_clk)
  );

  always_ff @(posedge k_clk or negedge reset_n)
    if (!reset_n)                 k_factor <= '0;
    else if (state == CAL_CONV_A) k_factor <= result_fine;
    else                          k_factor <= k_next[8:0];

  // code_base = offset + guard - K, with fine_B as the guard
  always_ff @(posedge base_clk or negedge reset_n)
    if (!reset_n) begin
      code_base <= '0;
      k_triple  <= '0;
    end else begin
      code_base <= $signed(OFFSET + {1'b0, result_fine} - {1'b0, k_factor});
      k_triple  <= k_factor + {k_factor[7:0], 1'b0};
    end

  // --------------------------------------------------------------------------
  // Code arithmetic
  // --------------------------------------------------------------------------

  // code = offset + (coarse - 1) * K + guard - fine, where the count node
  // rises once before DFF1's first edge in every conversion. {high, low}
  // starts as (code_base - fine) * 2^10 and takes one radix-4 digit of the
  // coarse count a cycle, least significant first: add digit * K to the
  // high part, then shift the pair right by two. After five digits it holds
  // the code as a signed number.
  logic               arith_clk;
  logic signed [10:0] high;
  logic        [9:0]  low;
  logic        [1:0]  digit;
  logic        [8:0]  multiple;
  logic signed [10:0] partial;
  logic               over_value;
  logic               result_bad;

  assign digit = step == 3'd2 ? result_coarse[1:0]
               : step == 3'd3 ? result_coarse[3:2]
               : step == 3'd4 ? result_coarse[5:4]
               : step == 3'd5 ? result_coarse[7:6]
               : step == 3'd6 ? result_coarse[9:8]
               :                2'd0;

  assign multiple = digit == 2'd0 ? 9'd0
                  : digit == 2'd1 ? k_factor
                  : digit == 2'd2 ? {k_factor[7:0], 1'b0}
                  :                 k_triple;

  assign partial = high + $signed({2'b00, multiple});

  tdc_clock_gate arith_gate (
    .clk       (result_clk),
    .enable    (step != 3'd0 && step != 3'd7),
    .gated_clk (arith_clk)
  );

  always_ff @(posedge arith_clk) begin
    if (step == 3'd1) high <= $signed({code_base[9], code_base}) - $signed({2'b00, result_fine});
    else              high <= partial >>> 2;
    low <= {partial[1:0], low[9:2]};
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  logic output_clk;
  logic result_mode;

  // A mode W value below zero or of 2^16 or more is out of range.
  assign over_value = high[10] || high[9:6] != '0;
  assign result_bad = result_over || (mode && over_value);

  tdc_clock_gate output_gate (
    .clk       (result_clk),
    .enable    (step == 3'd7 && result_report),
    .gated_clk (output_clk)
  );

  always_ff @(posedge output_clk or negedge reset_n)
    if (!reset_n) begin
      code        <= '0;
      overrange   <= 1'b0;
      raw_coarse  <= '0;
      raw_fine    <= '0;
      result_mode <= 1'b0;
    end else begin
      code        <= result_bad ? 16'hffff : mode ? {high[5:0], low} : {7'd0, result_fine};
      overrange   <= result_bad;
      raw_coarse  <= result_coarse;
      raw_fine    <= result_fine;
      result_mode <= mode;
    end

  // --------------------------------------------------------------------------
  // Control sequence
  // --------------------------------------------------------------------------

  logic [1:0] busy_pipe;
  logic       busy_seen;
  logic       busy_quiet;
  logic [1:0] wait_count;
  logic       waiting;
  logic       settled;
  logic       drained;
  logic [2:0] cal_step;
  logic       armed;

  // The busy synchroniser runs on the control clock, which is on through
  // every wait state, and is read only once three cycles have flushed it.
  assign busy_quiet = !busy_pipe[1] && !busy_seen;
  assign waiting    = state == CAL_WAIT_A || state == CAL_WAIT_B || state == DRAIN;
  assign settled    = wait_count == 2'd3;
  assign cal_step   = result_cal ? step : 3'd0;

  // A range change first lowers arm and keeps the mode. A start that the
  // core took just before arm fell shows as new_start within three cycles,
  // and its conversion then finishes in its own mode before calibration.
  // The mode changes only when no conversion or result is in flight, so the
  // watchdog and the arithmetic read it directly.
  assign drained = settled && busy_quiet && !timing && flush == '0 && !new_start && !unmatched
                   && step == 3'd0 && !pending && !timeout_pending;

  // The core tells the two conversions apart by cal_set at the rise of arm.
  // In A it rises with cal_zero, after arm. In B it rises in CAL_WAIT_B,
  // while arm is low. arm and cal_set settle one cycle before cal_zero
  // launches the start.
  always_comb begin
    state_next = state;
    case (state)
      CAL_WAIT_A: if (settled && busy_quiet) state_next = CAL_ARM_A;
      CAL_ARM_A:  state_next = CAL_CONV_A;
      CAL_CONV_A: if (cal_step == 3'd1 && result_over) state_next = CAL_WAIT_A;
                  else if (cal_step == 3'd1)       state_next = CAL_WAIT_B;
      CAL_WAIT_B: if (settled && busy_quiet) state_next = CAL_ARM_B;
      CAL_ARM_B:  state_next = CAL_CONV_B;
      CAL_CONV_B: if (cal_step == 3'd1 && !k_good) state_next = CAL_WAIT_A;
                  else if (cal_step == 3'd2)      state_next = RUN;
      RUN:        if (range_sync != mode) state_next = DRAIN;
      DRAIN:      if (range_sync == mode) state_next = RUN;
                  else if (drained)       state_next = CAL_WAIT_A;
      default:    state_next = CAL_WAIT_A;
    endcase
  end

  tdc_clock_gate control_gate (
    .clk       (clk),
    .enable    (state_next != state || waiting),
    .gated_clk (control_clk)
  );

  always_ff @(posedge control_clk or negedge reset_n)
    if (!reset_n) begin
      busy_pipe  <= '0;
      busy_seen  <= 1'b0;
      state      <= CAL_WAIT_A;
      wait_count <= '0;
      armed      <= 1'b0;
      mode       <= 1'b1;
      cal_zero   <= 1'b0;
      cal_set    <= 1'b0;
      cal_hold   <= 1'b1;
      ready      <= 1'b0;
      cal_busy   <= 1'b1;
    end else begin
      busy_pipe  <= {busy_pipe[0], busy};
      busy_seen  <= busy_pipe[1];
      state      <= state_next;
      wait_count <= (state_next != state) ? 2'd0 : settled ? wait_count : wait_count + 2'd1;
      armed      <= state_next != CAL_WAIT_A && state_next != CAL_WAIT_B && state_next != DRAIN;
      mode       <= (state_next == RUN || state_next == DRAIN)
                    ? ((state == RUN || state == DRAIN) ? mode : range_sync) : 1'b1;
      cal_zero   <= state_next == CAL_CONV_A || state_next == CAL_CONV_B;
      cal_set    <= state_next == CAL_CONV_A || state_next == CAL_WAIT_B
                    || state_next == CAL_ARM_B || state_next == CAL_CONV_B;
      cal_hold   <= state_next != RUN && state_next != DRAIN;
      ready      <= state_next == RUN;
      cal_busy   <= state_next != RUN;
    end

  // A start refused while both banks are full gives no result.
  assign arm = armed && !banks_full;

endmodule
