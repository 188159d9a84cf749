* Dertic 10-bit cascoded current DAC

.subckt dac code6 code7 code8 code9 pd vg_lo vc_lo vg_hi vc_hi d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 avdd avss

* Bits 0 to 5. The unit source is w=5u l=16u (80 um2, gm/ID near 10 at 1.84 uA).
* Bits 0 and 1 are two-in-series composites with four unit areas per LSB,
* so every bit up to bit 2 has a sigma near 0.2% and any code against code 1
* stays under 0.3%. Each bit is its own instance to keep its own mismatch draw.
* The series pairs use 4.98u because at 5u they gave 0.4% more than a
* single device of the same W/L.
xs0a s0m vg_lo avss avss sg13_lv_nmos w=4.98u l=16u m=2
xs0b s0 vg_lo s0m avss sg13_lv_nmos w=4.98u l=16u m=2
xs1a s1m vg_lo avss avss sg13_lv_nmos w=4.98u l=16u m=4
xs1b s1 vg_lo s1m avss sg13_lv_nmos w=4.98u l=16u m=4
xs2 s2 vg_lo avss avss sg13_lv_nmos w=5u l=16u m=4
xs3 s3 vg_lo avss avss sg13_lv_nmos w=5u l=16u m=8
xs4 s4 vg_lo avss avss sg13_lv_nmos w=5u l=16u m=16
xs5 s5 vg_lo avss avss sg13_lv_nmos w=5u l=16u m=32

* Cascodes, 1u/1u per LSB, still in weak inversion for a small Vdsat, and
* l=1u for output resistance (l=0.5u lost 1% between 0.31 and 0.6 V). They
* are kept narrow, in 1u fingers that share drains, because the drain
* capacitance feeds the bit while the node pulls the drain down at the end of
* the ramp, which shortens the pulse in proportion to the code.
xc0 d0 vc_lo s0 avss sg13_lv_nmos w=1u l=1u ng=1
xc1 d1 vc_lo s1 avss sg13_lv_nmos w=2u l=1u ng=2
xc2 d2 vc_lo s2 avss sg13_lv_nmos w=4u l=1u ng=4
xc3 d3 vc_lo s3 avss sg13_lv_nmos w=8u l=1u ng=8
xc4 d4 vc_lo s4 avss sg13_lv_nmos w=16u l=1u ng=16
xc5 d5 vc_lo s5 avss sg13_lv_nmos w=32u l=1u ng=32

* Bits 6 to 9, fingers of 10u/2u per 16 LSB (gm/ID near 10), with less area
* per unit because their matching counts only above code 63
xs6 s6 vg_hi avss avss sg13_lv_nmos w=10u l=2u m=4
xs7 s7 vg_hi avss avss sg13_lv_nmos w=10u l=2u m=8
xs8 s8 vg_hi avss avss sg13_lv_nmos w=10u l=2u m=16
xs9 s9 vg_hi avss avss sg13_lv_nmos w=10u l=2u m=32

* switched cascodes, 20u/0.5u per 16 LSB for a small Vdsat
xc6 d6 cg6 s6 avss sg13_lv_nmos w=20u l=0.5u m=4
xc7 d7 cg7 s7 avss sg13_lv_nmos w=20u l=0.5u m=8
xc8 d8 cg8 s8 avss sg13_lv_nmos w=20u l=0.5u m=16
xc9 d9 cg9 s9 avss sg13_lv_nmos w=20u l=0.5u m=32

* bit enables, on = code and not pd
xi6n code6_b code6 avss avss sg13_lv_nmos w=0.5u l=0.13u
xi6p code6_b code6 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo6na on6 code6_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xo6nb on6 pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xo6pa o6m code6_b avdd avdd sg13_lv_pmos w=2u l=0.13u
xo6pb on6 pd o6m avdd sg13_lv_pmos w=2u l=0.13u
xb6n on6_b on6 avss avss sg13_lv_nmos w=0.5u l=0.13u
xb6p on6_b on6 avdd avdd sg13_lv_pmos w=1u l=0.13u

xi7n code7_b code7 avss avss sg13_lv_nmos w=0.5u l=0.13u
xi7p code7_b code7 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo7na on7 code7_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xo7nb on7 pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xo7pa o7m code7_b avdd avdd sg13_lv_pmos w=2u l=0.13u
xo7pb on7 pd o7m avdd sg13_lv_pmos w=2u l=0.13u
xb7n on7_b on7 avss avss sg13_lv_nmos w=0.5u l=0.13u
xb7p on7_b on7 avdd avdd sg13_lv_pmos w=1u l=0.13u

xi8n code8_b code8 avss avss sg13_lv_nmos w=0.5u l=0.13u
xi8p code8_b code8 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo8na on8 code8_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xo8nb on8 pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xo8pa o8m code8_b avdd avdd sg13_lv_pmos w=2u l=0.13u
xo8pb on8 pd o8m avdd sg13_lv_pmos w=2u l=0.13u
xb8n on8_b on8 avss avss sg13_lv_nmos w=0.5u l=0.13u
xb8p on8_b on8 avdd avdd sg13_lv_pmos w=1u l=0.13u

xi9n code9_b code9 avss avss sg13_lv_nmos w=0.5u l=0.13u
xi9p code9_b code9 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo9na on9 code9_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xo9nb on9 pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xo9pa o9m code9_b avdd avdd sg13_lv_pmos w=2u l=0.13u
xo9pb on9 pd o9m avdd sg13_lv_pmos w=2u l=0.13u
xb9n on9_b on9 avss avss sg13_lv_nmos w=0.5u l=0.13u
xb9p on9_b on9 avdd avdd sg13_lv_pmos w=1u l=0.13u

* cascode gate switches, transmission gate to vc_hi and pull-down to avss
* sized so bit 9 (about 2 pF of cascode gate) switches in a few ns
xg6n cg6 on6 vc_hi avss sg13_lv_nmos w=1u l=0.13u
xg6p cg6 on6_b vc_hi avdd sg13_lv_pmos w=1u l=0.13u
xg6d cg6 on6_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xg7n cg7 on7 vc_hi avss sg13_lv_nmos w=1u l=0.13u
xg7p cg7 on7_b vc_hi avdd sg13_lv_pmos w=1u l=0.13u
xg7d cg7 on7_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xg8n cg8 on8 vc_hi avss sg13_lv_nmos w=2u l=0.13u
xg8p cg8 on8_b vc_hi avdd sg13_lv_pmos w=2u l=0.13u
xg8d cg8 on8_b avss avss sg13_lv_nmos w=1u l=0.13u
xg9n cg9 on9 vc_hi avss sg13_lv_nmos w=4u l=0.13u
xg9p cg9 on9_b vc_hi avdd sg13_lv_pmos w=4u l=0.13u
xg9d cg9 on9_b avss avss sg13_lv_nmos w=2u l=0.13u

* estimated wire load on the lines across the array
cw_vglo vg_lo avss 20f
cw_vclo vc_lo avss 20f
cw_vghi vg_hi avss 20f
cw_vchi vc_hi avss 20f
.ends dac
