* Dertic one-third-supply divider

.subckt divider vth pd avdd avss
* power-down switch on top, so the tap falls to avss in power-down
xmp top pd avdd avdd sg13_lv_pmos w=2u l=0.13u

* three equal 60 kOhm units (230 squares at 260 Ohm/sq), 6.7 uA at 1.2 V
xr2 top mid avss rppd w=0.5u l=115u b=0
xr1 mid vth avss rppd w=0.5u l=115u b=0
xr0 vth avss avss rppd w=0.5u l=115u b=0

* dummies, ends tied
xrd0 avss avss avss rppd w=0.5u l=115u b=0
xrd1 avss avss avss rppd w=0.5u l=115u b=0

* tap decoupling: 0.49 pF against 40 kOhm gives 20 ns, so the tap settles
* well inside the 300 ns wake
xcd vth avss cap_cmim w=18u l=18u
.ends divider
