* Dertic cosimulation: the bench's trim search, then the logic's retrim in d_cosim
.include benches/fixture.inc

* logic controls
vrst rst_src 0 dc 0
vhandoff handoff_src 0 dc 0
venable enable_src 0 dc 0
vtrimload trim_load_src 0 dc 0
vretrim retrim_src 0 dc 0

* 200 MHz clock, running once rst is released
aclock rst_src clk_d clock
.model clock d_osc cntl_array=[0 0.4 0.5 2] freq_array=[1 1 200meg 200meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* The bridges drive the kit buffers' inputs themselves, which overrides the
* fixture's 10 kOhm sources. Before handoff the logic's shell passes the
* bench's levels through unchanged.
abridge_in [rst_src handoff_src enable_src trim_load_src retrim_src pulse
+ boost_src set_src trim5_src trim4_src trim3_src trim2_src trim1_src trim0_src]
+ [rst_d handoff_d enable_d trim_load_d retrim_d pulse_d
+ boost_src_d set_src_d trim5_src_d trim4_src_d trim3_src_d trim2_src_d trim1_src_d trim0_src_d] to_logic
alogic [clk_d rst_d handoff_d enable_d trim_load_d retrim_d pulse_d
+ boost_src_d set_src_d trim5_src_d trim4_src_d trim3_src_d trim2_src_d trim1_src_d trim0_src_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d boost_d set_d ready_d error_d] logic_shell
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d boost_d set_d ready_d error_d]
+ [trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in boost_in set_in ready_level error_level] to_macro

.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
* d_cosim learns the logic's outputs only once a step is done, and cuts a
* step that passed an output change short, which can leave ngspice behind
* Icarus when the shortened step fails in turn. An output delay above the
* 2 ns maximum step avoids the cut, and no output of the logic is timed to
* the clock.
.model logic_shell d_cosim simulation="ivlng" sim_args=["dertic_cosim.vvp"] delay=2.5n
.model to_macro dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd / 2} t_rise=0.2n t_fall=0.2n

.control
* A d_cosim without its compiled file runs on as an idle model, so a failed
* compile must print an error of its own.
shell rm -f dertic_cosim.vvp
shell iverilog -g2012 -o dertic_cosim.vvp $ROOT/rtl/dertic_logic.sv $ROOT/tb/dertic_cosim.sv || echo "Error: cosim: the logic did not compile"

* XSPICE would cut trtol to 1 for the whole deck. We keep the analog
* benches' default of 7, so the transistors step as they do there.
set xtrtol=7

save v(avdd) v(pulse) v(ready_level) v(error_level) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
let run_length = 16u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl
let bench_trim = search_trim
let bench_pulses = search_steps

* handoff at the four-step trim
let four_step_trim = 4 * floor(search_trim / 4)
let trim_value = four_step_trim
source benches/settrim.ctl
alter vrst dc = $&supply
alter vtrimload dc = $&supply
let t_next = time_now + 30n
source benches/advance.ctl
alter vtrimload dc = 0
alter vhandoff dc = $&supply
alter venable dc = $&supply

* wake with the trim kept, then retrim
let ready_wanted = 1
let ready_limit = time_now + 1u
source benches/ready.ctl
let awake = ready_seen
alter vretrim dc = $&supply
let ready_wanted = 0
let ready_limit = time_now + 100n
source benches/ready.ctl
let started = ready_seen
let ready_wanted = 1
let ready_limit = time_now + 4u
source benches/ready.ctl
let finished = ready_seen
let last = length(time) - 1
let cal_error = v(error_level)[last] gt half
let trim = 0
let bit_index = 0
while bit_index < 6
  set bit_name = "$&bit_index"
  if v(trim$bit_name)[last] > half
    let trim = trim + 2^bit_index
  end
  let bit_index = bit_index + 1
end

* one code-1 pulse through the logic's Set gate
let code_setup = 20n
let low_time = 40n
let release_after = 40n
let set_max = 1u
let code_value = 1
source benches/fire.ctl
let width_ns = pulse_width * 1e9
let error_pct = abs(width_ns / 500 - 1) * 100

* the logic's two search pulses, after the bench's own
let step = bench_pulses + 1
meas tran step5_width trig v(pulse) val=$&half rise=$&step targ v(pulse) val=$&half fall=$&step
let step5_width_ns = step5_width * 1e9
let step = bench_pulses + 2
meas tran step6_width trig v(pulse) val=$&half rise=$&step targ v(pulse) val=$&half fall=$&step
let step6_width_ns = step6_width * 1e9
let trim_match = trim eq bench_trim

let complete = awake * started * finished * (1 - cal_error) * (pulse_width gt 0) * (step5_width gt 0) * (step6_width gt 0)
if complete
  print four_step_trim step5_width_ns step6_width_ns trim bench_trim trim_match width_ns error_pct
else
  echo "cosim: no result, awake $&awake retrim started $&started finished $&finished cal_error $&cal_error width $&pulse_width"
end
.endc
.end
