* three fingers of one device, the middle one drawn the other way round, a
* single device, and a capacitor
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.3u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.3u l=0.5u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 a vss cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends cell
