* Dertic supply current: code 8 at 10 MHz at the highest trim
.include benches/fixture.inc

.control
save v(avdd) v(pulse) v(iref) vavdd#branch
let run_length = 2.5u
let max_step = 2n
source benches/start.ctl
let trim_value = 63
source benches/settrim.ctl
source benches/wake.ctl

let code_value = 8
source benches/setcode.ctl
let period = 100n
let high_time = 65n
let set_max = high_time
let first_rise = time_now + 40n
let count = 0
while count < 10
  let t_next = first_rise + count * period
  source benches/advance.ctl
  if count = 5
    let window_start = time_now
  end
  source benches/pulse.ctl
  let t_next = set_rise + high_time
  source benches/release.ctl
  let count = count + 1
end
let t_next = first_rise + 10 * period
source benches/advance.ctl

* avdd plus the current that the reference delivers into iref
meas tran avdd_avg avg vavdd#branch from=$&window_start to=$&time_now
meas tran iref_avg avg v(iref) from=$&window_start to=$&time_now
let idd_ua = (-avdd_avg + 50u - iref_avg / 1meg) * 1e6
print idd_ua
.endc
.end
