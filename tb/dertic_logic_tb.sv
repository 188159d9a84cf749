// Self-checking testbench of dertic_logic, with the macro as a width table
`timescale 1ps / 1ps

module dertic_logic_tb;

  localparam longint PERIOD = 5000;
  localparam longint PHASE = 1300;
  localparam longint TARGET = 500000;
  localparam int COUNT_TARGET = 199;
  localparam longint SET_MAX = 150 * PERIOD;
  localparam int TYPICAL = 0, LONG600 = 1, LONG640 = 2, SLOW = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0, keep_trim = 1'b0, retrim = 1'b0;
  logic set_in = 1'b0, trim_load = 1'b0;
  logic [9:0] code_in = 10'd1;
  logic [5:0] trim_in = '0;
  logic pulse = 1'b0;
  logic pd, boost, set, ready, cal_error, set_short;
  logic [9:0] code;
  logic [5:0] trim;

  dertic_logic dut (
    .clk, .rst_n, .enable, .keep_trim, .retrim, .set_in, .code_in, .trim_in,
    .trim_load, .pulse_in(pulse), .pd, .boost, .set, .code, .trim, .ready,
    .cal_error, .set_short
  );

  initial begin
    #(PHASE);
    clk = 1'b1;
    forever #(PERIOD / 2) clk = !clk;
  end

  `include "dertic_macro_stand_in.svh"

  // Failures
  int failures = 0;
  int case_failures = 0;
  string case_name = "reset";

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %0t ps [%s] %s", $time, case_name, message);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic end_case;
    if (case_failures == 0)
      $display("case %s: pass", case_name);
    else
      $display("case %s: MISS (%0d failures)", case_name, case_failures);
  endtask

  // Change times
  longint trim_change_t = -1000000, high_change_t = -1000000;
  longint set_in_rise_t = 0, set_in_fall_t = 0, set_rise_t = 0;
  longint boost_rise_t = 0, pd_fall_t = 0, ready_rise_t = 0;
  int search_pulses = 0;

  always @(trim) if (!pd) trim_change_t = $time;
  always @(code[9:6]) if (!pd) high_change_t = $time;
  always @(posedge set_in) set_in_rise_t = $time;
  always @(negedge set_in) set_in_fall_t = $time;
  always @(negedge pd) pd_fall_t = $time;
  always @(posedge ready) ready_rise_t = $time;
  always @(posedge boost) boost_rise_t = $time;

  // Code and trim hold still while Set is high
  always @(code) if (set) check(1'b0, $sformatf("code moved to %0d during Set", code));
  always @(trim) if (set) check(1'b0, $sformatf("trim moved to %0d during Set", trim));

  // Boost lasts 250 ns at a wake and 150 ns after a trim change
  always @(negedge boost)
    if (!pd) check($time - boost_rise_t == 250000 || $time - boost_rise_t == 150000,
          $sformatf("boost lasted %0d ps", $time - boost_rise_t));

  always @(trim)
    if (!pd) begin
      #1;
      check(boost, "no boost after a trim change");
    end

  // Search emulation, the same arithmetic as the analog benches' search
  logic searching = 1'b0;
  int trial = 0;
  int expected_trial = -1;
  int emulated_trim = -1;
  logic emulated_timeout = 1'b0;

  function automatic longint floor_div(input longint a, input longint b);
    return a >= 0 ? a / b : -((-a + b - 1) / b);
  endfunction

  always @(posedge set) begin
    set_rise_t = $time;
    check(!pd, "Set rose in power-down");
    check($time - high_change_t >= 500000,
          $sformatf("Set rose %0d ps after a change of code bits 6 to 9", $time - high_change_t));
    if (!ready) begin
      searching = 1'b1;
      search_pulses++;
      trial = trim;
      check(code == 1, $sformatf("search pulse at code %0d", code));
      check($time - trim_change_t >= 500000,
            $sformatf("search Set rose %0d ps after the trim changed", $time - trim_change_t));
      if (expected_trial >= 0)
        check(trim == expected_trial, $sformatf("trial %0d, expected %0d", trim, expected_trial));
    end else begin
      searching = 1'b0;
      check(set_in && $time == set_in_rise_t, "run Set rose away from set_in");
    end
  end

  always @(negedge set) begin
    if (searching && !enable) begin
      searching = 1'b0;
      expected_trial = -1;
    end else if (searching) begin
      longint count, release_t;
      int step_bit, kept;
      logic timed_out;
      step_bit = 0;
      while (((trial >> step_bit) & 1) == 0) step_bit++;
      timed_out = !(pulse_fall_t > set_rise_t && pulse_fall_t < $time);
      if (timed_out) begin
        count = 300;
        release_t = set_rise_t + SET_MAX;
      end else begin
        count = floor_div(pulse_fall_t - PHASE, PERIOD / 2) - floor_div(pulse_rise_t - PHASE, PERIOD / 2);
        release_t = PHASE + PERIOD * (floor_div(pulse_fall_t - PHASE + PERIOD - 1, PERIOD) + 2 + 4);
      end
      check($time == release_t, $sformatf("Set fell at %0d ps, expected %0d", $time, release_t));
      kept = count >= COUNT_TARGET ? trial : trial & ~(1 << step_bit);
      emulated_timeout = timed_out;
      if (step_bit == 0 || timed_out) begin
        emulated_trim = kept;
        expected_trial = -1;
      end else begin
        expected_trial = kept | (1 << (step_bit - 1));
      end
      searching = 1'b0;
    end else if (enable) begin
      check(!set_in && $time == set_in_fall_t, "run Set fell away from set_in");
    end
  end

  // Waits
  // A wait that runs out counts as a failure, and the case goes on.
  task automatic wait_set(input logic level, input longint limit_ps, input string message);
    longint start;
    start = $time;
    while (set !== level && $time - start < limit_ps) #100;
    check(set === level, message);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_ready(input longint limit_ps, output logic arrived);
    longint start;
    start = $time;
    arrived = 1'b0;
    while (!arrived && $time - start < limit_ps) begin
      @(posedge clk);
      arrived = ready;
    end
  endtask

  task automatic power_down;
    enable = 1'b0;
    cycles(10);
    check(pd && !ready && !set, "not in power-down after enable fell");
  endtask

  // A search from enable to ready, against the emulation and the table
  task automatic calibrate(input int index, output int landed, output logic arrived);
    longint start;
    table_index = index;
    expected_trial = 32;
    emulated_trim = -1;
    search_pulses = 0;
    keep_trim = 1'b0;
    start = $time;
    enable = 1'b1;
    wait_ready(12000000, arrived);
    landed = trim;
    check(arrived, "ready never rose after enable");
    if (arrived) begin
      check($time - start <= 8000000, $sformatf("calibration took %0d ns", ($time - start) / 1000));
      check(search_pulses == 6, $sformatf("%0d search pulses", search_pulses));
      check(trim == emulated_trim, $sformatf("landed at %0d, emulation %0d", trim, emulated_trim));
      $display("note [%s] enable to ready %0d ns, landed trim %0d", case_name, ($time - start) / 1000, trim);
    end
  endtask

  task automatic check_landing(input int index, input int landed);
    int best;
    longint error, best_error, step;
    best = 0;
    for (int t = 1; t < 64; t++)
      if (abs_ps(width(index, t, 1) - TARGET) < abs_ps(width(index, best, 1) - TARGET))
        best = t;
    error = abs_ps(width(index, landed, 1) - TARGET);
    best_error = abs_ps(width(index, best, 1) - TARGET);
    step = landed < 63 ? width(index, landed, 1) - width(index, landed + 1, 1)
                       : width(index, landed - 1, 1) - width(index, landed, 1);
    $display("note [%s] landed %0d at %0d ps, nearest %0d at %0d ps, step %0d ps",
             case_name, landed, width(index, landed, 1), best, width(index, best, 1), step);
    $display("note [%s] within half a step and one count (2.5 ns): %s", case_name,
             2 * error <= step + 5000 ? "yes" : "no");
    check(landed == best || 2 * error <= step,
          $sformatf("landed %0d ps from 500 ns, more than half of a %0d ps step", error, step));
  endtask

  function automatic longint abs_ps(input longint value);
    return value < 0 ? -value : value;
  endfunction

  // One run-mode Set pulse of high_ps, after low_ps
  task automatic fire_set(input longint low_ps, input longint high_ps);
    #(low_ps);
    set_in = 1'b1;
    #(high_ps);
    set_in = 1'b0;
  endtask

  task automatic check_run_pulse(input int code_value, input longint high_ps);
    longint expected;
    code_in = code_value;
    #600000;
    expected = width(table_index, trim, code_value);
    set_in = 1'b1;
    #(high_ps);
    check(pulse_rise_t > set_in_rise_t && pulse_fall_t - pulse_rise_t == expected,
          $sformatf("code %0d pulse %0d ps, expected %0d", code_value, pulse_fall_t - pulse_rise_t, expected));
    set_in = 1'b0;
  endtask

  initial begin
    int landed, kept_trim, first_trim;
    logic arrived;
    longint start, t0;

    read_table(TYPICAL, "w1_typical");
    read_table(LONG600, "w1_long600");
    read_table(LONG640, "w1_long640");
    read_table(SLOW, "w1_slow");
    void'($value$plusargs("delay_ps=%d", delay_ps));

    // reset
    begin_case("reset");
    cycles(3);
    rst_n = 1'b1;
    cycles(40);
    check(pd === 1'b1 && boost === 1'b0 && set === 1'b0 && ready === 1'b0 && cal_error === 1'b0
          && set_short === 1'b0, "outputs after reset");
    end_case();

    // enable dropped in step 1 with no valid trim
    begin_case("drop_step1_no_trim");
    table_index = TYPICAL;
    enable = 1'b1;
    wait_set(1'b1, 10000000, "Set never rose");
    #200000;
    power_down();
    check(trim == 0, $sformatf("trim %0d after the drop, none held", trim));
    keep_trim = 1'b1;
    search_pulses = 0;
    expected_trial = -1;
    enable = 1'b1;
    wait_ready(12000000, arrived);
    check(arrived && search_pulses == 6, "no calibration after a drop with no trim held");
    power_down();
    end_case();

    // typical part
    begin_case("calibrate_typical");
    calibrate(TYPICAL, landed, arrived);
    check(!cal_error, "cal_error");
    check_landing(TYPICAL, landed);
    kept_trim = landed;
    end_case();

    begin_case("run_widths");
    check_run_pulse(1, 600000);
    check_run_pulse(8, 200000);
    check_run_pulse(32, 100000);
    check_run_pulse(1023, 50000);
    end_case();

    begin_case("code_zero");
    code_in = 0;
    #100000;
    set_in = 1'b1;
    #1;
    check(!set, "Set rose at code 0");
    #200000;
    check(!set, "Set high at code 0");
    set_in = 1'b0;
    end_case();

    // code_in changed 20 ns after set_in rises, over ten clock phases
    begin_case("code_hold");
    for (int phase = 0; phase < 10; phase++) begin
      int first, second;
      longint expected;
      first = phase % 2 ? 4 : 2;
      second = phase % 2 ? 2 : 4;
      code_in = first;
      #600000;
      @(posedge clk);
      #(phase * 500 + 1);
      expected = width(table_index, trim, first);
      set_in = 1'b1;
      #20000;
      code_in = second;
      #300000;
      check(pulse_fall_t - pulse_rise_t == expected,
            $sformatf("phase %0d: pulse %0d ps, code %0d due %0d ps", phase, pulse_fall_t - pulse_rise_t, first, expected));
      check(code == first, $sformatf("phase %0d: code %0d at the end of Set", phase, code));
      set_in = 1'b0;
      #40000;
      check(code == second, $sformatf("phase %0d: code %0d after Set fell", phase, code));
    end
    end_case();

    // rule on bits 6 to 9
    begin_case("code_change_rule");
    code_in = 1;
    #600000;
    check(ready, "not ready before the rule case");
    t0 = $time;
    code_in = 65;
    cycles(2);
    check(!ready, "ready stayed high after a change of bit 6");
    #200000;
    set_in = 1'b1;
    #1;
    check(!set, "Set rose 200 ns after a change of bit 6");
    #100000;
    set_in = 1'b0;
    wait_ready(1000000, arrived);
    check(arrived, "ready never returned");
    check(ready_rise_t - t0 >= 500000 && ready_rise_t - t0 <= 515000,
          $sformatf("ready returned %0d ns after the change", (ready_rise_t - t0) / 1000));
    #20000;
    set_in = 1'b1;
    #1;
    check(set, "no Set after ready returned");
    #100000;
    set_in = 1'b0;
    #100000;
    code_in = 67;
    cycles(3);
    check(ready, "ready fell after a change of bits 0 to 5");
    #30000;
    set_in = 1'b1;
    #1;
    check(set, "no Set 30 ns after a change of bits 0 to 5");
    #100000;
    set_in = 1'b0;
    code_in = 8;
    #600000;
    end_case();

    // Set low times: 35 ns at 10 MHz is legal, 30 ns is not
    begin_case("set_short");
    code_in = 8;
    #100000;
    for (int n = 0; n < 12; n++) fire_set(35000 + n * 37, 65000);
    #100000;
    check(!set_short, "set_short after 35 ns low times");
    set_in = 1'b1;
    #65000;
    set_in = 1'b0;
    fire_set(30000, 65000);
    #100000;
    check(set_short, "no set_short after a 30 ns low time");
    power_down();
    check(set_short, "set_short cleared by power-down");
    keep_trim = 1'b1;
    enable = 1'b1;
    wait_ready(1000000, arrived);
    check(!set_short, "set_short still set after a wake");
    power_down();
    end_case();

    // enable dropped in search steps 1 and 2, then a wake with the trim kept
    for (int step = 1; step <= 2; step++) begin
      begin_case(step == 1 ? "drop_step1_kept_wake" : "drop_step2_kept_wake");
      keep_trim = 1'b0;
      expected_trial = -1;
      enable = 1'b1;
      wait_set(1'b1, 10000000, "Set never rose");
      if (step == 2) begin
        wait_set(1'b0, 10000000, "Set never fell");
        #100000;
      end else begin
        #200000;
      end
      check(step == 2 || trim == 32, $sformatf("trim %0d in step 1", trim));
      power_down();
      check(trim == kept_trim, $sformatf("trim %0d after the drop, %0d held", trim, kept_trim));
      keep_trim = 1'b1;
      search_pulses = 0;
      start = $time;
      enable = 1'b1;
      wait_ready(1000000, arrived);
      check(arrived && search_pulses == 0, "the kept-trim wake searched");
      check(trim == kept_trim, $sformatf("trim %0d after the wake, %0d held", trim, kept_trim));
      check(ready_rise_t - pd_fall_t == 300000,
            $sformatf("ready %0d ns after pd fell", (ready_rise_t - pd_fall_t) / 1000));
      check_run_pulse(1, 600000);
      power_down();
      end_case();
    end

    // trim_load in power-down
    begin_case("trim_load_powerdown");
    trim_in = 45;
    trim_load = 1'b1;
    cycles(4);
    trim_load = 1'b0;
    cycles(4);
    check(pd && trim == 45, $sformatf("trim %0d after trim_load in power-down", trim));
    keep_trim = 1'b1;
    search_pulses = 0;
    enable = 1'b1;
    wait_ready(1000000, arrived);
    check(arrived && search_pulses == 0 && trim == 45, "the loaded trim was not kept");
    check_run_pulse(1, 600000);
    power_down();
    trim_in = kept_trim;
    trim_load = 1'b1;
    cycles(4);
    trim_load = 1'b0;
    cycles(4);
    end_case();

    // retrim, last two steps from the held trim
    begin_case("retrim");
    keep_trim = 1'b1;
    enable = 1'b1;
    wait_ready(1000000, arrived);
    search_pulses = 0;
    expected_trial = (kept_trim & 6'b111100) | 2;
    emulated_trim = -1;
    retrim = 1'b1;
    cycles(4);
    retrim = 1'b0;
    cycles(4);
    check(!ready, "ready high during the retrim");
    wait_ready(4000000, arrived);
    check(arrived && search_pulses == 2, $sformatf("retrim gave %0d search pulses", search_pulses));
    check(trim == emulated_trim, $sformatf("retrim landed at %0d, emulation %0d", trim, emulated_trim));
    check(!cal_error, "cal_error after retrim");
    check_landing(TYPICAL, trim);
    power_down();
    end_case();

    // first trial pulses of 600 and 640 ns
    begin_case("first_trial_600ns");
    calibrate(LONG600, landed, arrived);
    check(!cal_error, "cal_error");
    check_landing(LONG600, landed);
    power_down();
    end_case();

    begin_case("first_trial_640ns");
    calibrate(LONG640, landed, arrived);
    check(!cal_error, "cal_error");
    check_landing(LONG640, landed);
    first_trim = landed;
    power_down();
    end_case();

    // timeout with a trim held
    begin_case("timeout_keeps_trim");
    table_index = SLOW;
    keep_trim = 1'b0;
    expected_trial = -1;
    enable = 1'b1;
    wait_set(1'b1, 10000000, "Set never rose");
    start = $time;
    wait_set(1'b0, 10000000, "Set never fell");
    check($time - start == SET_MAX, $sformatf("Set high %0d ps at a timeout", $time - start));
    cycles(2);
    check(cal_error, "no cal_error after a timeout");
    wait_ready(2000000, arrived);
    check(arrived && trim == first_trim, $sformatf("trim %0d after the timeout, %0d held", trim, first_trim));
    check(cal_error, "cal_error cleared at ready");
    power_down();
    end_case();

    // timeout with no trim held
    begin_case("timeout_no_trim");
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    keep_trim = 1'b1;
    expected_trial = -1;
    enable = 1'b1;
    wait_ready(3000000, arrived);
    check(!arrived && cal_error && !pd, "a failed search with no trim held");
    power_down();
    end_case();

    // set_in held high through enable and calibration
    begin_case("ready_latch");
    table_index = TYPICAL;
    set_in = 1'b1;
    calibrate(TYPICAL, landed, arrived);
    #1000000;
    check(!set && pulse_rise_t < ready_rise_t, "a pulse from a set_in held high while ready rose");
    set_in = 1'b0;
    #50000;
    set_in = 1'b1;
    #1;
    check(set, "no Set at the next rise of set_in");
    #600000;
    set_in = 1'b0;
    power_down();
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #5ms;
    check(1'b0, "watchdog");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
