`timescale 1ns / 1ps

// Trim search and run-mode gating of the Dertic pulse generator.
// At enable the logic wakes the analog macro with a boost and then either runs
// on a kept trim or finds one by a six-step successive-approximation search on
// code-1 pulses, counting both clock edges across each pulse. In run mode
// set_in reaches set through a gate and a latch, never through a flop, and the
// code register follows code_in only while set_in is low.
module dertic_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       keep_trim,
  input  logic       retrim,
  input  logic       set_in,
  input  logic [9:0] code_in,
  input  logic [5:0] trim_in,
  input  logic       trim_load,
  input  logic       pulse_in,
  output logic       pd,
  output logic       boost,
  output logic       set,
  output logic [9:0] code,
  output logic [5:0] trim,
  output logic       ready,
  output logic       cal_error,
  output logic       set_short
);

  // Cycles of the 200 MHz clock
  localparam logic [5:0] WAKE_BOOST = 6'd50;
  localparam logic [5:0] WAKE_TIME = 6'd60;
  localparam logic [5:0] TRIM_BOOST = 6'd30;
  localparam logic [6:0] SETTLE = 7'd100;
  localparam logic [7:0] SET_MAX = 8'd150;
  localparam logic [2:0] RELEASE = 3'd4;

  // Counts of clock edges, 2.5 ns each. A target of 199 rather than 200
  // puts the keep threshold half a trim step below 500 ns.
  localparam logic [8:0] TARGET = 9'd199;
  localparam logic [3:0] SET_LOW_MIN = 4'd14;

  typedef enum logic [3:0] {
    OFF, WAKE, LOAD, MEASURE, HOLD, DECIDE, FINISH, RUN, HALT
  } mode_t;

  // Synchronisers
  logic [1:0] enable_sync, keep_sync, retrim_sync, load_sync, set_sync;
  logic [1:0] pulse_rise_sync, pulse_fall_sync, set_fall_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable_sync <= '0;
      keep_sync <= '0;
      retrim_sync <= '0;
      load_sync <= '0;
      set_sync <= '0;
      pulse_rise_sync <= '0;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      keep_sync <= {keep_sync[0], keep_trim};
      retrim_sync <= {retrim_sync[0], retrim};
      load_sync <= {load_sync[0], trim_load};
      set_sync <= {set_sync[0], set_in};
      pulse_rise_sync <= {pulse_rise_sync[0], pulse_in};
    end

  // The falling-edge samples give the half-cycle resolution of the counts.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      pulse_fall_sync <= '0;
      set_fall_sync <= '0;
    end else begin
      pulse_fall_sync <= {pulse_fall_sync[0], pulse_in};
      set_fall_sync <= {set_fall_sync[0], set_in};
    end

  logic enable_s, keep_s, retrim_s, load_s, set_s, pulse_s, pulse_half_s, set_half_s;
  assign enable_s = enable_sync[1];
  assign keep_s = keep_sync[1];
  assign retrim_s = retrim_sync[1];
  assign load_s = load_sync[1];
  assign set_s = set_sync[1];
  assign pulse_s = pulse_rise_sync[1];
  assign pulse_half_s = pulse_fall_sync[1];
  assign set_half_s = set_fall_sync[1];

  // State
  mode_t mode_q, mode_d;
  logic [5:0] valid_trim_q, valid_trim_d;
  logic valid_q, valid_d;
  logic [5:0] kept_q, kept_d;
  logic [2:0] bit_q, bit_d;
  logic [5:0] trim_q, trim_d;
  logic [9:0] code_q, code_d;
  logic code_nonzero_q;
  logic [5:0] boost_count_q, boost_count_d;
  logic [6:0] quiet_q, quiet_d;
  logic [5:0] wake_count_q, wake_count_d;
  logic [7:0] step_count_q, step_count_d;
  logic [2:0] release_count_q, release_count_d;
  logic [8:0] count_q, count_d;
  logic seen_q, seen_d;
  logic search_set_q, search_set_d;
  logic error_q, error_d;
  logic timeout_q, timeout_d;
  logic retrim_q, retrim_pending_q, retrim_pending_d;
  logic pd_q, boost_q, ready_q, run_q;

  logic quiet_done, trim_change, high_change, awake, wake_start;
  logic [5:0] trial, landed;

  assign quiet_done = quiet_q == '0;
  assign trial = kept_q | (6'd1 << bit_q);

  // Mode and search
  always_comb begin
    mode_d = mode_q;
    valid_trim_d = valid_trim_q;
    valid_d = valid_q;
    kept_d = kept_q;
    bit_d = bit_q;
    wake_count_d = wake_count_q == '0 ? '0 : wake_count_q - 1'b1;
    step_count_d = step_count_q;
    release_count_d = release_count_q;
    count_d = count_q;
    seen_d = seen_q;
    search_set_d = search_set_q;
    error_d = error_q;
    timeout_d = timeout_q;
    retrim_pending_d = retrim_pending_q || (retrim_s && !retrim_q);
    landed = kept_q;

    case (mode_q)
      OFF: begin
        if (enable_s) begin
          mode_d = WAKE;
          wake_count_d = WAKE_TIME - 1'b1;
        end
      end

      WAKE: begin
        if (wake_count_q == '0) begin
          if (valid_q && keep_s) begin
            mode_d = RUN;
          end else begin
            mode_d = LOAD;
            kept_d = '0;
            bit_d = 3'd5;
            error_d = 1'b0;
          end
        end
      end

      LOAD: begin
        if (quiet_done) begin
          mode_d = MEASURE;
          search_set_d = 1'b1;
          step_count_d = '0;
          count_d = '0;
          seen_d = 1'b0;
          timeout_d = 1'b0;
        end
      end

      MEASURE: begin
        step_count_d = step_count_q + 1'b1;
        count_d = count_q + pulse_s + pulse_half_s;
        seen_d = seen_q || pulse_s;
        if (step_count_q == SET_MAX - 1'b1) begin
          mode_d = DECIDE;
          search_set_d = 1'b0;
          timeout_d = 1'b1;
        end else if (seen_q && !pulse_s) begin
          mode_d = HOLD;
          release_count_d = RELEASE - 1'b1;
        end
      end

      HOLD: begin
        if (release_count_q == '0) begin
          mode_d = DECIDE;
          search_set_d = 1'b0;
        end else begin
          release_count_d = release_count_q - 1'b1;
        end
      end

      // Set fell on the last edge, so the next trial loads one cycle after it.
      DECIDE: begin
        if (count_q >= TARGET)
          landed = trial;
        kept_d = landed;
        if (timeout_q) begin
          mode_d = FINISH;
          error_d = 1'b1;
        end else if (bit_q == '0) begin
          mode_d = FINISH;
          if (landed == '0 || landed == '1) begin
            error_d = 1'b1;
          end else begin
            valid_trim_d = landed;
            valid_d = 1'b1;
          end
        end else begin
          mode_d = LOAD;
          bit_d = bit_q - 1'b1;
        end
      end

      FINISH: begin
        if (quiet_done && valid_q)
          mode_d = RUN;
        else if (quiet_done)
          mode_d = HALT;
      end

      RUN: begin
        if (retrim_pending_q && !set_s) begin
          mode_d = LOAD;
          kept_d = valid_trim_q & 6'b111100;
          bit_d = 3'd1;
          error_d = 1'b0;
          retrim_pending_d = 1'b0;
        end
      end

      HALT: ;

      default: mode_d = OFF;
    endcase

    if (!enable_s) begin
      mode_d = OFF;
      search_set_d = 1'b0;
    end

    if (mode_d != RUN)
      retrim_pending_d = 1'b0;

    if (load_s) begin
      valid_trim_d = trim_in;
      valid_d = 1'b1;
    end
  end

  // Trim and code to the macro
  always_comb begin
    case (mode_d)
      LOAD, MEASURE, HOLD, DECIDE: trim_d = kept_d | (6'd1 << bit_d);
      default: trim_d = valid_trim_d;
    endcase

    // Enable falling during a search pulse ends Set, and the trim follows a
    // cycle later, so the trim never moves on an edge of Set.
    if (search_set_q && !search_set_d)
      trim_d = trim_q;

    case (mode_d)
      LOAD, MEASURE, HOLD, DECIDE, FINISH: code_d = 10'd1;
      RUN: code_d = set_s ? code_q : code_in;
      default: code_d = code_q;
    endcase
  end

  // Boost and settling after a trim change
  assign awake = mode_d != OFF;
  assign wake_start = mode_q == OFF && mode_d == WAKE;
  assign trim_change = awake && trim_d != trim_q;
  assign high_change = awake && code_d[9:6] != code_q[9:6];

  always_comb begin
    if (wake_start)
      boost_count_d = WAKE_BOOST;
    else if (trim_change)
      boost_count_d = TRIM_BOOST;
    else if (!awake || boost_count_q == '0)
      boost_count_d = '0;
    else
      boost_count_d = boost_count_q - 1'b1;

    if (trim_change || high_change)
      quiet_d = SETTLE - 1'b1;
    else if (!awake || quiet_done)
      quiet_d = '0;
    else
      quiet_d = quiet_q - 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_q <= OFF;
      valid_trim_q <= '0;
      valid_q <= 1'b0;
      kept_q <= '0;
      bit_q <= '0;
      trim_q <= '0;
      code_q <= '0;
      code_nonzero_q <= 1'b0;
      boost_count_q <= '0;
      quiet_q <= '0;
      wake_count_q <= '0;
      step_count_q <= '0;
      release_count_q <= '0;
      count_q <= '0;
      seen_q <= 1'b0;
      search_set_q <= 1'b0;
      error_q <= 1'b0;
      timeout_q <= 1'b0;
      retrim_q <= 1'b0;
      retrim_pending_q <= 1'b0;
      pd_q <= 1'b1;
      boost_q <= 1'b0;
      ready_q <= 1'b0;
      run_q <= 1'b0;
    end else begin
      mode_q <= mode_d;
      valid_trim_q <= valid_trim_d;
      valid_q <= valid_d;
      kept_q <= kept_d;
      bit_q <= bit_d;
      trim_q <= trim_d;
      code_q <= code_d;
      code_nonzero_q <= code_d != '0;
      boost_count_q <= boost_count_d;
      quiet_q <= quiet_d;
      wake_count_q <= wake_count_d;
      step_count_q <= step_count_d;
      release_count_q <= release_count_d;
      count_q <= count_d;
      seen_q <= seen_d;
      search_set_q <= search_set_d;
      error_q <= error_d;
      timeout_q <= timeout_d;
      retrim_q <= retrim_s;
      retrim_pending_q <= retrim_pending_d;
      pd_q <= !awake;
      boost_q <= boost_count_d != '0;
      ready_q <= mode_d == RUN && quiet_done && !trim_change && !high_change;
      run_q <= mode_d == RUN;
    end

  // Set low time
  logic [3:0] low_count_q;
  logic armed_q, short_q, set_s_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low_count_q <= '0;
      armed_q <= 1'b0;
      short_q <= 1'b0;
      set_s_q <= 1'b0;
    end else begin
      set_s_q <= set_s;
      if (wake_start)
        short_q <= 1'b0;
      if (set_s && !set_s_q) begin
        if (armed_q && low_count_q < SET_LOW_MIN)
          short_q <= 1'b1;
        low_count_q <= '0;
        armed_q <= 1'b0;
      end else begin
        if (low_count_q < SET_LOW_MIN)
          low_count_q <= low_count_q + !set_s + !set_half_s;
        if (!set_s && set_s_q)
          armed_q <= run_q;
      end
    end

  // Ready reaches the Set gate only while set_in is low, so a set_in held
  // high while ready rises gives no pulse until its next rising edge.
  logic ready_gate;

  always_latch
    if (!rst_n)
      ready_gate <= 1'b0;
    else if (!set_in)
      ready_gate <= ready_q;

  // Set gate, not retimed
  assign set = search_set_q | (set_in & ready_gate & run_q & code_nonzero_q);

  assign pd = pd_q;
  assign boost = boost_q;
  assign code = code_q;
  assign trim = trim_q;
  assign ready = ready_q;
  assign cal_error = error_q;
  assign set_short = short_q;

endmodule
