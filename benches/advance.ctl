*ng_script
* run on to t_next. A stop time is passed as text of five digits, so it is
* rounded up to that step here, or the stop can fall in the past and be lost.
let time_now = time[length(time) - 1]
let stop_step = 10^(floor(log10(t_next)) - 4)
let stop_time = ceil(t_next / stop_step) * stop_step
if stop_time > time_now
  delete all
  stop when time >= $&stop_time
  resume
  let time_now = time[length(time) - 1]
end
