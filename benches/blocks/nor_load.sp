* nor_load: pulse_nor into the amplifier's 200 fF switch gate
.include spice/pulse_nor.spice

vnor anor 0 {vdd}
vdig dvdd 0 {vdd}

* set rises at 10 ns, stop follows 3 ns later, both clear at 20 ns
vsetin set_in 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vstopin stop_in 0 pwl(0 0 13n 0 13.05n {vdd} 20n {vdd} 20.05n 0)
xbset set set_in dvdd 0 sg13g2_buf_2
xbstop stop stop_in dvdd 0 sg13g2_buf_2

xnor set stop pulse anor 0 pulse_nor

* steering logic on stop, switch gate on pulse (12.5u x 2u at 8.2 fF/um2)
xmstopload 0 stop 0 0 sg13_lv_nmos w=6.5u l=0.13u
xmpulseload 0 pulse 0 0 sg13_lv_nmos w=12.5u l=2u

.control
save v(set) v(stop) v(pulse) v(anor)
tran 2p 30n
let supply = v(anor)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
meas tran trise trig v(pulse) val=$&low rise=1 targ v(pulse) val=$&high rise=1
meas tran tfall trig v(pulse) val=$&high fall=1 targ v(pulse) val=$&low fall=1
meas tran ton trig v(set) val=$&half rise=1 targ v(pulse) val=$&half rise=1
meas tran toff trig v(stop) val=$&half rise=1 targ v(pulse) val=$&half fall=1
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
let set_delay_ps = ton * 1e12
let stop_delay_ps = toff * 1e12
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo set_to_pulse_ps = $&set_delay_ps
echo stop_to_pulse_ps = $&stop_delay_ps
.endc
.end
