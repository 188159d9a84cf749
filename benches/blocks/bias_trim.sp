* Dertic bias and DAC, bit-0 settling after trim steps 32, 48, 40, and the step at both ends of the trim range

.include spice/bias.spice
.include spice/dac.spice
.include spice/cascodes.spice

* supplies, logic on its own rail so avdd is the analog current alone
vdd avdd 0 {vdd}
vdig dvdd 0 {vdd}

* bench reference, Norton form
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 100f

* Trim 32, then 48, 40 without boost, then back to 32 and the same two
* steps with a 150 ns boost from each trim change, then a step down to trim 0
* without boost, where the line runs at its lowest current, and last trims 1,
* 62 and 63 with boost for the step at each end.
vpd_in pd_in 0 0
vbo_in boost_in 0 pwl(0 0 5u 0 5.0002u {vdd} 5.15u {vdd} 5.1502u 0
+ 6.5u 0 6.5002u {vdd} 6.65u {vdd} 6.6502u 0
+ 9.5u 0 9.5002u {vdd} 9.65u {vdd} 9.6502u 0
+ 10.3u 0 10.3002u {vdd} 10.45u {vdd} 10.4502u 0
+ 11.1u 0 11.1002u {vdd} 11.25u {vdd} 11.2502u 0)
vt0_in trim0_in 0 pwl(0 0 9.5u 0 9.5002u {vdd} 10.3u {vdd} 10.3002u 0
+ 11.1u 0 11.1002u {vdd})
vt1_in trim1_in 0 pwl(0 0 10.3u 0 10.3002u {vdd})
vt2_in trim2_in 0 pwl(0 0 10.3u 0 10.3002u {vdd})
vt3_in trim3_in 0 pwl(0 0 2u 0 2.0002u {vdd} 3.5u {vdd} 3.5002u 0
+ 6.5u 0 6.5002u {vdd} 8u {vdd} 8.0002u 0 10.3u 0 10.3002u {vdd})
vt4_in trim4_in 0 pwl(0 0 0.5u 0 0.5002u {vdd} 2u {vdd} 2.0002u 0
+ 5u 0 5.0002u {vdd} 6.5u {vdd} 6.5002u 0 10.3u 0 10.3002u {vdd})
vt5_in trim5_in 0 pwl(0 {vdd} 8u {vdd} 8.0002u 0 10.3u 0 10.3002u {vdd})
vcode_in code_in 0 0

xbpd pd pd_in dvdd 0 sg13g2_buf_2
xbbo boost boost_in dvdd 0 sg13g2_buf_2
xbt0 trim0 trim0_in dvdd 0 sg13g2_buf_2
xbt1 trim1 trim1_in dvdd 0 sg13g2_buf_2
xbt2 trim2 trim2_in dvdd 0 sg13g2_buf_2
xbt3 trim3 trim3_in dvdd 0 sg13g2_buf_2
xbt4 trim4 trim4_in dvdd 0 sg13g2_buf_2
xbt5 trim5 trim5_in dvdd 0 sg13g2_buf_2
xbc6 code6 code_in dvdd 0 sg13g2_buf_2
xbc7 code7 code_in dvdd 0 sg13g2_buf_2
xbc8 code8 code_in dvdd 0 sg13g2_buf_2
xbc9 code9 code_in dvdd 0 sg13g2_buf_2

xbias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 avdd vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 0 0 0 0 0 dac
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
+ vc_lo 0 0 0 0 0 0 0 0 0 0 vc_lo vc_lo vc_lo vc_lo vc_lo 0 0 0 0 d0 avdd 0 cascodes

* bit 0 into 0.6 V, the other bits into the dump
rd0 d0 d0m 100
vd0 d0m 0 0.6
rd1 d1 avdd 100
rd2 d2 avdd 100
rd3 d3 avdd 100
rd4 d4 avdd 100
rd5 d5 avdd 100
rd6 d6 avdd 10
rd7 d7 avdd 10
rd8 d8 avdd 10
rd9 d9 avdd 10

* comparator tail as the vbp load
xtail tail vbp avdd avdd sg13_lv_pmos w=8u l=1u
rtail tail 0 10k

.control
save i(vd0)
tran 1n 11.9u 0 1n
let i0 = -i(vd0)

* final values, last 100 ns of each hold
let i32 = -1e30
let i48 = -1e30
let i40 = -1e30
let i48b = -1e30
let i40b = -1e30
let i0t = -1e30
let i1t = -1e30
let i62t = -1e30
let i63t = -1e30
meas tran i32 avg i0 from=4.9u to=5u
meas tran i48 avg i0 from=1.9u to=2u
meas tran i40 avg i0 from=3.4u to=3.5u
meas tran i48b avg i0 from=6.4u to=6.5u
meas tran i40b avg i0 from=7.9u to=8u
meas tran i0t avg i0 from=9.4u to=9.5u
meas tran i1t avg i0 from=10.2u to=10.3u
meas tran i62t avg i0 from=11u to=11.1u
meas tran i63t avg i0 from=11.8u to=11.9u

* last exit from a 0.1% band around each final value
let e48 = abs(i0 / i48 - 1)
let e40 = abs(i0 / i40 - 1)
let e48b = abs(i0 / i48b - 1)
let e40b = abs(i0 / i40b - 1)
let e0 = abs(i0 / i0t - 1)
let t48 = -1e30
let t40 = -1e30
let t48b = -1e30
let t40b = -1e30
meas tran t48 when e48=1e-3 cross=last from=0.5u to=1.9u
meas tran t40 when e40=1e-3 cross=last from=2u to=3.4u
meas tran t48b when e48b=1e-3 cross=last from=5u to=6.4u
meas tran t40b when e40b=1e-3 cross=last from=6.5u to=7.9u
let t0 = -1e30
meas tran t0 when e0=1e-3 cross=last from=8u to=9.4u

* line time constant from the tail of the unboosted steps, 1% to 0.1%
let t48a = -1e30
let t0a = -1e30
meas tran t48a when e48=1e-2 cross=last from=0.5u to=1.9u
meas tran t0a when e0=1e-2 cross=last from=8u to=9.4u

if i32 > 0
  let value = i32 * 1e6
  echo "i_lsb_32_ua = $&value"
end
if i48 > 0
  let value = i48 * 1e6
  echo "i_lsb_48_ua = $&value"
end
if i40 > 0
  let value = i40 * 1e6
  echo "i_lsb_40_ua = $&value"
end
if t48 > 0
  let value = (t48 - 0.5u) * 1e9
  echo "settle_32_48_ns = $&value"
end
if t40 > 0
  let value = (t40 - 2u) * 1e9
  echo "settle_48_40_ns = $&value"
end
if t0 > 0
  let value = (t0 - 8u) * 1e9
  echo "settle_40_0_ns = $&value"
end
if t48 > 0 & t48a > 0
  let value = (t48 - t48a) / ln(10) * 1e9
  echo "tau_48_ns = $&value"
end
if t0 > 0 & t0a > 0
  let value = (t0 - t0a) / ln(10) * 1e9
  echo "tau_0_ns = $&value"
end
if i0t > 0
  let value = i0t * 1e6
  echo "i_lsb_0_ua = $&value"
end
if t48b > 0
  let value = (t48b - 5u) * 1e9
  echo "settle_32_48_boost_ns = $&value"
end
if t40b > 0
  let value = (t40b - 6.5u) * 1e9
  echo "settle_48_40_boost_ns = $&value"
end

* width step in percent at each end of the range
if i0t > 0 & i1t > 0
  let value = (i1t / i0t - 1) * 100
  echo "step_0_1_pct = $&value"
end
if i62t > 0 & i63t > 0
  let value = (i63t / i62t - 1) * 100
  echo "step_62_63_pct = $&value"
  let value = i63t * 1e6
  echo "i_lsb_63_ua = $&value"
end
.endc
.end
