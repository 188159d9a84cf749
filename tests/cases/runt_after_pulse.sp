* Output with a 0.3 V bump 20 ns after a pulse falls at 350 ns
vavdd avdd 0 1.2
vset set 0 dc 0
rset set 0 1k
vpulse pulse 0 pwl(0 0 99.9n 0 100.1n 1.2 349.9n 1.2 350.1n 0 369.9n 0 370n 0.3 370.1n 0)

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
let t_next = 400n
source benches/advance.ctl
let peak_from = pulse_fall + 1n
let peak_to = time_now
source benches/peak.ctl
print peak_value
.endc
.end
