#!/bin/bash
# Compile and run the logic testbench and the reset test in Icarus
set -e
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
cases=${LOGIC_CASES:-tests/cases}
mkdir -p "$out"

iverilog -g2012 -Wall -I tb -o "$out/bench.vvp" rtl/dertic_logic.sv tb/dertic_logic_tb.sv
iverilog -g2012 -Wall -o "$out/reset.vvp" rtl/dertic_logic.sv tb/dertic_logic_reset_tb.sv

vvp -n "$out/bench.vvp" \
  +w1_typical="$cases/logic_w1_typical.txt" \
  +w1_long600="$cases/logic_w1_long600.txt" \
  +w1_long640="$cases/logic_w1_long640.txt" \
  +w1_slow="$cases/logic_w1_slow.txt" > "$out/bench.log"
vvp -n "$out/reset.vvp" > "$out/reset.log"
cat "$out/bench.log" "$out/reset.log"

# A run that ends without its figure has failed.
grep -q '^failures = [0-9]*$' "$out/bench.log"
grep -q '^unknowns = [0-9]*$' "$out/reset.log"
