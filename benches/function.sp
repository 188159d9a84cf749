* Dertic function: width ratio to code 1 at mid-scale trim, untrimmed
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 3u
let max_step = 2n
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
let fall1 = pulse_fall
let code_value = 8
source benches/fire.ctl
let w8_ns = pulse_width * 1e9
let rise2 = set_rise
let fall2 = pulse_fall
let code_value = 32
source benches/fire.ctl
let w32_ns = pulse_width * 1e9
let rise3 = set_rise
let fall3 = pulse_fall
let t_next = time_now + low_time
source benches/advance.ctl

if w1_ns > 0 & w8_ns > 0 & w32_ns > 0
  let error8 = abs(8 * w8_ns / w1_ns - 1) * 100
  let error32 = abs(32 * w32_ns / w1_ns - 1) * 100
  let ratio_error_pct = max(error8, error32)
  print w1_ns w8_ns w32_ns error8 error32 ratio_error_pct

  * output after each pulse, through the fall of Set, up to the next rise
  let peak_from = fall1 + 1n
  let peak_to = rise2
  source benches/peak.ctl
  let after1 = peak_value
  let peak_from = fall2 + 1n
  let peak_to = rise3
  source benches/peak.ctl
  let after2 = peak_value
  let peak_from = fall3 + 1n
  let peak_to = time_now
  source benches/peak.ctl
  let after_pct = max(max(after1, after2), peak_value) / supply * 100
  print after_pct
else
  echo "function: a pulse is missing"
end
.endc
.end
