* Dertic DAC, kick on the bit-0 line when bits 6 to 9 switch at their cascode gates

.include spice/bias.spice
.include spice/dac.spice
.include spice/steer.spice
.include spice/cascodes.spice

* supplies, logic on its own rail
vdd avdd 0 {vdd}
vdig dvdd 0 {vdd}
vdump dump 0 {vdd}

* bench reference, Norton form
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 100f

* trim 32, bits 6 to 9 on together at 0.5 us and off at 1.5 us
vt_lo trim_lo 0 0
vt_hi trim_hi 0 {vdd}
vcode_in code_in 0 pwl(0 0 0.5u 0 0.5002u {vdd} 1.5u {vdd} 1.5002u 0)

xbpd pd trim_lo dvdd 0 sg13g2_buf_2
xbbo boost trim_lo dvdd 0 sg13g2_buf_2
xbt0 trim0 trim_lo dvdd 0 sg13g2_buf_2
xbt1 trim1 trim_lo dvdd 0 sg13g2_buf_2
xbt2 trim2 trim_lo dvdd 0 sg13g2_buf_2
xbt3 trim3 trim_lo dvdd 0 sg13g2_buf_2
xbt4 trim4 trim_lo dvdd 0 sg13g2_buf_2
xbt5 trim5 trim_hi dvdd 0 sg13g2_buf_2
xbc6 code6 code_in dvdd 0 sg13g2_buf_2
xbc7 code7 code_in dvdd 0 sg13g2_buf_2
xbc8 code8 code_in dvdd 0 sg13g2_buf_2
xbc9 code9 code_in dvdd 0 sg13g2_buf_2

xbias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 0 dac
xsteer 0 0 0 0 0 0 code6 code7 code8 code9 0 0 pd vc_lo vc_hi
+ sn0 sn1 sn2 sn3 sn4 sn5 gn6 gn7 gn8 gn9 sd0 sd1 sd2 sd3 sd4 sd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd 0 steer
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
+ vc_lo 0 0 0 0 0 gn6 gn7 gn8 gn9 0 vc_lo vc_lo vc_lo vc_lo vc_lo gd6 gd7 gd8 gd9 d0 dump 0 cascodes

* bit 0 into 0.6 V, the other bits into the dump
rd0 d0 d0m 100
vd0 d0m 0 0.6

* comparator tail as the vbp load
xtail tail vbp avdd avdd sg13_lv_pmos w=8u l=1u
rtail tail 0 10k

.control
save i(vd0) i(vdump) vg_lo
tran 0.5n 2.5u 0 0.5n
let i0 = -i(vd0)
let ihi = -i(vdump)

* reference levels before each edge
let vbase = -1e30
let ibase = -1e30
let vbase2 = -1e30
let ibase2 = -1e30
let ihion = -1e30
meas tran vbase avg vg_lo from=0.4u to=0.5u
meas tran ibase avg i0 from=0.4u to=0.5u
meas tran vbase2 avg vg_lo from=1.4u to=1.5u
meas tran ibase2 avg i0 from=1.4u to=1.5u
meas tran ihion avg ihi from=1.4u to=1.5u

* largest excursion within 1 us of each edge
let von_max = -1e30
let von_min = -1e30
let voff_max = -1e30
let voff_min = -1e30
let ion_max = -1e30
let ion_min = -1e30
let ioff_max = -1e30
let ioff_min = -1e30
meas tran von_max max vg_lo from=0.5u to=1.5u
meas tran von_min min vg_lo from=0.5u to=1.5u
meas tran voff_max max vg_lo from=1.5u to=2.5u
meas tran voff_min min vg_lo from=1.5u to=2.5u
meas tran ion_max max i0 from=0.5u to=1.5u
meas tran ion_min min i0 from=0.5u to=1.5u
meas tran ioff_max max i0 from=1.5u to=2.5u
meas tran ioff_min min i0 from=1.5u to=2.5u

if von_min > -1e29 & voff_min > -1e29 & vbase > -1e29 & vbase2 > -1e29
  let up = von_max - vbase
  let down = vbase - von_min
  let step = (up + down + abs(up - down)) / 2 * 1e6
  echo "vglo_step_on_uv = $&step"
  let up = voff_max - vbase2
  let down = vbase2 - voff_min
  let step = (up + down + abs(up - down)) / 2 * 1e6
  echo "vglo_step_off_uv = $&step"
end
if ion_min > 0 & ioff_min > 0 & ibase > 0 & ibase2 > 0
  let up = ion_max / ibase - 1
  let down = 1 - ion_min / ibase
  let step = (up + down + abs(up - down)) / 2 * 100
  echo "i0_step_on_pct = $&step"
  let up = ioff_max / ibase2 - 1
  let down = 1 - ioff_min / ibase2
  let step = (up + down + abs(up - down)) / 2 * 100
  echo "i0_step_off_pct = $&step"
end
* what is left 100 ns after each edge
let ion_100 = -1e30
let ioff_100 = -1e30
meas tran ion_100 find i0 at=0.6u
meas tran ioff_100 find i0 at=1.6u
if ion_100 > 0 & ioff_100 > 0 & ibase > 0 & ibase2 > 0
  let value = abs(ion_100 / ibase - 1) * 100
  echo "i0_step_on_100ns_pct = $&value"
  let value = abs(ioff_100 / ibase2 - 1) * 100
  echo "i0_step_off_100ns_pct = $&value"
end

if ihion > 0
  let value = ihion * 1e3
  echo "i_hi_on_ma = $&value"
end
.endc
.end
