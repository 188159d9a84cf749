// Reset test of dertic_logic: outputs known from reset on
`timescale 1ps / 1ps

module dertic_logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0, keep_trim = 1'b0, retrim = 1'b0;
  logic set_in = 1'b0, trim_load = 1'b0, pulse_in = 1'b0;
  logic [9:0] code_in = '0;
  logic [5:0] trim_in = '0;
  logic pd, boost, set, ready, cal_error, set_short;
  logic [9:0] code;
  logic [5:0] trim;

  dertic_logic dut (
    .clk, .rst_n, .enable, .keep_trim, .retrim, .set_in, .code_in, .trim_in,
    .trim_load, .pulse_in, .pd, .boost, .set, .code, .trim, .ready,
    .cal_error, .set_short
  );

  initial begin
    #1300;
    clk = 1'b1;
    forever #2500 clk = !clk;
  end

  logic [26:0] seen = '0;

  task automatic sample;
    logic [26:0] outputs;
    outputs = {pd, boost, set, code, trim, ready, cal_error, set_short};
    for (int i = 0; i < 27; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen[i] = 1'b1;
  endtask

  // Sampled through reset, idle, a wake and the start of a search, and a
  // set_in held high, each output bit counted once.
  initial begin
    int unknowns;
    #1;
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (40) begin
      @(negedge clk);
      sample();
    end
    set_in = 1'b1;
    enable = 1'b1;
    repeat (200) begin
      @(negedge clk);
      sample();
    end
    unknowns = 0;
    for (int i = 0; i < 27; i++) unknowns += seen[i];
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
