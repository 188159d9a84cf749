* Pulse that rises at 100 ns and never falls before Set is given up
vavdd avdd 0 1.2
vset set 0 dc 0
rset set 0 1k
vpulse pulse 0 pwl(0 0 99.9n 0 100.1n 1.2)

.control
set num_threads=1
save v(avdd) v(pulse)
let run_length = 600n
let max_step = 5n
source benches/start.ctl
let t_next = 50n
source benches/advance.ctl

let set_max = 400n
source benches/pulse.ctl
print timed_out
if pulse_width > 0
  let width_ns = pulse_width * 1e9
  print width_ns
end
.endc
.end
