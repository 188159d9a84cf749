*ng_script
* wake: reference on, pd low, boost for wake_boost, then wait until wake_time
* The boost at wake is 250 ns, against 150 ns after a trim change, because
* every line starts from a rail and the bits 6 to 9 lines come up last.
let wake_boost = 250n
let wake_time = 300n
let wake_start = time_now
alter iiref dc = 50u
alter vpd dc = 0
alter vboost dc = $&supply
let t_next = wake_start + wake_boost
source benches/advance.ctl
alter vboost dc = 0
let t_next = wake_start + wake_time
source benches/advance.ctl
