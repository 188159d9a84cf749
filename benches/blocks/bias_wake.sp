* Dertic bias and DAC, wake from power-down with boost, and power-down current

.include spice/bias.spice
.include spice/dac.spice
.include spice/steer.spice
.include spice/cascodes.spice

* supplies, logic on its own rail so avdd is the analog current alone
vdd avdd 0 {vdd}
vdig dvdd 0 {vdd}

* Bench reference in Norton form, off while pd is high. The source is in
* series with a 0 V meter so its power-down current can be added to avdd.
* The node source stands in for the reset switch in power-down, so its
* current counts as supply there too.
iref 0 irefm pwl(0 0 2u 0 2.0002u 50u)
vmref irefm iref 0
rref iref 0 1meg
cref iref 0 100f

* pd falls at 2 us, boost high for 250 ns from the same edge
vpd_in pd_in 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vbo_in boost_in 0 pwl(0 0 2u 0 2.0002u {vdd} 2.25u {vdd} 2.2502u 0)
vt_lo trim_lo 0 0
vt_hi trim_hi 0 {vdd}
vcode_in code_in 0 0
vsel_in sel_in 0 {vdd}
vset_in set_in 0 pwl(0 0 2u 0 2.0002u {vdd})

xbpd pd pd_in dvdd 0 sg13g2_buf_2
xbbo boost boost_in dvdd 0 sg13g2_buf_2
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
xbc0 code0 sel_in dvdd 0 sg13g2_buf_2
xbc1 code1 code_in dvdd 0 sg13g2_buf_2
xbc2 code2 code_in dvdd 0 sg13g2_buf_2
xbc3 code3 code_in dvdd 0 sg13g2_buf_2
xbc4 code4 code_in dvdd 0 sg13g2_buf_2
xbc5 code5 code_in dvdd 0 sg13g2_buf_2
xbset set set_in dvdd 0 sg13g2_buf_2
xbstop stop code_in dvdd 0 sg13g2_buf_2

xbias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 0 dac

* The steering block as the load, bit 0 selected and Set high from the wake,
* so bit 0 runs into a 0.6 V node and the rest into the dump. In power-down
* Set is low and the block opens both switches of every bit, which leaves
* the drains floating. The node sits at avdd there, as on chip.
xsteer code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd vc_lo vc_hi
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd 0 steer
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 node avdd 0 cascodes
vd0 node 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0.6)

* comparator tail as the vbp load
xtail tail vbp avdd avdd sg13_lv_pmos w=8u l=1u
rtail tail 0 10k

.control
save i(vd0) i(vdd) i(vmref)
tran 1n 4u 0 1n
let i0 = -i(vd0)
let isupply = -i(vdd) - i(vmref) - i(vd0)

let ipd = -1e30
let ifinal = -1e30
meas tran ipd avg isupply from=1.5u to=1.95u
meas tran ifinal avg i0 from=3.8u to=4u

let err = abs(i0 / ifinal - 1)
let twake = -1e30
let err300 = -1e30
meas tran twake when err=1e-3 cross=last from=2u to=3.8u
meas tran err300 find err at=2.3u

if twake > 0
  let value = (twake - 2u) * 1e9
  echo "wake_settle_ns = $&value"
end
if err300 > -1e29
  let value = err300 * 100
  echo "wake_error_pct = $&value"
end
if ipd > -1e29
  let value = ipd * 1e6
  echo "pd_current_ua = $&value"
end
if ifinal > 0
  let value = ifinal * 1e6
  echo "i_lsb_ua = $&value"
end
.endc
.end
