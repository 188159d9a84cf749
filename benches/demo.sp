* Dertic demonstration: trim search, then codes 1, 4 and 16, waveforms kept
.include benches/fixture.inc

.control
save v(avdd) v(pulse) v(set) v(xdut.xcore.node) v(xdut.xcore.vth)
let run_length = 12u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl
let trim = search_trim
let demo_start = time_now

let code_setup = 20n
let low_time = 40n
let release_after = 40n
let set_max = 1u
let code_value = 1
source benches/fire.ctl
let w1_ns = pulse_width * 1e9
let code_value = 4
source benches/fire.ctl
let w4_ns = pulse_width * 1e9
let code_value = 16
source benches/fire.ctl
let w16_ns = pulse_width * 1e9
let t_next = time_now + 40n
source benches/advance.ctl
print trim w1_ns w4_ns w16_ns

wrdata pulses.txt v(set) v(xdut.xcore.node) v(xdut.xcore.vth) v(pulse)
.endc
.end
