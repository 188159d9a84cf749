*ng_script
* Trim search as the logic runs it. Each step loads a trial trim while Set is
* low, boosts the gate lines for boost_time and waits until search_settle has
* passed since the trim changed, raises Set, counts both edges of
* the 200 MHz clock while the synchronised pulse is high, and releases Set four
* cycles after the synchroniser sees the fall (150 cycles at most). A trial bit
* is kept while the count reaches 199, half a trim step short of the 200 of
* 500 ns, which centres the result on 500 ns within half a step and a count.
let clock_period = 5n
let clock_phase = 1.3n
let sync_cycles = 2
let search_settle = 500n
let boost_time = 150n
let search_target = 199
let set_max = 150 * clock_period
let search_trim = 0
let search_bit = 5
let search_steps = 0
let search_timeouts = 0
let code_value = 1
source benches/setcode.ctl

while search_bit >= 0
  let trim_value = search_trim + 2^search_bit
  source benches/retrim.ctl
  source benches/pulse.ctl

  if timed_out
    let search_count = 2 * 150
    let search_timeouts = search_timeouts + 1
    let t_next = set_limit
  else
    source benches/count.ctl
    let t_next = clock_phase + clock_period * (ceil((pulse_fall - clock_phase) / clock_period) + sync_cycles + 4)
  end
  source benches/release.ctl

  if search_count >= search_target
    let search_trim = trim_value
  end
  echo "search step trim $&trim_value count $&search_count"
  let search_steps = search_steps + 1
  let search_bit = search_bit - 1
end

* final trim, settled
let trim_value = search_trim
source benches/retrim.ctl
