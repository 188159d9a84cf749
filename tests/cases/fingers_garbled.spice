* a finger whose drain area has no number
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=big pd=1u as=0.2p ps=2u w=0.3u l=0.5u pre_layout=0
.ends cell
