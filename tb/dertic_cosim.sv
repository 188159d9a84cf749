`timescale 1ns / 1ps

// Shell of the trim-search logic for ngspice's d_cosim, which reorders the
// ports of the module it runs, so the inputs come in as one vector and the
// outputs leave as one. Until handoff the bench's own trim, boost and set
// pass through to the macro, and after it the logic drives them. The clock
// comes from the deck, because a delay inside the module would run Icarus
// ahead of ngspice's own time.
module dertic_cosim (
  input  logic [14:0] bench,
  output logic [9:0]  macro
);

  logic clk, rst_n, handoff, enable, trim_load, retrim, pulse_in;
  logic bench_boost, bench_set;
  logic [5:0] bench_trim;

  assign {clk, rst_n, handoff, enable, trim_load, retrim, pulse_in,
          bench_boost, bench_set, bench_trim} = bench;

  // Logic
  logic pd, boost, set, ready, cal_error, set_short;
  logic [9:0] code;
  logic [5:0] trim;

  dertic_logic logic_top (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .keep_trim(1'b1),
    .retrim(retrim),
    .set_in(bench_set),
    .code_in(10'd1),
    .trim_in(bench_trim),
    .trim_load(trim_load),
    .pulse_in(pulse_in),
    .pd(pd),
    .boost(boost),
    .set(set),
    .code(code),
    .trim(trim),
    .ready(ready),
    .cal_error(cal_error),
    .set_short(set_short)
  );

  // Drive to the macro
  assign macro = handoff ? {trim, boost, set, ready, cal_error}
                         : {bench_trim, bench_boost, bench_set, ready, cal_error};

endmodule
