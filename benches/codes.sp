* Dertic codes 1 to 32: trim search, then every code once, short and long
* codes in turn (1, 32, 2, 31, ...), at the shortest Set low time the
* datasheet allows
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 20u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

* The next code is loaded as Set falls, which is inside the datasheet's
* rule, and saves the simulator one edge a pulse. Bits 0 to 5 act on the code
* only while Set is high.
let low_time = 35n
let code_setup = low_time
let release_after = 10n
let set_max = 1u
let error_pct = 0
let worst_code = 0
let missing = 0
let order = 0
while order < 32
  if order - 2 * floor(order / 2) = 0
    let code_value = order / 2 + 1
  else
    let code_value = 32 - floor(order / 2)
  end
  source benches/fire.ctl
  if pulse_width > 0
    let code_error = abs(pulse_width * code_value / 500n - 1) * 100
    if code_error > error_pct
      let error_pct = code_error
      let worst_code = code_value
    end
  else
    let missing = missing + 1
  end
  let order = order + 1
end

let trim = search_trim
if missing = 0
  print trim worst_code error_pct
else
  echo "codes: $&missing pulses missing"
end
.endc
.end
