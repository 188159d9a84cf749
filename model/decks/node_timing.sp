* Dertic model: node slope, comparator delay and set path, steering, core and
* output gate with the DAC's bits as bench currents
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias lines at their levels from the DC run
vvc_lo vc_lo 0 @VC_LO@
vvc_hi vc_hi 0 @VC_HI@
vvbp vbp 0 @VBP@

* DAC stand-in: each of bits 0 to 5 at its own current from the DC run
@BIT_CURRENTS@

* logic inputs through kit buffers, as in the fixture
vpd pd 0 0
vsetin set_src 0 pwl(@SET_PWL@)
rset set_src set_in 10k
cset set_in 0 10f
xbset set set_in dvdd 0 sg13g2_buf_2
@CODE_SOURCES@

xsteer code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd vc_lo vc_hi
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd 0 steer
xcore s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 set pd vbp stop avdd 0 core
xpulse set stop pulse avdd 0 pulse_nor

* estimated wires of the generator's top level, and the amplifier's switch gate
cws0 s0 0 10f
cws1 s1 0 10f
cws2 s2 0 12f
cws3 s3 0 12f
cws4 s4 0 14f
cws5 s5 0 14f
cwgn0 gn0 0 5f
cwgn1 gn1 0 5f
cwgn2 gn2 0 5f
cwgn3 gn3 0 5f
cwgn4 gn4 0 5f
cwgn5 gn5 0 5f
cwgd0 gd0 0 5f
cwgd1 gd1 0 5f
cwgd2 gd2 0 5f
cwgd3 gd3 0 5f
cwgd4 gd4 0 5f
cwgd5 gd5 0 5f
cwstop stop 0 5f
cwset set 0 10f
xmload 0 pulse 0 0 sg13_lv_nmos w=10u l=2.5u

.control
save v(avdd) v(set) v(pulse) v(xcore.node) v(xcore.vth)
tran 10p @STOP_TIME@ 0 0.2n
let half = v(avdd)[0] / 2
let upper = v(avdd)[0] - @UPPER_DROP@
let overdrive = v(xcore.node) - v(xcore.vth)
let supply_v = v(avdd)[0]
echo supply_v = $&supply_v
@MEASURES@
.endc
.end
