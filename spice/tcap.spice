* Dertic timing capacitor and reset switch

.subckt tcap node set avdd avss
* Timing capacitor, 0.52 pF at 1.5 fF/um2. With the comparator's 650 fF
* lead capacitor, the cascode and switch junctions and the drawn node wiring
* the node holds about 1.25 pF, which puts untrimmed code 1 at trim 32 near
* 500 ns at tt.
xct node avss cap_cmim w=18.7u l=18.7u

* reset switch: recharges 0.8 V on 1.2 pF well inside the 35 ns minimum Set low,
* and short enough width that its leakage at ff_hot stays under 1 nA
xmp node set avdd avdd sg13_lv_pmos w=1u l=0.13u
.ends tcap
