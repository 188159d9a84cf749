* Dertic alternating code pairs at the shortest Set low (35 ns), after the
* trim search: 1 and 32, 32 and 1, 31 and 32, each pair four times
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 20u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

let code_setup = 20n
let low_time = 35n
let release_after = 40n
let set_max = 1u
let first_codes = vector(3)
let second_codes = vector(3)
let first_codes[0] = 1
let second_codes[0] = 32
let first_codes[1] = 32
let second_codes[1] = 1
let first_codes[2] = 31
let second_codes[2] = 32
let pair_error_pct = 0
let worst_code = 0
let pair = 0
while pair < 3
  let repeat_count = 0
  while repeat_count < 8
    if repeat_count - 2 * floor(repeat_count / 2) = 0
      let code_value = first_codes[pair]
    else
      let code_value = second_codes[pair]
    end
    source benches/fire.ctl
    let code_error = abs(pulse_width * code_value / 500n - 1) * 100
    if code_error > pair_error_pct
      let pair_error_pct = code_error
      let worst_code = code_value
    end
    let repeat_count = repeat_count + 1
  end
  let pair = pair + 1
end
let trim = search_trim
print trim worst_code pair_error_pct
.endc
.end
