* Dertic bit steering between timing node and dump

.subckt steer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd node avdd avss
* enable: set high and stop low, NOR of set_b and stop
* drives ten NAND inputs (about 30 fF)
xmsbp setb set avdd avdd sg13_lv_pmos w=2u l=0.13u
xmsbn setb set avss avss sg13_lv_nmos w=1u l=0.13u
xmep1 enx setb avdd avdd sg13_lv_pmos w=6u l=0.13u
xmep2 en stop enx avdd sg13_lv_pmos w=6u l=0.13u
xmen1 en setb avss avss sg13_lv_nmos w=1.5u l=0.13u
xmen2 en stop avss avss sg13_lv_nmos w=1.5u l=0.13u
cwen en avss 15f

* Node switches at about 30 uA/um, so a bit's drain sits near 0.5 V until
* the node comes down to it. Wider switches would hold it higher, and the
* drain's own capacitance then feeds the bit for longer at the end of the
* ramp, which shortens the pulse in proportion to the code.
xb0 d0 code0 en pd node avdd avss steer_bit wsw=0.5u wdrv=0.5u
xb1 d1 code1 en pd node avdd avss steer_bit wsw=0.5u wdrv=0.5u
xb2 d2 code2 en pd node avdd avss steer_bit wsw=0.5u wdrv=0.5u
xb3 d3 code3 en pd node avdd avss steer_bit wsw=0.5u wdrv=0.5u
xb4 d4 code4 en pd node avdd avss steer_bit wsw=1u wdrv=0.5u
xb5 d5 code5 en pd node avdd avss steer_bit wsw=2u wdrv=0.5u
xb6 d6 code6 en pd node avdd avss steer_bit wsw=4u wdrv=1u
xb7 d7 code7 en pd node avdd avss steer_bit wsw=8u wdrv=1u
xb8 d8 code8 en pd node avdd avss steer_bit wsw=16u wdrv=2u
xb9 d9 code9 en pd node avdd avss steer_bit wsw=32u wdrv=4u

* trunk of the timing node along the ten switches
cwnode node avss 20f
.ends steer

.subckt steer_bit d code en pd node avdd avss wsw=0.5u wdrv=0.5u
* NAND of code and enable
xmnp1 nsel code avdd avdd sg13_lv_pmos w={2*wdrv} l=0.13u
xmnp2 nsel en avdd avdd sg13_lv_pmos w={2*wdrv} l=0.13u
xmnn1 nsel code mid avss sg13_lv_nmos w={2*wdrv} l=0.13u
xmnn2 mid en avss avss sg13_lv_nmos w={2*wdrv} l=0.13u

* node switch gate
xmip sel nsel avdd avdd sg13_lv_pmos w={2*wdrv} l=0.13u
xmin sel nsel avss avss sg13_lv_nmos w={wdrv} l=0.13u

* Dump switch gate, NOR of sel and pd. It follows sel one gate later, so the
* dump lets go only after the node switch has closed. In power-down both
* switches open, which keeps the idle DAC bits from leaking into avdd.
xmdp1 dmid sel avdd avdd sg13_lv_pmos w={4*wdrv} l=0.13u
xmdp2 dump pd dmid avdd sg13_lv_pmos w={4*wdrv} l=0.13u
xmdn1 dump sel avss avss sg13_lv_nmos w={wdrv} l=0.13u
xmdn2 dump pd avss avss sg13_lv_nmos w={wdrv} l=0.13u

* an unselected bit keeps its dump switch on, so the node switch sees avdd on
* its far side and leaks nothing out of the node
xmdump avdd dump d avss sg13_lv_nmos w={wsw} l=0.13u
xmnode node sel d avss sg13_lv_nmos w={wsw} l=0.13u
.ends steer_bit
