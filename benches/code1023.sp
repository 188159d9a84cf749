* Dertic code 1023 into the switch gate, after the trim search
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 10u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

* a change of bits 6 to 9 needs 500 ns before Set (datasheet)
let code_setup = 500n
let low_time = 40n
let release_after = 40n
let set_max = 100n
let code_value = 1023
source benches/fire.ctl
let width_ns = pulse_width * 1e9
if pulse_width > 0
  let peak_from = set_rise
  let peak_to = time_now
  source benches/peak.ctl
  let peak_pct = peak_value / supply * 100
  print width_ns peak_pct
else
  echo "code1023: no pulse reached half supply"
end
.endc
.end
