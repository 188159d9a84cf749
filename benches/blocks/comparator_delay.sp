* comparator_delay: comparator and pulse_nor on the real timing node
.include spice/tcap.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/pulse_nor.spice

* supplies, the comparator and pulse_nor on their own sources for current
vdd avdd 0 {vdd}
vcmp acmp 0 {vdd}
vnor anor 0 {vdd}
vdig dvdd 0 {vdd}

* digital stimulus: power-down until 300 ns, then code 1 twice, codes 2 and 4,
* code 8 with a recharge while set is still high, codes 16, 32 and 1023.
* Set stays high 800 ns at code 1 because the crossing comes near 600 ns
* at ff_hot.
vpdin pd_in 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vpdbin pd_b_in 0 pwl(0 0 300n 0 300.1n {vdd})
vsetin set_in 0 pwl(0 0
+ 700n 0 700.1n {vdd} 1500n {vdd} 1500.1n 0
+ 1600n 0 1600.1n {vdd} 2400n {vdd} 2400.1n 0
+ 2500n 0 2500.1n {vdd} 2900n {vdd} 2900.1n 0
+ 3000n 0 3000.1n {vdd} 3220n {vdd} 3220.1n 0
+ 3320n 0 3320.1n {vdd} 3620n {vdd} 3620.1n 0
+ 3720n 0 3720.1n {vdd} 3790n {vdd} 3790.1n 0
+ 3890n 0 3890.1n {vdd} 3940n {vdd} 3940.1n 0
+ 4040n 0 4040.1n {vdd} 4080n {vdd} 4080.1n 0)
vfillin fill_in 0 pwl(0 {vdd} 3480n {vdd} 3480.1n 0 3530n 0 3530.1n {vdd})

xbpd pd pd_in dvdd 0 sg13g2_buf_2
xbpdb pd_b pd_b_in dvdd 0 sg13g2_buf_2
xbset set set_in dvdd 0 sg13g2_buf_2
xbsw set_switch set_in dvdd 0 sg13g2_buf_2
xinvsw set_dump set_switch dvdd 0 sg13g2_inv_1
xbfill fill_b fill_in dvdd 0 sg13g2_buf_2

* comparator bias: the bias block's 10 uA diode, pulled to avdd in power-down
ibias vbp 0 pwl(0 0 300n 0 310n 10u)
xmdiode vbp vbp avdd avdd sg13_lv_pmos w=2u l=1u
xmbiasoff vbp pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u

* blocks under test
xtcap node set avdd 0 tcap
xdiv vth pd avdd 0 divider
xcmp node vth vbp set pd stop acmp 0 comparator
xnor set stop pulse anor 0 pulse_nor

* loads: steering switch drains on the node, steering logic on stop,
* the amplifier's pull-down switch gate on pulse (12.5u x 2u at 8.2 fF/um2)
cnode node 0 100f
xmstopload 0 stop 0 0 sg13_lv_nmos w=6.5u l=0.13u

* Wiring of the drawn core, rounded from its extraction, so this schematic
* bench sees the lag that the slope lead is sized to cancel
cwnode node 0 160f
cwvth vth 0 28f
cwstop stop 0 13f
cwtail xcmp.tail 0 22f
cwmirror xcmp.mirror 0 21f
cwfirst xcmp.first 0 13f
cwpgate xcmp.pgate 0 6f
cwsense xcmp.sense 0 6f
cwsenseb xcmp.sense_b 0 5f
cwdecide xcmp.decide 0 8f
cwsetb xcmp.set_b 0 8f
cwstopb xcmp.stop_b 0 6f
cwpull xcmp.pull 0 7f
xmpulseload 0 pulse 0 0 sg13_lv_nmos w=12.5u l=2u

* DAC stand-in, 1.84 uA per code, steered to the node while set is high
iramp ramp 0 pwl(0 1.84u 2450n 1.84u 2451n 3.68u 2950n 3.68u 2951n 7.36u
+ 3270n 7.36u 3271n 14.72u 3670n 14.72u 3671n 29.44u 3840n 29.44u 3841n 58.88u
+ 3990n 58.88u 3991n 1.8823m)
xmsteer node set_switch ramp 0 sg13_lv_nmos w=40u l=0.13u
xmdump avdd set_dump ramp 0 sg13_lv_nmos w=40u l=0.13u

* bench recharge of the node while set is high, to test the latch
xmfill node fill_b avdd avdd sg13_lv_pmos w=4u l=0.13u

.control
save v(node) v(vth) v(stop) v(pulse) v(avdd) v(acmp) v(xcmp.tail) i(vcmp) i(vnor)
tran 0.5n 4120n
let half = v(avdd)[0] / 2
let overdrive = v(node) - v(vth)

* delays from the crossing to stop. The trim takes out whatever scales with
* 1/code, so net_c32 (delay at code 32 less a 32nd of the code-1 delay) is the
* part that counts against short codes.
meas tran tc1a trig overdrive val=0 fall=1 td=700n targ v(stop) val=$&half rise=1 td=700n
meas tran tc1b trig overdrive val=0 fall=1 td=1600n targ v(stop) val=$&half rise=1 td=1600n
meas tran tc2 trig overdrive val=0 fall=1 td=2500n targ v(stop) val=$&half rise=1 td=2500n
meas tran tc4 trig overdrive val=0 fall=1 td=3000n targ v(stop) val=$&half rise=1 td=3000n
meas tran tc8 trig overdrive val=0 fall=1 td=3320n targ v(stop) val=$&half rise=1 td=3320n
meas tran tc16 trig overdrive val=0 fall=1 td=3720n targ v(stop) val=$&half rise=1 td=3720n
meas tran tc32 trig overdrive val=0 fall=1 td=3890n targ v(stop) val=$&half rise=1 td=3890n
meas tran tc1023 trig overdrive val=0 fall=1 td=4040n targ v(stop) val=$&half rise=1 td=4040n

* tail headroom at the first code-1 crossing
meas tran tailv find v(xcmp.tail) when overdrive=0 fall=1 td=700n

* code-1023 pulse
meas tran w1023 trig v(pulse) val=$&half rise=1 td=4035n targ v(pulse) val=$&half fall=1 td=4035n
meas tran top1023 max v(pulse) from=4035n to=4080n

* held decision and currents
meas tran stoplow min v(stop) from=3440n to=3615n
meas tran idle avg i(vcmp) from=500n to=650n
meas tran pdcmp avg i(vcmp) from=150n to=300n
meas tran pdnor avg i(vnor) from=150n to=300n

let delay_c1 = tc1a * 1e12
let delay_c2 = tc2 * 1e12
let delay_c4 = tc4 * 1e12
let delay_c8 = tc8 * 1e12
let delay_c16 = tc16 * 1e12
let delay_c32 = tc32 * 1e12
let delay_c1023 = tc1023 * 1e12
let net_c32 = (tc32 - tc1a / 32) * 1e12
let width = w1023 * 1e9
let peak = 100 * top1023 / v(avdd)[0]
let repeat = abs(tc1b - tc1a) * 1e12
let tail_vds = v(acmp)[0] - tailv
let idle_current = -idle * 1e6
let pd_current = -(pdcmp + pdnor) * 1e6
echo delay_c1_ps = $&delay_c1
echo delay_c2_ps = $&delay_c2
echo delay_c4_ps = $&delay_c4
echo delay_c8_ps = $&delay_c8
echo delay_c16_ps = $&delay_c16
echo delay_c32_ps = $&delay_c32
echo delay_c1023_ps = $&delay_c1023
echo net_c32_ps = $&net_c32
echo width_c1023_ns = $&width
echo peak_c1023_pct = $&peak
echo repeat_c1_ps = $&repeat
echo tail_vds_v = $&tail_vds
echo idle_ua = $&idle_current
echo stop_min_v = $&stoplow
echo pd_current_ua = $&pd_current
.endc
.end
