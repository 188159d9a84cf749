* fan-out-of-four inverter delay of sg13_lv MOS at one corner
.lib cornerMOSlv.lib mos_tt

.param wn=1u
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 50p 50p 2n 4n)
xdrv in a vdd 0 inverter wn={wn}
xdut a y vdd 0 inverter wn={wn}
xld1 y z1 vdd 0 inverter wn={4*wn}
xld2 z1 z2 vdd 0 inverter wn={4*wn}

.subckt inverter in out vdd vss wn=1u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xmp out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u
.ends inverter

.control
set num_threads=1
foreach width 0.5u 1u 2u 4u 8u
  alterparam wn = $width
  reset
  tran 1p 6n
  meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  meas tran tplh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
  echo "fo4 wn=$width tphl=$&tphl tplh=$&tplh" >> fo4.txt
end
.endc
.end
