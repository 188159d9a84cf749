* Output peak asked over a window that ends before it starts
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
let t_next = 400n
source benches/advance.ctl
let peak_from = 380n
let peak_to = 360n
source benches/peak.ctl
.endc
.end
