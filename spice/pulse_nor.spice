* Dertic output pulse gate

.subckt pulse_nor set stop pulse avdd avss
* Set path with a matched delay. The pulse rises from set through five
* inverters, so it starts with the discharge and the comparator's remaining
* lag is taken out of every code alike. The first four run at l=0.2u, which
* puts code 32 after trim about as far long at ss_cold as short at ss_hot.
xmsd1n setd1 set avss avss sg13_lv_nmos w=0.5u l=0.2u
xmsd1p setd1 set avdd avdd sg13_lv_pmos w=1u l=0.2u
xmsd2n setd2 setd1 avss avss sg13_lv_nmos w=0.5u l=0.2u
xmsd2p setd2 setd1 avdd avdd sg13_lv_pmos w=1u l=0.2u
xmsd3n setd3 setd2 avss avss sg13_lv_nmos w=0.5u l=0.2u
xmsd3p setd3 setd2 avdd avdd sg13_lv_pmos w=1u l=0.2u
xmsd4n setd4 setd3 avss avss sg13_lv_nmos w=0.5u l=0.2u
xmsd4p setd4 setd3 avdd avdd sg13_lv_pmos w=1u l=0.2u
xmsetn set_b setd4 avss avss sg13_lv_nmos w=1u l=0.13u
xmsetp set_b setd4 avdd avdd sg13_lv_pmos w=2u l=0.13u

* Undelayed set_b. It holds the output low as soon as Set falls, because
* stop clears from the comparator's own Set inverter while set_b above is
* still low for the length of the chain.
xmsetfn set_fast_b set avss avss sg13_lv_nmos w=0.5u l=0.13u
xmsetfp set_fast_b set avdd avdd sg13_lv_pmos w=1u l=0.13u

* NOR of set_fast_b, stop and set_b, kept small so stop sees about 10 fF.
* The delayed set_b switches last on a rising edge, so it sits next to the
* output.
xmnorp1 norfast set_fast_b avdd avdd sg13_lv_pmos w=6u l=0.13u
xmnorp2 norpull stop norfast avdd sg13_lv_pmos w=6u l=0.13u
xmnorp3 nor_out set_b norpull avdd sg13_lv_pmos w=6u l=0.13u
xmnorn1 nor_out set_b avss avss sg13_lv_nmos w=1u l=0.13u
xmnorn2 nor_out stop avss avss sg13_lv_nmos w=1u l=0.13u
xmnorn3 nor_out set_fast_b avss avss sg13_lv_nmos w=1u l=0.13u

* driver to the 200 fF switch gate, two inverters tapered by about 4
xmdrv1n drive_b nor_out avss avss sg13_lv_nmos w=2u l=0.13u
xmdrv1p drive_b nor_out avdd avdd sg13_lv_pmos w=4u l=0.13u
xmdrv2n pulse drive_b avss avss sg13_lv_nmos w=8u l=0.13u
xmdrv2p pulse drive_b avdd avdd sg13_lv_pmos w=16u l=0.13u

* estimated wire load to the amplifier's switch
cwire pulse avss 5f
.ends pulse_nor
