* Dertic DAC current sources

.subckt dac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 avss

* Bits 0 to 5, unit w=5.5u l=16u (88 um2, gm/ID near 10 at 2.0 uA). The unit
* is 10% wider than the bias replica so the LSB covers the drain capacitance
* that the node cascodes add to the timing node.
* Bits 0 and 1 are two-in-series composites with four unit areas per LSB for
* matching. Each bit is its own instance so it keeps its own mismatch draw.
* The series pairs use 5.48u because the full 5.5u gave about 0.4% more
* current than a single device of the same W/L.
xs0a s0m vg_lo avss avss sg13_lv_nmos w=5.48u l=16u m=2
xs0b s0 vg_lo s0m avss sg13_lv_nmos w=5.48u l=16u m=2
xs1a s1m vg_lo avss avss sg13_lv_nmos w=5.48u l=16u m=4
xs1b s1 vg_lo s1m avss sg13_lv_nmos w=5.48u l=16u m=4
xs2 s2 vg_lo avss avss sg13_lv_nmos w=5.5u l=16u m=4
xs3 s3 vg_lo avss avss sg13_lv_nmos w=5.5u l=16u m=8
xs4 s4 vg_lo avss avss sg13_lv_nmos w=5.5u l=16u m=16
xs5 s5 vg_lo avss avss sg13_lv_nmos w=5.5u l=16u m=32

* Bits 6 to 9, fingers of 11u/2u per 16 LSB, with less area per unit
* because their matching counts only above code 63
xs6 d6 vg_hi avss avss sg13_lv_nmos w=11u l=2u m=4
xs7 d7 vg_hi avss avss sg13_lv_nmos w=11u l=2u m=8
xs8 d8 vg_hi avss avss sg13_lv_nmos w=11u l=2u m=16
xs9 d9 vg_hi avss avss sg13_lv_nmos w=11u l=2u m=32

* Series switches of bits 6 to 9, 2u/0.13u per 16 LSB, about 15 mV in deep
* triode. An idle bit opens its switch instead of its cascodes, so its drain
* floats up under the dump cascode and the node cascode is cut off with
* its source well above its gate. vg_hi itself is never switched.
xw6 s6 on6 d6 avss sg13_lv_nmos w=8u l=0.13u
xw7 s7 on7 d7 avss sg13_lv_nmos w=16u l=0.13u
xw8 s8 on8 d8 avss sg13_lv_nmos w=32u l=0.13u
xw9 s9 on9 d9 avss sg13_lv_nmos w=64u l=0.13u
.ends dac
