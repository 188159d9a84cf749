* Dertic model: bit currents into a held timing node, bias, DAC, steering and core
.include @HEADER@
.include @NETLIST@

vavdd avdd 0 {vdd}
iiref 0 iref dc 50u
rref iref 0 1meg

* awake, set high, the steering's stop held low
vpd pd 0 0
vboost boost 0 0
vset set 0 {vdd}
vstop stop 0 0
@TRIM_SOURCES@
@CODE_SOURCES@

xbias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 0 dac
xsteer code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd vc_lo vc_hi
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd 0 steer
xcore s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 set pd vbp stop_core avdd 0 core

* the node held by a bench source, which takes every selected bit's current
vnode xcore.node 0 {vdd}

.control
set wr_singlescale
op
let vth_v = v(xcore.vth)
let vc_lo_v = v(vc_lo)
let vc_hi_v = v(vc_hi)
let vbp_v = v(vbp)
echo vth_v = $&vth_v
echo vc_lo_v = $&vc_lo_v
echo vc_hi_v = $&vc_hi_v
echo vbp_v = $&vbp_v
@SWEEPS@
.endc
.end
