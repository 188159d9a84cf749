* Dertic wake-up: trim search and a code-1 pulse, then power-down with the
* trim kept, wake, and the first code-1 pulse with set rising 300 ns after wake.
* The power-down starts a second transient from the DC state with pd high and
* the kept trim. Every line is pulled to a rail in power-down, so this is the
* state that any quiet power-down longer than a few microseconds ends in. A
* literal 1 ms at the 1 ns step that the stop latch needs would take about
* 70 CPU-minutes.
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

* power-down, trim kept
alter vpd dc = $&supply
alter iiref dc = 0
let run_length = 2u
source benches/start.ctl
source benches/wake.ctl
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
  echo "wake: a pulse is missing"
end
.endc
.end
