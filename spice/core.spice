* Dertic core: everything that touches the timing node

.subckt core d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set pd vbp stop avdd avss
xtcap node set avdd avss tcap
xsteer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd node avdd avss steer
xdivider vth pd avdd avss divider
xcomparator node vth vbp set pd stop avdd avss comparator

* estimated wire loads: node from capacitor to comparator, threshold from divider
cwnode node avss 10f
cwvth vth avss 5f
.ends core
