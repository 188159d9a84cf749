*ng_script
* load trim_value, boost the gate lines for boost_time, and wait until
* search_settle has passed since the change
let trim_change = time_now
source benches/settrim.ctl
alter vboost dc = $&supply
let t_next = trim_change + boost_time
source benches/advance.ctl
alter vboost dc = 0
let t_next = trim_change + search_settle
source benches/advance.ctl
