* Dertic code-1 jitter, an estimate from .noise at the threshold crossing.
* ngspice has no periodic noise analysis, so the estimate adds three parts:
* the comparator and divider noise at the first stage's output from 1 MHz
* (a 500 ns ramp) to 10 GHz, referred to the node by the gain at 1 MHz; the bit-0 current noise integrated on the
* node over the 500 ns ramp; and the kT/C left on the node by the reset
* switch. Their sum over the code-1 slope gives the rms jitter.
* ngspice's KLU solver has no .noise, so this deck takes the sparse solver.
.options sparse
.include spice/bias.spice
.include spice/dac.spice
.include spice/cascodes.spice
.include spice/divider.spice
.include spice/comparator.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 100f

* trim 32, awake, set high
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xblow low low_in dvdd 0 sg13g2_buf_2
xbhigh high high_in dvdd 0 sg13g2_buf_2

xbias iref low low low low low low low high high vg_lo vc_lo vg_hi vc_hi vbp avdd 0 bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 0 0 0 0 0 dac
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
+ vc_lo 0 0 0 0 0 0 0 0 0 0 vc_lo vc_lo vc_lo vc_lo vc_lo 0 0 0 0 d0 avdd 0 cascodes

* bit 0 into a 0 V sense source at a node-like 0.6 V, read out as a voltage
vbit0 d0 bit0 0
vbias0 bit0 0 0.6
hsense isense 0 vbit0 1

* comparator at its trip point, driven from a node source
xdivider vth low avdd 0 divider
xcomparator node vth vbp high low stop avdd 0 comparator
vnode node 0 dc 0.4 ac 1
cnode node 0 1.15p
xsteerload 0 stop 0 0 sg13_lv_nmos w=6.5u l=0.13u

* simulation temperature in kelvin, for kT/C
btemperature kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1meg

.control
save all
op
let lsb = -i(vbit0)
let threshold = v(vth)
let kelvin = v(kelvin)
let swing = v(avdd) - v(vth)
set trip = "$&threshold"
alter vnode dc = $trip

* comparator and divider: noise at the first stage's output over the band,
* referred to the node by the gain at 1 MHz
noise v(xcomparator.first) vnode dec 20 1meg 10g
setplot noise1
let first2 = integ(onoise_spectrum^2)
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let comparator_v2 = first2[length(first2) - 1] / gain^2

* bit-0 current noise, weighted by the integration over the ramp
noise v(isense) vnode dec 20 1k 10g
setplot noise3
let ramp = 500n
let weight = (sin(pi * frequency * ramp) / (pi * frequency))^2
let charge2 = integ(onoise_spectrum^2 * weight)
let node_cap = op1.lsb * ramp / op1.swing
let current_v2 = charge2[length(charge2) - 1] / node_cap^2

let reset_v2 = 1.380649e-23 * op1.kelvin / node_cap
let slope = op1.swing / ramp
let comparator_uv = sqrt(noise1.comparator_v2) * 1e6
let current_uv = sqrt(current_v2) * 1e6
let reset_uv = sqrt(reset_v2) * 1e6
let rms_ps = sqrt(noise1.comparator_v2 + current_v2 + reset_v2) / slope * 1e12
print comparator_uv current_uv reset_uv rms_ps
.endc
.end
