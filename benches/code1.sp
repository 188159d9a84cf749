* Dertic code 1: trim search, then one code-1 pulse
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
let trim = search_trim
let width_ns = pulse_width * 1e9
let error_pct = abs(width_ns / 500 - 1) * 100
print trim width_ns error_pct
.endc
.end
