* Dertic function: width ratio to code 1 at mid-scale trim, untrimmed
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 3u
let max_step = 1n
source benches/start.ctl
let trim_value = 32
source benches/settrim.ctl
source benches/wake.ctl

let code_setup = 20n
let low_time = 40n
let release_after = 40n
let set_max = 1u

let code_value = 1
source benches/fire.ctl
let w1_ns = pulse_width * 1e9
let code_value = 8
source benches/fire.ctl
let w8_ns = pulse_width * 1e9
let code_value = 32
source benches/fire.ctl
let w32_ns = pulse_width * 1e9

if w1_ns > 0 & w8_ns > 0 & w32_ns > 0
  let error8 = abs(8 * w8_ns / w1_ns - 1) * 100
  let error32 = abs(32 * w32_ns / w1_ns - 1) * 100
  let ratio_error_pct = max(error8, error32)
  print w1_ns w8_ns w32_ns error8 error32 ratio_error_pct
else
  echo "function: a pulse is missing"
end
.endc
.end
