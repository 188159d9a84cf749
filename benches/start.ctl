*ng_script
* first step of every bench: a short power-down, with the supply read back
stop when time >= 10n
tran 10p $&run_length 0 $&max_step
let time_now = time[length(time) - 1]
let supply = v(avdd)[length(time) - 1]
