*ng_script
* wake: reference on, pd low, boost for boost_time, then wait until wake_time
let boost_time = 150n
let wake_time = 300n
let wake_start = time_now
alter iiref dc = 50u
alter vpd dc = 0
alter vboost dc = $&supply
let t_next = wake_start + boost_time
source benches/advance.ctl
alter vboost dc = 0
let t_next = wake_start + wake_time
source benches/advance.ctl
