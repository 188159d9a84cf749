* Dertic code 1023 into the switch gate, after the trim search
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 14u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

* first pulse: a change of bits 6 to 9 needs 500 ns before Set (datasheet)
let code_setup = 500n
let low_time = 40n
let release_after = 40n
let set_max = 100n
let code_value = 1023
source benches/fire.ctl
let train_pulses = 20
let widths = vector(2 * train_pulses + 1)
let rises = vector(2 * train_pulses + 1)
let highs = vector(2 * train_pulses + 1)
let widths[0] = pulse_width
let rises[0] = set_rise
let highs[0] = time_now - set_rise

* code held: 10 MHz with Set 50 ns high, then Set at its 35 ns minimum low
* and 15 ns high
compose train_periods values 100n 50n
compose train_highs values 50n 15n
let train = 0
while train < 2
  let period = train_periods[train]
  let high_time = train_highs[train]
  let train_lead = period - high_time
  let set_max = high_time
  source benches/train.ctl
  let count = 0
  while count < train_pulses
    let slot = 1 + train * train_pulses + count
    let widths[slot] = train_widths[count]
    let rises[slot] = train_rises[count]
    let highs[slot] = high_time
    let count = count + 1
  end
  let train = train + 1
end

* every pulse of the run
source benches/pulses.ctl
print missing
if missing = 0
  let width_ns = narrowest * 1e9
  print width_ns
  let width_ns = widest * 1e9
  print width_ns
  let first_ns = widths[0] * 1e9
  let last_10mhz_ns = widths[train_pulses] * 1e9
  let last_minimum_low_ns = widths[2 * train_pulses] * 1e9
  print first_ns last_10mhz_ns last_minimum_low_ns
  let peak_pct = lowest_peak / supply * 100
  print peak_pct
else
  echo "code1023: a Set rise gave no pulse that rose and fell at half supply while Set was high"
end
.endc
.end
