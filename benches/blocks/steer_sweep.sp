* Dertic steering flatness: bit current with the node swept down to VDD/3 less 20 mV
.include spice/bias.spice
.include spice/dac.spice
.include spice/steer.spice
.include spice/cascodes.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 100f

* trim 32, awake, set high and stop low, all through kit buffers
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xblow low low_in dvdd 0 sg13g2_buf_2
xbhigh high high_in dvdd 0 sg13g2_buf_2
vcode0 code0_in 0 dc 0
vcode5 code5_in 0 dc 0
vcode9 code9_in 0 dc 0
xbcode0 code0 code0_in dvdd 0 sg13g2_buf_2
xbcode5 code5 code5_in dvdd 0 sg13g2_buf_2
xbcode9 code9 code9_in dvdd 0 sg13g2_buf_2

xbias iref low low low low low low low high hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 0 dac
xsteer code0 low low low low code5 low low low code9 high low low vc_lo vc_hi
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd 0 steer
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 node avdd 0 cascodes
xcmpload vbp avdd avdd avdd sg13_lv_pmos w=2u l=1u

* source wires from the DAC to the core
cws0 s0 0 20f
cws1 s1 0 20f
cws2 s2 0 20f
cws3 s3 0 20f
cws4 s4 0 20f
cws5 s5 0 20f
cws6 s6 0 20f
cws7 s7 0 20f
cws8 s8 0 20f
cws9 s9 0 20f

* timing node held by the sweep source
vnode node 0 dc {vdd}

.control
save vnode#branch v(avdd) v(s0) v(s5) v(s9)
op
let supply = v(avdd)
let low_end = supply / 3 - 0.02
set top = "$&supply"
set bottom = "$&low_end"

* bit 0 alone
alter vcode0 dc = $top
dc vnode $top $bottom -0.005
set flat0 = -1
if length(vnode#branch) > 10
  let current = -vnode#branch
  let value = (vecmax(current) - vecmin(current)) / mean(current) * 100
  set flat0 = "$&value"
  echo "flat_b0_pct = $&value"
  let value = (vecmax(v(s0)) - vecmin(v(s0))) * 1000
  echo "move_s0_mv = $&value"
  let value = v(s0)[0] * 1000
  echo "vs_b0_mv = $&value"
end
alter vcode0 dc = 0

* bit 5 alone
alter vcode5 dc = $top
dc vnode $top $bottom -0.005
set flat5 = -1
if length(vnode#branch) > 10
  let current = -vnode#branch
  let value = (vecmax(current) - vecmin(current)) / mean(current) * 100
  set flat5 = "$&value"
  echo "flat_b5_pct = $&value"
  let value = (vecmax(v(s5)) - vecmin(v(s5))) * 1000
  echo "move_s5_mv = $&value"
  let value = v(s5)[0] * 1000
  echo "vs_b5_mv = $&value"
end
alter vcode5 dc = 0

* bit 9 alone
alter vcode9 dc = $top
dc vnode $top $bottom -0.005
set flat9 = -1
if length(vnode#branch) > 10
  let current = -vnode#branch
  let value = (vecmax(current) - vecmin(current)) / mean(current) * 100
  set flat9 = "$&value"
  echo "flat_b9_pct = $&value"
  let value = (vecmax(v(s9)) - vecmin(v(s9))) * 1000
  echo "move_s9_mv = $&value"
  let value = v(s9)[0] * 1000
  echo "vs_b9_mv = $&value"
end

let worst = max($flat0, max($flat5, $flat9))
if $flat0 >= 0 & $flat5 >= 0 & $flat9 >= 0
  let value = worst
  echo "flat_pct = $&value"
end
.endc
.end
