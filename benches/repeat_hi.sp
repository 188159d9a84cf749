* Dertic bits 6 to 9 at 10 MHz: ten code-64 pulses, then ten code-1023
* pulses, at trim 32, with the level of their cascode line vc_hi
.include benches/fixture.inc

.control
save v(avdd) v(pulse) v(xdut.vc_hi)
let run_length = 3u
let max_step = 2n
source benches/start.ctl
let trim_value = 32
source benches/settrim.ctl
source benches/wake.ctl

let period = 100n
let high_time = 65n
let set_max = high_time
let train_pulses = 10
let line_start = time_now

* code 64 from the wake, then code 1023 from the last fall of Set
let code_value = 64
let train_lead = 40n
source benches/train.ctl
let code64_widths = train_widths

let code_value = 1023
let train_lead = period - high_time
source benches/train.ctl
let widths = train_widths

meas tran line_min min v(xdut.vc_hi) from=$&line_start to=$&time_now
meas tran line_max max v(xdut.vc_hi) from=$&line_start to=$&time_now
if vecmin(code64_widths) > 0 & vecmin(widths) > 0
  let code64_ns = mean(code64_widths) * 1e9
  let code64_spread_pct = (vecmax(code64_widths) - vecmin(code64_widths)) / mean(code64_widths) * 100
  let code1023_ns = mean(widths) * 1e9
  let code1023_spread_ps = (vecmax(widths) - vecmin(widths)) * 1e12
  let vc_hi_min_mv = line_min * 1e3
  let vc_hi_max_mv = line_max * 1e3
  print code64_ns code64_spread_pct code1023_ns code1023_spread_ps vc_hi_min_mv vc_hi_max_mv
else
  echo "repeat_hi: a pulse is missing"
end
.endc
.end
