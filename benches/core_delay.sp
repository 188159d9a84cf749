* core_delay: comparator delay in the drawn core at 1 and 32 LSB
.include spice/tcap.spice
.include spice/cascodes.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/core.spice

vdd avdd 0 {vdd}
vdig dvdd 0 {dvdd}

* Awake from 100 ns, a code-1 pulse at 300 ns and a code-32 pulse at 1600 ns.
* Set stays high 1200 ns at code 1 so that the crossing falls inside it with
* the node up to 60% above its design value.
vpdin pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vsetin set_in 0 pwl(0 0 300n 0 300.1n {vdd} 1500n {vdd} 1500.1n 0
+ 1600n 0 1600.1n {vdd} 1660n {vdd} 1660.1n 0)
xbpd pd pd_in dvdd 0 sg13g2_buf_2
xbset set set_in dvdd 0 sg13g2_buf_2

* comparator bias: the bias block's 10 uA diode
ibias vbp 0 10u
xmdiode vbp vbp avdd avdd sg13_lv_pmos w=2u l=1u

* Bit 0 (1.84 uA) feeds the node until 1550 ns and bit 5 (32 LSB) after it.
* Each bit's other cascode takes it to the dump meanwhile, so the sources
* never leave saturation.
vgn0 gn0 0 pwl(0 0.8 1550n 0.8 1550.5n 0)
vgd0 gd0 0 pwl(0 0 1550n 0 1550.5n 0.8)
vgn5 gn5 0 pwl(0 0 1550n 0 1550.5n 0.8)
vgd5 gd5 0 pwl(0 0.8 1550n 0.8 1550.5n 0)
iref avdd reference 1.84u
xmreference reference reference 0 0 sg13_lv_nmos w=2u l=2u
xmbit0 s0 reference 0 0 sg13_lv_nmos w=2u l=2u
xmbit5 s5 reference 0 0 sg13_lv_nmos w=2u l=2u m=32

* Bits that stay off have their sources parked at 0.3 V, as a DAC source
* would hold them. With the sources at avss the wide node cascodes leak
* about 10 uA at ff_hot.
vpark park 0 0.3
xcore s0 park park park park s5 park park park park gn0 0 0 0 0 gn5 0 0 0 0
+ gd0 0 0 0 0 gd5 0 0 0 0 set pd vbp stop avdd 0 core

* stop drives the steering logic and pulse_nor
xmstopload 0 stop 0 0 sg13_lv_nmos w=6.5u l=0.13u
cstopwire stop 0 5f

.control
save v(xcore.node) v(xcore.vth) v(stop) v(avdd)
tran 0.5n 1680n
let half = v(avdd)[0] / 2
let overdrive = v(xcore.node) - v(xcore.vth)

* Each crossing must fall inside its own Set pulse, or the figures are
* left out and the row fails.
meas tran cross1 when overdrive=0 fall=1 td=300n
meas tran cross32 when overdrive=0 fall=1 td=1600n
meas tran tc1 trig overdrive val=0 fall=1 td=300n targ v(stop) val=$&half rise=1 td=300n
meas tran tc32 trig overdrive val=0 fall=1 td=1600n targ v(stop) val=$&half rise=1 td=1600n
let inside = (cross1 lt 1.5e-6) * (cross32 lt 1.66e-6)
if inside
  let delay_c1 = tc1 * 1e12
  let delay_c32 = tc32 * 1e12
  let net_c32 = (tc32 - tc1 / 32) * 1e12
  echo delay_c1_ps = $&delay_c1
  echo delay_c32_ps = $&delay_c32
  echo net_c32_ps = $&net_c32
end
.endc
.end
