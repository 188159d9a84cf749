*ng_script
* train_pulses Set pulses at code_value, one each period and high for
* high_time, the first train_lead after the code is loaded; their widths go
* to train_widths and the times Set rose to train_rises
source benches/setcode.ctl
let first_rise = time_now + train_lead
let train_widths = vector(train_pulses)
let train_rises = vector(train_pulses)
let count = 0
while count < train_pulses
  let t_next = first_rise + count * period
  source benches/advance.ctl
  source benches/pulse.ctl
  let train_widths[count] = pulse_width
  let train_rises[count] = set_rise
  let t_next = set_rise + high_time
  source benches/release.ctl
  let count = count + 1
end
