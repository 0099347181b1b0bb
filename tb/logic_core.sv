// ----------------------------------------------------------------------------
// logic_core.sv       Timed core model for the sequencer testbenches
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_core (
  input  logic        rst_n,
  input  logic        arm,
  input  logic        mode,
  input  logic        cal_zero,
  input  logic        cal_set,
  input  logic        cal_hold,
  input  logic        abort,
  output logic        done,
  output logic        clear,
  output logic        busy,
  output logic        start_flag,
  output logic        handed,
  output logic        lap_a,
  output logic        lap_b,
  output logic        cnt0,
  output logic        cnt1,
  output logic [31:0] sample
);

  // --------------------------------------------------------------------------
  // Corner figures
  // --------------------------------------------------------------------------
  // Times in ns, taken from the notes as follows:
  //   period                      coarse ring, make block-crossings on 7d657cd
  //                               (doc/notes/crossings.rst, 5.1)
  //   guard                       hand-over bench on fd3d6a1
  //                               (doc/notes/handover.rst, section 5)
  //   lsb, zero                   ring bench of the local .ci/run of 8123f61
  //                               (README, results)
  //   stage                       bare stage, mean of its lead and trail delays
  //                               (doc/notes/ring.rst, section 2)
  //   offset                      injector offset pulse (crossings.rst, 5.6)
  //   to_q                        SAFF clock to q (crossings.rst, 5.2)
  //   to_done, to_clear, rearm,   clear timer: clock to done, done to clear,
  //   abort_clear, release        done to clear falling, abort to clear and
  //                               abort falling to clear falling (crossings.rst, 5.4)
  //   busy, run, lead_w,          pulse former: start to busy, start to run,
  //   lead_f, trail_f             stop to lead in mode W, start to lead and
  //                               stop to trail in mode F (crossings.rst, 5.5)
  //
  // Two figures are estimated. The hand-over bench did not run ss_cold, so
  // its guard is taken as that of ss_hot, since the two slow corners have
  // the same coarse period within 3 ps and the same SAFF clock to q within
  // 1 ps (crossings.rst, 5.1 and 5.2). Start to busy is recorded in mode F
  // only and is used in mode W too.
  //
  // With these figures a 1.5 ns mode F input is done 29.73, 31.40, 29.65 and
  // 29.11 ns after its start (as logic_bench prints), against the 29.7, 31.4,
  // 29.7 and 29.0 ns of the function bench in the README.

  localparam int SLOTS = 8192;

  localparam int RUNNING  = 0;
  localparam int FINISHED = 1;
  localparam int ABORTED  = 2;
  localparam int RESET    = 3;

  string corner;
  real   period;
  real   guard;
  real   lsb;
  int    zero;
  real   stage;
  real   offset;
  real   to_q;
  real   to_done;
  real   to_clear;
  real   rearm;
  real   abort_clear;
  real   release_time;
  real   to_busy;
  real   to_run;
  real   lead_w;
  real   lead_f;
  real   trail_f;

  task automatic load(string name, real t_period, real t_guard, real t_lsb, int zero_code,
                      real t_stage, real t_offset, real t_q, real t_done, real t_clear,
                      real t_rearm, real t_abort, real t_release, real t_busy, real t_run,
                      real t_lead_w, real t_lead_f, real t_trail_f);
    corner       = name;
    period       = t_period;
    guard        = t_guard;
    lsb          = t_lsb;
    zero         = zero_code;
    stage        = t_stage;
    offset       = t_offset;
    to_q         = t_q;
    to_done      = t_done;
    to_clear     = t_clear;
    rearm        = t_rearm;
    abort_clear  = t_abort;
    release_time = t_release;
    to_busy      = t_busy;
    to_run       = t_run;
    lead_w       = t_lead_w;
    lead_f       = t_lead_f;
    trail_f      = t_trail_f;
  endtask

  task automatic set_corner(int index);
    case (index)
      //               period guard  lsb      zero stage    offset to_q   to_done to_clear rearm  abort  release busy   run    lead_w lead_f trail_f
      0: load("tt",      0.883, 0.523, 0.00877, 7,  0.13906, 2.590, 0.139, 0.449, 1.066,  2.438, 0.244, 0.667, 0.384, 0.390, 0.457, 0.445, 0.442);
      1: load("ss_hot",  1.240, 0.779, 0.01250, 7,  0.19499, 3.785, 0.216, 0.684, 1.587,  3.602, 0.348, 0.958, 0.582, 0.583, 0.688, 0.672, 0.667);
      2: load("ss_cold", 1.243, 0.779, 0.01107, 12, 0.16060, 3.157, 0.217, 0.694, 1.572,  3.649, 0.353, 0.968, 0.618, 0.610, 0.717, 0.700, 0.694);
      3: load("ff_cold", 0.670, 0.376, 0.00643, 7,  0.10465, 1.864, 0.094, 0.315, 0.735,  1.708, 0.179, 0.480, 0.270, 0.274, 0.322, 0.312, 0.310);
      default: $fatal(1, "no corner %0d", index);
    endcase
  endtask

  // --------------------------------------------------------------------------
  // Derived figures
  // --------------------------------------------------------------------------

  // The coarse ring's node 4 (count) rises 20 stage delays after run and
  // DFF1's clock (node 6) 22, then both every 30, one period apart
  // (doc/notes/handover.rst, section 1).
  localparam real COUNT_PHASE = 20.0 / 30.0;
  localparam real DFF1_PHASE  = 22.0 / 30.0;

  // stop within this of a DFF1 edge: taken at that edge
  localparam real EDGE_TOLERANCE = 0.0005;

  // nearest code, also for a residue a little below zero
  function automatic int fine_of(real residue);
    fine_of = zero + $rtoi(residue / lsb + 1000.5) - 1000;
  endfunction

  // fine codes of calibration conversions B (short) and A
  function automatic int cal_fine(bit short);
    cal_fine = fine_of(short ? guard : guard + period);
  endfunction

  function automatic real dff1_edge(real ring_start, int index);
    dff1_edge = ring_start + (DFF1_PHASE + index) * period;
  endfunction

  // first DFF1 edge at or after t
  function automatic int edge_after(real ring_start, real t);
    real position;
    position   = (t - EDGE_TOLERANCE - ring_start) / period - DFF1_PHASE;
    edge_after = (position <= 0.0) ? 0 : $rtoi(position) + ((position > $rtoi(position)) ? 1 : 0);
  endfunction

  // mode F input that gives a fine code, and its start-to-done time
  function automatic real f_input(int fine);
    f_input = (fine - zero) * lsb - (trail_f - lead_f);
  endfunction

  function automatic real f_done_after(real t_in);
    f_done_after = t_in + trail_f + offset + fine_of(t_in + trail_f - lead_f) * stage + to_done;
  endfunction

  // sample of a detection at stage first: sixteen bits set from there
  function automatic logic [31:0] detected(int first);
    logic [63:0] ones;
    ones     = 64'h0000_ffff_0000_ffff << first;
    detected = ones[63:32];
  endfunction

  // --------------------------------------------------------------------------
  // Conversion records
  // --------------------------------------------------------------------------

  bit  conv_user    [SLOTS];
  bit  conv_wide    [SLOTS];
  real conv_start   [SLOTS];
  real conv_ring    [SLOTS];
  real conv_handed  [SLOTS];
  real conv_end     [SLOTS];
  int  conv_count   [SLOTS];
  int  conv_fine    [SLOTS];
  int  conv_outcome [SLOTS];
  bit  conv_bad     [SLOTS];
  bit  conv_hold    [SLOTS];
  int  conversions  = 0;

  // stimulus taken by each conversion at its start
  bit  conv_short   [SLOTS];
  bit  conv_no_done [SLOTS];
  real conv_delay   [SLOTS];
  bit  conv_skewed  [SLOTS];
  real conv_skew    [SLOTS];
  int  conv_fast    [SLOTS];
  bit  conv_full    [SLOTS];
  bit  conv_drop_a  [SLOTS];

  // running conversion
  bit  active     = 1'b0;
  bit  finished   = 1'b0;
  int  current    = 0;
  int  generation = 0;
  bit  stop_seen  = 1'b0;
  real stop_time  = 0.0;
  bit  early      = 1'b0;
  bit  disturbed  = 1'b0;
  bit  done_clear = 1'b0;
  int  abort_clears = 0;

  // stimulus of the next user conversion
  real ring_shift  = 0.0;
  bit  hold_done   = 1'b0;
  real done_delay  = 0.0;
  bit  lap_skewed  = 1'b0;
  real lap_skew    = 0.0;
  int  fast_count  = 0;
  bit  full_sample = 1'b0;
  bit  no_lap_a    = 1'b0;

  // fine code added to the next conversion A
  int  cal_shift   = 0;

  // tallies
  int  taken           = 0;
  int  cal_a           = 0;
  int  cal_b           = 0;
  int  cal_aborts      = 0;
  int  watch_aborts    = 0;
  int  stray_aborts    = 0;
  int  protocol_errors = 0;

  initial begin
    done       = 1'b0;
    busy       = 1'b0;
    start_flag = 1'b0;
    handed     = 1'b0;
    lap_a      = 1'b0;
    lap_b      = 1'b0;
    cnt0       = 1'b0;
    cnt1       = 1'b0;
    sample     = '0;
    set_corner(0);
  end

  assign clear = done_clear || (abort_clears > 0);

  task automatic wait_to(real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic clear_stimulus();
    ring_shift  = 0.0;
    hold_done   = 1'b0;
    done_delay  = 0.0;
    lap_skewed  = 1'b0;
    lap_skew    = 0.0;
    fast_count  = 0;
    full_sample = 1'b0;
    no_lap_a    = 1'b0;
  endtask

  task automatic protocol(string message);
    protocol_errors++;
    $display("core %s at %0.3f ns: %s", corner, $realtime, message);
  endtask

  // --------------------------------------------------------------------------
  // Starts and stops
  // --------------------------------------------------------------------------

  // The core takes a user start only while arm is high and cal_hold low,
  // and only once the last conversion's clear has ended.
  task automatic user_start(output bit accepted);
    accepted = !active && arm === 1'b1 && cal_hold === 1'b0;
    if (accepted) begin
      taken++;
      launch(1'b1, mode === 1'b1, 1'b0);
    end
  endtask

  // A stop is taken only by a user conversion that has started. One let
  // through to a calibration conversion (cal_hold low) spoils its fine
  // code, which the model marks by adding 20.
  task automatic user_stop();
    if (active && !finished && conv_user[current] && !stop_seen) begin
      stop_seen = 1'b1;
      stop_time = $realtime;
    end else if (active && !finished && !conv_user[current] && cal_hold !== 1'b1) begin
      disturbed = 1'b1;
    end
  endtask

  always @(posedge arm) early = cal_set;

  always @(posedge cal_zero) begin
    if (arm !== 1'b1)       protocol("cal_zero rose while arm was low");
    if (cal_set !== 1'b1)   protocol("cal_zero rose without cal_set");
    if (cal_hold !== 1'b1)  protocol("cal_zero rose while cal_hold was low");
    if (active) begin
      protocol("cal_zero rose while the core was busy");
    end else begin
      if (early) cal_b++;
      else       cal_a++;
      launch(1'b0, 1'b1, early);
    end
  end

  task automatic launch(bit user, bit wide, bit short);
    int id;
    if (conversions >= SLOTS) $fatal(1, "more than %0d conversions", SLOTS);
    id = conversions++;
    conv_user[id]    = user;
    conv_wide[id]    = wide;
    conv_start[id]   = $realtime;
    conv_ring[id]    = $realtime + to_run + (user ? ring_shift : 0.0);
    conv_handed[id]  = -1.0;
    conv_end[id]     = -1.0;
    conv_count[id]   = 0;
    conv_fine[id]    = 0;
    conv_outcome[id] = RUNNING;
    conv_bad[id]     = 1'b0;
    conv_hold[id]    = 1'b0;
    conv_short[id]   = short;
    conv_no_done[id] = user && hold_done;
    conv_delay[id]   = user ? done_delay : 0.0;
    conv_skewed[id]  = user && lap_skewed;
    conv_skew[id]    = lap_skew;
    conv_fast[id]    = user ? fast_count : 0;
    conv_full[id]    = user && full_sample;
    conv_drop_a[id]  = user && no_lap_a;
    if (user) clear_stimulus();
    active    = 1'b1;
    finished  = 1'b0;
    current   = id;
    stop_seen = 1'b0;
    disturbed = 1'b0;
    generation++;
    fork
      convert(id, generation);
    join_none
  endtask

  // --------------------------------------------------------------------------
  // Conversion
  // --------------------------------------------------------------------------

  task automatic convert(int id, int run_id);
    bit  user;
    bit  short;
    bit  hold;
    real delay;
    bit  skewed;
    real skew;
    int  fast;
    bit  full;
    bit  drop_a;
    bit  wide;
    real start;
    real ring_start;
    real stop;
    real residue;
    real lead;
    real trail;
    real entry;
    real detect;
    real done_at;
    int  count;
    int  fine;
    int  first;

    user       = conv_user[id];
    wide       = conv_wide[id];
    start      = conv_start[id];
    ring_start = conv_ring[id];
    short      = conv_short[id];
    hold       = conv_no_done[id];
    delay      = conv_delay[id];
    skewed     = conv_skewed[id];
    skew       = conv_skew[id];
    fast       = conv_fast[id];
    full       = conv_full[id];
    drop_a     = conv_drop_a[id];

    fork
      raise_busy(run_id, start + to_busy);
    join_none

    if (!user) begin
      count = short ? 2 : 3;
      conv_count[id] = count;
    end else if (wide && fast > 0) begin
      count = fast;
      conv_count[id] = count;
    end
    if (wide) begin
      fork
        count_edges(id, run_id, ring_start, fast > 0);
      join_none
    end

    // stop and residue
    if (!user) begin
      stop    = dff1_edge(ring_start, 0);
      residue = short ? guard : guard + period;
      wait_to(stop + lead_w);
      if (run_id != generation) return;
    end else begin
      wait (stop_seen || run_id != generation);
      if (run_id != generation) return;
      stop = stop_time;
      if (!wide) begin
        residue = stop + trail_f - (start + lead_f);
      end else if (fast > 0) begin
        residue = guard + 0.5 * period;
      end else begin
        first   = edge_after(ring_start, stop);
        residue = guard + dff1_edge(ring_start, first) - stop;
        count   = first + 2;
        conv_count[id] = count;
      end
    end

    fine = fine_of(residue);
    if (!user && !short) begin
      fine      = fine + cal_shift;
      cal_shift = 0;
    end
    if (!user && disturbed) fine = fine + 20;
    conv_fine[id] = fine;
    conv_bad[id]  = full || (drop_a && fine % 32 >= 16) || fine >= 512;

    lead    = wide ? stop + lead_w : start + lead_f;
    trail   = wide ? lead + residue : stop + trail_f;
    entry   = trail + offset;
    detect  = entry + fine * stage;
    done_at = detect + to_done + delay;

    // handed at the stop plus its residue, the time the watchdog is held to
    if (wide) begin
      conv_handed[id] = stop + residue - start;
      fork
        raise_handed(run_id, stop + residue);
      join_none
    end
    fork
      lap_edges(run_id, entry, fine, done_at, skewed, skew, drop_a);
    join_none

    // capture
    wait_to(detect + to_q);
    if (run_id != generation) return;
    sample = full ? '1 : detected(fine % 32);
    if (hold) return;

    wait_to(done_at);
    if (run_id != generation) return;
    done             = 1'b1;
    finished         = 1'b1;
    conv_end[id]     = $realtime - start;
    conv_outcome[id] = FINISHED;
    conv_hold[id]    = cal_hold === 1'b1;

    wait_to(done_at + to_clear);
    if (run_id != generation) return;
    generation++;
    done_clear = 1'b1;
    #0;
    drop_outputs();
    wait_to(done_at + rearm);
    done_clear = 1'b0;
    if (abort_clears == 0) active = 1'b0;
  endtask

  task automatic raise_busy(int run_id, real t);
    wait_to(t);
    if (run_id != generation) return;
    busy       = 1'b1;
    start_flag = ~start_flag;
  endtask

  task automatic raise_handed(int run_id, real t);
    wait_to(t);
    if (run_id == generation) handed = 1'b1;
  endtask

  // Count edges run on a fixed lattice until the count is known and
  // reached. A fast count is a stress stimulus at 0.1 ns an edge, far
  // beyond any corner's ring, to reach the counter's overflow.
  task automatic count_edges(int id, int run_id, real ring_start, bit fast);
    int  edges;
    real t;
    edges = 0;
    forever begin
      if (conv_count[id] > 0 && edges >= conv_count[id]) return;
      t = fast ? ring_start + COUNT_PHASE * period + 0.1 * edges
               : ring_start + (COUNT_PHASE + edges) * period;
      wait_to(t);
      if (run_id != generation) return;
      if (conv_count[id] > 0 && edges >= conv_count[id]) return;
      edges++;
      cnt0 = edges[0];
      cnt1 = edges[1];
    end
  endtask

  // lap_a and lap_b fall with the trailing edge at taps 15 and 31. A pass
  // at the detecting tap itself is moved to done plus the skew on request.
  task automatic lap_edges(int run_id, real entry, int fine, real done_at, bit skewed,
                           real skew, bit drop_a);
    real t;
    for (int tap = 15; tap <= fine; tap += 16) begin
      t = entry + tap * stage;
      if (skewed && tap == fine) t = done_at + skew;
      wait_to(t - 0.5 * stage);
      if (run_id != generation) return;
      if (tap % 32 == 15) begin
        if (!drop_a) lap_a = 1'b1;
      end else begin
        lap_b = 1'b1;
      end
      wait_to(t);
      if (run_id != generation) return;
      lap_a = 1'b0;
      lap_b = 1'b0;
    end
  endtask

  // --------------------------------------------------------------------------
  // Clear
  // --------------------------------------------------------------------------

  // Called one delta after clear rises, so that the counters are already
  // held when cnt1 and the lap outputs fall.
  task automatic drop_outputs();
    done   = 1'b0;
    busy   = 1'b0;
    handed = 1'b0;
    sample = '0;
    lap_a  = 1'b0;
    lap_b  = 1'b0;
    cnt0   = 1'b0;
    cnt1   = 1'b0;
  endtask

  always @(posedge abort) begin
    if (rst_n === 1'b1) watch_aborts++;
    if (active && !finished) begin
      conv_outcome[current] = (rst_n !== 1'b1) ? RESET : ABORTED;
      conv_end[current]     = $realtime - conv_start[current];
      finished              = 1'b1;
      if (!conv_user[current] && rst_n === 1'b1) cal_aborts++;
    end else if (rst_n === 1'b1) begin
      stray_aborts++;
      $display("core %s at %0.3f ns: abort with no conversion running", corner, $realtime);
    end
    fork
      abort_clear_pulse();
    join_none
  end

  task automatic abort_clear_pulse();
    #(abort_clear);
    generation++;
    abort_clears++;
    #0;
    drop_outputs();
    wait (abort === 1'b0);
    #(release_time);
    abort_clears--;
    if (abort_clears == 0 && !done_clear) active = 1'b0;
  endtask

endmodule
