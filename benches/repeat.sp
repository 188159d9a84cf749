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
let period = 100.1n
let high_time = 65n
let set_max = high_time
let train_pulses = 6
let train_lead = 40n
source benches/train.ctl
let widths = train_widths

if vecmin(widths) > 0
  let spread_pct = (vecmax(widths) - vecmin(widths)) / mean(widths) * 100
  let width_ns = mean(widths) * 1e9
  let set_margin_ns = (high_time - vecmax(widths)) * 1e9
  print spread_pct width_ns set_margin_ns
else
  echo "repeat: a pulse is missing"
end
.endc
.end
