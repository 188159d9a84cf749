*ng_script
* set falls at t_next
source benches/advance.ctl
alter vset dc = 0
