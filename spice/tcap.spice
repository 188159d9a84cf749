* Dertic timing capacitor and reset switch

.subckt tcap node set avdd avss
* timing capacitor, 0.62 pF at 1.5 fF/um2; with the comparator's 380 fF lead
* capacitor and the switch junctions the node holds about 1.15 pF
xct node avss cap_cmim w=20.25u l=20.25u

* reset switch: recharges 0.8 V on 1.15 pF well inside the 35 ns minimum Set low,
* and short enough width that its leakage at ff_hot stays under 1 nA
xmp node set avdd avdd sg13_lv_pmos w=1u l=0.13u
.ends tcap
