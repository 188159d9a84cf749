* Dertic steering cascodes: per bit, one to the timing node and one to the dump

* One 0.3u/0.5u finger per LSB in every bit, so every bit runs at one current
* density and its source sits at one voltage. The narrow finger keeps the
* drain capacitance that the ten node cascodes add to the timing node near
* 0.16 pF.
.subckt cascodes s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 node avdd avss
xn0 node gn0 s0 avss sg13_lv_nmos w=0.3u l=0.5u ng=1
xd0 avdd gd0 s0 avss sg13_lv_nmos w=0.3u l=0.5u ng=1
xn1 node gn1 s1 avss sg13_lv_nmos w=0.6u l=0.5u ng=2
xd1 avdd gd1 s1 avss sg13_lv_nmos w=0.6u l=0.5u ng=2
xn2 node gn2 s2 avss sg13_lv_nmos w=1.2u l=0.5u ng=4
xd2 avdd gd2 s2 avss sg13_lv_nmos w=1.2u l=0.5u ng=4
xn3 node gn3 s3 avss sg13_lv_nmos w=2.4u l=0.5u ng=8
xd3 avdd gd3 s3 avss sg13_lv_nmos w=2.4u l=0.5u ng=8
xn4 node gn4 s4 avss sg13_lv_nmos w=4.8u l=0.5u ng=16
xd4 avdd gd4 s4 avss sg13_lv_nmos w=4.8u l=0.5u ng=16
xn5 node gn5 s5 avss sg13_lv_nmos w=9.6u l=0.5u ng=32
xd5 avdd gd5 s5 avss sg13_lv_nmos w=9.6u l=0.5u ng=32
xn6 node gn6 s6 avss sg13_lv_nmos w=19.2u l=0.5u ng=64
xd6 avdd gd6 s6 avss sg13_lv_nmos w=19.2u l=0.5u ng=64
xn7 node gn7 s7 avss sg13_lv_nmos w=38.4u l=0.5u ng=128
xd7 avdd gd7 s7 avss sg13_lv_nmos w=38.4u l=0.5u ng=128
xn8 node gn8 s8 avss sg13_lv_nmos w=76.8u l=0.5u ng=256
xd8 avdd gd8 s8 avss sg13_lv_nmos w=76.8u l=0.5u ng=256
xn9 node gn9 s9 avss sg13_lv_nmos w=153.6u l=0.5u ng=512
xd9 avdd gd9 s9 avss sg13_lv_nmos w=153.6u l=0.5u ng=512
.ends cascodes
