* Dertic steering leakage: node current with bits 1 to 9 unselected, against bit 0
.include spice/bias.spice
.include spice/dac.spice
.include spice/steer.spice
.include spice/cascodes.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 100f

* logic levels through kit buffers: trim 32, set high, stop low
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xbhigh high high_in dvdd 0 sg13g2_buf_2
xblow low low_in dvdd 0 sg13g2_buf_2
vcode0 code0_in 0 dc {vdd}
xbcode0 code0 code0_in dvdd 0 sg13g2_buf_2

xbias iref low low low low low low low high hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 0 dac
xsteer code0 low low low low low low low low low high low low vc_lo vc_hi
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd 0 steer
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 node avdd 0 cascodes
xcmpload vbp avdd avdd avdd sg13_lv_pmos w=2u l=1u

* timing node held by the sweep source
vnode node 0 dc 0.8

.control
save vnode#branch v(avdd)
op
let vdd_top = v(avdd)
set top = "$&vdd_top"
dc vnode 0.44 $top 0.02
let lsb_amps = vecmin(-vnode#branch)
set lsb = "$&lsb_amps"
alter vcode0 dc = 0
dc vnode 0.44 $top 0.02
let leak_na = vecmax(abs(vnode#branch)) * 1e9
let lsb_ua = $lsb * 1e6
let leak_pct = leak_na / lsb_ua / 10
print lsb_ua leak_na leak_pct
.endc
.end
