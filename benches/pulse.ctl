*ng_script
* one Set pulse: raise set and find the output's edges at half supply, giving up
* set_max after the rise of set; the caller releases set
let set_rise = time[length(time) - 1]
let set_limit = set_rise + set_max
let stop_step = 10^(floor(log10(set_limit)) - 4)
let stop_limit = ceil(set_limit / stop_step) * stop_step
let half = supply / 2
let pulse_rise = 0
let pulse_fall = 0
let pulse_width = 0
let timed_out = 1
alter vset dc = $&supply

delete all
stop when v(pulse) > $&half
stop when time >= $&stop_limit
resume
let last = length(time) - 1
if v(pulse)[last] > half
  let pulse_rise = time[last - 1] + (half - v(pulse)[last - 1]) * (time[last] - time[last - 1]) / (v(pulse)[last] - v(pulse)[last - 1])

  delete all
  stop when v(pulse) < $&half
  stop when time >= $&stop_limit
  resume
  let last = length(time) - 1
  if v(pulse)[last] < half
    let pulse_fall = time[last - 1] + (half - v(pulse)[last - 1]) * (time[last] - time[last - 1]) / (v(pulse)[last] - v(pulse)[last - 1])
    let pulse_width = pulse_fall - pulse_rise
    let timed_out = 0
  end
end
let time_now = time[length(time) - 1]
