*ng_script
* two pulses at one code and trim after a wake, as the function bench fires them
let run_length = 1u
let max_step = 2n
source benches/start.ctl
let trim_value = @TRIM@
source benches/settrim.ctl
source benches/wake.ctl

let code_setup = 20n
let low_time = 40n
let release_after = 40n
let set_max = 400n
let code_value = @CODE@
source benches/fire.ctl
let first_width = pulse_width
source benches/fire.ctl
let second_width = pulse_width
if first_width > 0 & second_width > 0
  echo first_width_s = $&first_width
  echo second_width_s = $&second_width
else
  echo "generator: a pulse is missing"
end
