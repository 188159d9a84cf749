*ng_script
* run until the logic's ready reaches ready_wanted, giving up at ready_limit
let half = supply / 2
let ready_seen = 0
let stop_step = 10^(floor(log10(ready_limit)) - 4)
let stop_limit = ceil(ready_limit / stop_step) * stop_step
delete all
if ready_wanted
  stop when v(ready_level) > $&half
else
  stop when v(ready_level) < $&half
end
stop when time >= $&stop_limit
resume
let last = length(time) - 1
if ready_wanted
  if v(ready_level)[last] > half
    let ready_seen = 1
  end
else
  if v(ready_level)[last] < half
    let ready_seen = 1
  end
end
let time_now = time[last]
