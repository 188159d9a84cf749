*ng_script
* power-down with the trim kept and code_value loaded, then a fresh transient
* of run_length from that DC state, and a wake
source benches/setcode.ctl
alter vpd dc = $&supply
alter iiref dc = 0
source benches/start.ctl
source benches/wake.ctl
