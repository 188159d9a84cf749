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
let widths = vector(10)
let line_start = time_now

let code_value = 64
source benches/setcode.ctl
let first_rise = time_now + 40n
let count = 0
while count < 10
  let t_next = first_rise + count * period
  source benches/advance.ctl
  source benches/pulse.ctl
  let widths[count] = pulse_width
  let t_next = set_rise + high_time
  source benches/release.ctl
  let count = count + 1
end
let code64_widths = widths

let code_value = 1023
source benches/setcode.ctl
let first_rise = time_now + 35n
let count = 0
while count < 10
  let t_next = first_rise + count * period
  source benches/advance.ctl
  source benches/pulse.ctl
  let widths[count] = pulse_width
  let t_next = set_rise + high_time
  source benches/release.ctl
  let count = count + 1
end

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
