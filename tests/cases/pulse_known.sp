* Pulse edges and clock count on a pulse of known edges
* The output crosses half supply at 100 ns and 350 ns, so the width is
* 250 ns and the clock sees 100 edges (phase 1.3 ns, period 5 ns).
vavdd avdd 0 1.2
vset set 0 dc 0
rset set 0 1k
vpulse pulse 0 pwl(0 0 99.9n 0 100.1n 1.2 349.9n 1.2 350.1n 0)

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
let rise_ns = pulse_rise * 1e9
let fall_ns = pulse_fall * 1e9
let width_ns = pulse_width * 1e9
print timed_out rise_ns fall_ns width_ns

let clock_phase = 1.3n
let clock_period = 5n
source benches/count.ctl
print search_count

let t_next = 400n
source benches/advance.ctl
let peak_from = pulse_fall + 1n
let peak_to = time_now
source benches/peak.ctl
print peak_value
.endc
.end
