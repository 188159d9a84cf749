* Dertic power-down current, from a transient after a pulse train
.include benches/fixture.inc

.control
save v(avdd) v(pulse) v(iref) vavdd#branch
let run_length = 4u
let max_step = 2n
source benches/start.ctl
let trim_value = 32
source benches/settrim.ctl
source benches/wake.ctl

let code_setup = 20n
let low_time = 40n
let release_after = 40n
let set_max = 1u
let code_value = 8
source benches/fire.ctl
source benches/fire.ctl
source benches/fire.ctl

alter vpd dc = $&supply
alter iiref dc = 0
let pd_start = time_now
let t_next = pd_start + 2u
source benches/advance.ctl

let window_start = pd_start + 1u
meas tran avdd_avg avg vavdd#branch from=$&window_start to=$&time_now
let idd_ua = -avdd_avg * 1e6
print idd_ua
.endc
.end
