* Dertic timing capacitor and reset switch

.subckt tcap node set avdd avss
* Timing capacitor, 150 fF at 1.5 fF/um2. The comparator's 650 fF lead
* capacitor, the cascode and switch junctions and the drawn node wiring
* (about 0.4 pF in the extracted core) bring the node to about 1.2 pF.
xct node avss cap_cmim w=10u l=10u

* reset switch: recharges 0.8 V on 1.2 pF well inside the 35 ns minimum Set low,
* and short enough width that its leakage at ff_hot stays under 1 nA
xmp node set avdd avdd sg13_lv_pmos w=1u l=0.13u
.ends tcap
