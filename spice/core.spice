* Dertic core: everything that touches the timing node

.subckt core s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 set pd vbp stop avdd avss
xtcap node set avdd avss tcap
xcascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 node avdd avss cascodes
xdivider vth pd avdd avss divider
xcomparator node vth vbp set pd stop avdd avss comparator
.ends core
