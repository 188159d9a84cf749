* Dertic steering logic and low-swing cascode gate drivers

.subckt steer code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd vc_lo vc_hi gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd avss
* enable: set high, stop low, pd low, two gates from set
xmsbn stop_b stop avss avss sg13_lv_nmos w=0.5u l=0.13u
xmsbp stop_b stop avdd avdd sg13_lv_pmos w=1u l=0.13u
xmpbn pd_b pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xmpbp pd_b pd avdd avdd sg13_lv_pmos w=1u l=0.13u
xmenn1 en_b set enm1 avss sg13_lv_nmos w=4u l=0.13u
xmenn2 enm1 stop_b enm2 avss sg13_lv_nmos w=4u l=0.13u
xmenn3 enm2 pd_b avss avss sg13_lv_nmos w=4u l=0.13u
xmenp1 en_b set avdd avdd sg13_lv_pmos w=3u l=0.13u
xmenp2 en_b stop_b avdd avdd sg13_lv_pmos w=3u l=0.13u
xmenp3 en_b pd_b avdd avdd sg13_lv_pmos w=3u l=0.13u

* enable driver, into about 0.2 pF of NAND inputs
xmean en en_b avss avss sg13_lv_nmos w=8u l=0.13u
xmeap en en_b avdd avdd sg13_lv_pmos w=16u l=0.13u

* bits 6 to 9 flow only while their code bit is high and pd is low
xo6n1 off6 code6 o6m avss sg13_lv_nmos w=1u l=0.13u
xo6n2 o6m pd_b avss avss sg13_lv_nmos w=1u l=0.13u
xo6p1 off6 code6 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo6p2 off6 pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xo6in on6 off6 avss avss sg13_lv_nmos w=0.5u l=0.13u
xo6ip on6 off6 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo7n1 off7 code7 o7m avss sg13_lv_nmos w=1u l=0.13u
xo7n2 o7m pd_b avss avss sg13_lv_nmos w=1u l=0.13u
xo7p1 off7 code7 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo7p2 off7 pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xo7in on7 off7 avss avss sg13_lv_nmos w=0.5u l=0.13u
xo7ip on7 off7 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo8n1 off8 code8 o8m avss sg13_lv_nmos w=1u l=0.13u
xo8n2 o8m pd_b avss avss sg13_lv_nmos w=1u l=0.13u
xo8p1 off8 code8 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo8p2 off8 pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xo8in on8 off8 avss avss sg13_lv_nmos w=0.5u l=0.13u
xo8ip on8 off8 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo9n1 off9 code9 o9m avss sg13_lv_nmos w=1u l=0.13u
xo9n2 o9m pd_b avss avss sg13_lv_nmos w=1u l=0.13u
xo9p1 off9 code9 avdd avdd sg13_lv_pmos w=1u l=0.13u
xo9p2 off9 pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xo9in on9 off9 avss avss sg13_lv_nmos w=0.5u l=0.13u
xo9ip on9 off9 avdd avdd sg13_lv_pmos w=1u l=0.13u

* none of bits 6 to 9 on (hi_idle), for the vc_hi line's strong half
xidp1 hi_idle on6 idm1 avdd sg13_lv_pmos w=1u l=0.13u
xidp2 idm1 on7 idm2 avdd sg13_lv_pmos w=1u l=0.13u
xidp3 idm2 on8 idm3 avdd sg13_lv_pmos w=1u l=0.13u
xidp4 idm3 on9 avdd avdd sg13_lv_pmos w=1u l=0.13u
xidn6 hi_idle on6 avss avss sg13_lv_nmos w=0.5u l=0.13u
xidn7 hi_idle on7 avss avss sg13_lv_nmos w=0.5u l=0.13u
xidn8 hi_idle on8 avss avss sg13_lv_nmos w=0.5u l=0.13u
xidn9 hi_idle on9 avss avss sg13_lv_nmos w=0.5u l=0.13u

* Drivers scaled with the cascode gates from bit 3 up, so every bit
* changes over at about the same time after set
xb0 code0 en pd vc_lo avdd gn0 gd0 avdd avss steer_bit s=1
xb1 code1 en pd vc_lo avdd gn1 gd1 avdd avss steer_bit s=1
xb2 code2 en pd vc_lo avdd gn2 gd2 avdd avss steer_bit s=1
xb3 code3 en pd vc_lo avdd gn3 gd3 avdd avss steer_bit s=1
xb4 code4 en pd vc_lo avdd gn4 gd4 avdd avss steer_bit s=2
xb5 code5 en pd vc_lo avdd gn5 gd5 avdd avss steer_bit s=4
xb6 code6 en pd vc_hi vc_hi gn6 gd6 vdd_hi avss steer_bit s=4 split=1
xb7 code7 en pd vc_hi vc_hi gn7 gd7 vdd_hi avss steer_bit s=8 split=1
xb8 code8 en pd vc_hi vc_hi gn8 gd8 vdd_hi avss steer_bit s=16 split=1
xb9 code9 en pd vc_hi vc_hi gn9 gd9 vdd_hi avss steer_bit s=32 split=1

* Logic supply of the bits 6 to 9 drivers, cut in power-down. Their inverters
* leak about 0.3 uA more at ff_hot with the full supply across them. The capacitor
* gives the charge of each Set edge, so the header can stay small.
xhead vdd_hi pd avdd avdd sg13_lv_pmos w=64u l=0.13u ng=8
xchead vdd_hi avss cap_cmim w=36u l=36u

* estimated wire load on en along the ten bits
cwen en avss 15f
.ends steer

.subckt steer_bit code en off vc well gn gd avdd avss s=1 split=0
* With split=1 devices wider than 8 um are drawn as 8 um fingers, because the
* model gives a single wide finger far less current. A 64 um single finger
* left gn9 near 0.56 V for 400 ps at ss_cold.

* selection
xmsp1 nsel code avdd avdd sg13_lv_pmos w={max(1, s/2)*1u} l=0.13u ng={max(1, split*s/16)}
xmsp2 nsel en avdd avdd sg13_lv_pmos w={max(1, s/2)*1u} l=0.13u ng={max(1, split*s/16)}
xmsn1 nsel code sm avss sg13_lv_nmos w={max(1, s/2)*1u} l=0.13u ng={max(1, split*s/16)}
xmsn2 sm en avss avss sg13_lv_nmos w={max(1, s/2)*1u} l=0.13u ng={max(1, split*s/16)}
xmin sel nsel avss avss sg13_lv_nmos w={max(1, s/2)*0.5u} l=0.13u ng={max(1, split*s/32)}
xmip sel nsel avdd avdd sg13_lv_pmos w={max(1, s/2)*1u} l=0.13u ng={max(1, split*s/16)}

* Node cascode gate, vc or avss. The NMOS helper from vc brings it up fast,
* the PMOS finishes at vc. The pull-down waits for the dump gate to come back
* up, so the dump takes the current before the node cascode lets go, and sel
* has turned the helper off long before. The pull-ups sit in a well on the
* port well (vc_hi in bits 6 to 9), so they run without back bias.
xmgnp gn nsel vc well sg13_lv_pmos w={s*2u} l=0.13u ng={max(1, split*s/4)}
xmgnh gn sel vc avss sg13_lv_nmos w={s*2u} l=0.13u ng={max(1, split*s/4)}
xmgnn1 gn nsel gnm avss sg13_lv_nmos w={s*1u} l=0.13u ng={max(1, split*s/8)}
xmgnn2 gnm gd avss avss sg13_lv_nmos w={s*1u} l=0.13u ng={max(1, split*s/8)}

* Power-down holds gn low while gd is at avss. The bias pulls vc to avss in
* power-down, so this and the dump gate's own pull-down load nothing.
xmgnoff gn off avss avss sg13_lv_nmos w=0.5u l=0.13u

* Dump cascode gate, vc while the bit is idle and off is low. vc sits near
* the sum of the two thresholds, so the pair on sel hardly conducts at once.
* An idle bit of 6 to 9 keeps it at vc too, so its drain sits near vc less a
* threshold while the bit's own switch is open. The narrow pull-down lets go
* of the dump after the node cascode conducts. The PMOS alone brings gd back
* slowly, which is acceptable because only the release of gn waits for it.
xmgdp gd sel vc avdd sg13_lv_pmos w={s*4u} l=0.13u ng={max(1, split*s/2)}
xmgdn gd sel avss avss sg13_lv_nmos w={s*0.5u} l=0.13u ng={max(1, split*s/16)}
xmgdoff gd off avss avss sg13_lv_nmos w={s*0.5u} l=0.13u ng={max(1, split*s/16)}
.ends steer_bit
