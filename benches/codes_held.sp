* Dertic codes 1 to 32 with Set released 40 ns after each pulse, then with
* Set held 550 ns, after one trim search; the widths of the two passes must agree
.include benches/fixture.inc

.control
save v(avdd) v(pulse)
let run_length = 60u
let max_step = 2n
source benches/start.ctl
source benches/wake.ctl
source benches/search.ctl

let code_setup = 20n
let low_time = 40n
let set_max = 550n
let released = vector(64)
let held = vector(64)
let pass = 0
while pass < 2
  if pass = 0
    let release_after = 40n
  else
    let release_after = 1
  end
  let order = 0
  while order < 64
    if order < 32
      let code_value = order + 1
    else
      let code_value = 64 - order
    end
    source benches/fire.ctl
    if pass = 0
      let released[order] = pulse_width
    else
      let held[order] = pulse_width
    end
    let order = order + 1
  end
  let pass = pass + 1
end

let trim = search_trim
if vecmin(released) > 0 & vecmin(held) > 0
  let held_diff_pct = vecmax(abs(held / released - 1)) * 100
  print trim held_diff_pct
else
  echo "codes_held: a pulse is missing"
end
.endc
.end
