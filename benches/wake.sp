* Dertic wake-up: first pulses at codes 1, 64 and 1023 after power-downs with the trim kept
* Each power-down starts a fresh transient from the DC state with pd high and
* the kept trim. Every line is pulled to a rail in power-down, so this is the
* state that any quiet power-down longer than a few microseconds ends in. A
* literal 1 ms at the 1 ns step that the stop latch needs would take about
* 70 CPU-minutes. The code of the first pulse is loaded in power-down and
* held through the wake, and Set rises 300 ns after the wake.
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 12u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

let code_setup = 20n
let low_time = 40n
let release_after = 40n
let set_max = 1u
let code_value = 1
source benches/fire.ctl
set before = "$&pulse_width"
set kept = "$&search_trim"

* code 1
let code_value = 1
let run_length = 2u
source benches/sleep.ctl
let set_max = 1u
source benches/pulse.ctl
let width_ns = pulse_width * 1e9
let before_ns = $before * 1e9
let trim = $kept
let t_next = pulse_fall + 40n
source benches/release.ctl

if pulse_width > 0 & before_ns > 0
  let error_pct = abs(width_ns / 500 - 1) * 100
  let shift_pct = abs(width_ns / before_ns - 1) * 100
  print trim before_ns width_ns error_pct shift_pct
else
  echo "wake: the code-1 pulse is missing"
end

* code 64
let code_value = 64
let run_length = 1u
source benches/sleep.ctl
let set_max = 100n
source benches/pulse.ctl
let t_next = set_limit
source benches/release.ctl

if pulse_width > 0
  let code64_width_ns = pulse_width * 1e9
  let code64_error_pct = abs(code64_width_ns / (500 / 64) - 1) * 100
  print code64_width_ns code64_error_pct
else
  echo "wake: the code-64 pulse is missing"
end

* code 1023
let code_value = 1023
let run_length = 1u
source benches/sleep.ctl
let set_max = 40n
source benches/pulse.ctl

if pulse_width > 0
  let code1023_width_ns = pulse_width * 1e9
  print code1023_width_ns
else
  echo "wake: the code-1023 pulse is missing"
end
.endc
.end
