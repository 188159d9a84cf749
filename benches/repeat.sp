* Dertic repetition: trim search at code 1, then six code-8 pulses from a
* 9.99 MHz set_in (65 ns high), so its phase walks against the 200 MHz clock
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 12u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

let code_value = 8
source benches/setcode.ctl
let period = 100.1n
let high_time = 65n
let set_max = high_time
let first_rise = time_now + 40n
let widths = vector(6)
let margins = vector(6)
let count = 0
while count < 6
  let t_next = first_rise + count * period
  source benches/advance.ctl
  source benches/pulse.ctl
  let widths[count] = pulse_width
  let margins[count] = high_time - pulse_width
  let t_next = set_rise + high_time
  source benches/release.ctl
  let count = count + 1
end

if vecmin(widths) > 0
  let spread_pct = (vecmax(widths) - vecmin(widths)) / mean(widths) * 100
  let width_ns = mean(widths) * 1e9
  let set_margin_ns = vecmin(margins) * 1e9
  print spread_pct width_ns set_margin_ns
else
  echo "repeat: a pulse is missing"
end
.endc
.end
