*ng_script
* one pulse at code_value: the code is loaded code_setup before set rises,
* set rises low_time after it fell, and is released release_after the output
* falls, or set_max after it rose, whichever is first
let t_next = time_now + low_time - code_setup
source benches/advance.ctl
source benches/setcode.ctl
let t_next = time_now + code_setup
source benches/advance.ctl
source benches/pulse.ctl
let t_next = set_limit
if timed_out = 0
  if pulse_fall + release_after < set_limit
    let t_next = pulse_fall + release_after
  end
end
source benches/release.ctl
