// Calibration from enable on a table of the model's code-1 widths
`timescale 1ps / 1ps

module dertic_calibration_tb;

  localparam longint PERIOD = 5000;
  localparam longint PHASE = 1300;
  localparam longint TARGET = 500000;
  localparam longint HALF_PERIOD = PERIOD / 2;
  localparam int COUNT_TARGET = 199;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic set_in = 1'b0;
  logic pulse = 1'b0;
  logic pd, boost, set, ready, cal_error, set_short;
  logic [9:0] code;
  logic [5:0] trim;

  dertic_logic dut (
    .clk, .rst_n, .enable, .keep_trim(1'b0), .retrim(1'b0), .set_in, .code_in(10'd1),
    .trim_in(6'd0), .trim_load(1'b0), .pulse_in(pulse), .pd, .boost, .set, .code, .trim,
    .ready, .cal_error, .set_short
  );

  initial begin
    #(PHASE);
    clk = 1'b1;
    forever #(PERIOD / 2) clk = !clk;
  end

  `include "dertic_macro_stand_in.svh"

  // Checks
  int failures = 0;

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %0t ps %s", $time, message);
    end
  endtask

  function automatic longint abs_ps(input longint value);
    return value < 0 ? -value : value;
  endfunction

  // Search pulses
  int search_pulses = 0;
  longint ready_rise_t = -1;

  always @(posedge set) begin
    if (!ready) begin
      search_pulses++;
      check(code == 1, $sformatf("search pulse at code %0d", code));
    end
  end

  always @(posedge ready) if (ready_rise_t < 0) ready_rise_t = $time;

  initial begin
    longint start, landed_width, done;
    int landed, nearest;

    // The table holds whole widths, so the stand-in adds no fixed delay.
    read_table(0, "w1_model");
    delay_ps = 0;

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    check(pd && !ready && !set, "outputs after reset");

    start = $time;
    enable = 1'b1;
    while (ready_rise_t < 0 && $time - start < 20000000) #100;
    check(ready_rise_t >= 0, "ready never rose after enable");
    if (ready_rise_t < 0) begin
      $display("failures = %0d", failures);
      $finish;
    end
    done = ready_rise_t - start;

    landed = trim;
    landed_width = width(0, landed, 1);
    nearest = 0;
    for (int t = 1; t < 64; t++)
      if (abs_ps(width(0, t, 1) - TARGET) < abs_ps(width(0, nearest, 1) - TARGET))
        nearest = t;

    // A kept trial counted 199 edges, so it was longer than 198 half periods, and a
    // dropped one counted 198 at most, so it was shorter than 199.
    check(!cal_error, "cal_error after the search");
    check(search_pulses == 6, $sformatf("%0d search pulses", search_pulses));
    check(landed == 0 || landed_width > (COUNT_TARGET - 1) * HALF_PERIOD,
          $sformatf("trim %0d kept at %0d ps", landed, landed_width));
    check(landed == 63 || width(0, landed + 1, 1) < COUNT_TARGET * HALF_PERIOD,
          $sformatf("trim %0d dropped at %0d ps", landed + 1, width(0, landed + 1, 1)));

    $display("done_us = %.4f", done / 1.0e6);
    $display("error_pct = %.4f", abs_ps(landed_width - TARGET) * 100.0 / TARGET);
    $display("landed_trim = %0d", landed);
    $display("width_ns = %.4f", landed_width / 1.0e3);
    $display("nearest_trim = %0d", nearest);
    $display("nearest_width_ns = %.4f", width(0, nearest, 1) / 1.0e3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
