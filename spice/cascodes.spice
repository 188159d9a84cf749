* Dertic steering cascodes: per bit, one to the timing node and one to the dump

* One 0.3u/0.5u finger per LSB in bits 0 to 5, for matching at codes 1 to 32.
* Bits 6 to 9 have one 2.4u/0.5u finger per 16 LSB, which keeps the extracted
* core small. They run at twice the density because the gate-drain tunnelling
* of the idle node cascodes goes with their width, about 3 pA per 0.3u at
* 1.32 V, and at 0.3u per LSB it came to 0.15% of the LSB.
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
xn6 node gn6 s6 avss sg13_lv_nmos w=9.6u l=0.5u ng=4
xd6 avdd gd6 s6 avss sg13_lv_nmos w=9.6u l=0.5u ng=4
xn7 node gn7 s7 avss sg13_lv_nmos w=19.2u l=0.5u ng=8
xd7 avdd gd7 s7 avss sg13_lv_nmos w=19.2u l=0.5u ng=8
xn8 node gn8 s8 avss sg13_lv_nmos w=38.4u l=0.5u ng=16
xd8 avdd gd8 s8 avss sg13_lv_nmos w=38.4u l=0.5u ng=16
xn9 node gn9 s9 avss sg13_lv_nmos w=76.8u l=0.5u ng=32
xd9 avdd gd9 s9 avss sg13_lv_nmos w=76.8u l=0.5u ng=32
.ends cascodes
