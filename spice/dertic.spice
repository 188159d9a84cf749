* Dertic analog top

.subckt dertic iref pd boost set code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 trim0 trim1 trim2 trim3 trim4 trim5 pulse avdd avss
xbias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd avss bias
xdac vg_lo vg_hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on6 on7 on8 on9 avss dac
xsteer code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set stop pd vc_lo vc_hi
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 on6 on7 on8 on9 hi_idle avdd avss steer
xcore s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9
+ gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 set pd vbp stop avdd avss core
xpulse set stop pulse avdd avss pulse_nor

* estimated wire loads: source wires from the DAC to the core
cws0 s0 avss 10f
cws1 s1 avss 10f
cws2 s2 avss 12f
cws3 s3 avss 12f
cws4 s4 avss 14f
cws5 s5 avss 14f
cws6 s6 avss 16f
cws7 s7 avss 16f
cws8 s8 avss 18f
cws9 s9 avss 20f

* cascode gate wires from the steering block to the core
cwgn0 gn0 avss 5f
cwgn1 gn1 avss 5f
cwgn2 gn2 avss 5f
cwgn3 gn3 avss 5f
cwgn4 gn4 avss 5f
cwgn5 gn5 avss 5f
cwgn6 gn6 avss 8f
cwgn7 gn7 avss 8f
cwgn8 gn8 avss 8f
cwgn9 gn9 avss 8f
cwgd0 gd0 avss 5f
cwgd1 gd1 avss 5f
cwgd2 gd2 avss 5f
cwgd3 gd3 avss 5f
cwgd4 gd4 avss 5f
cwgd5 gd5 avss 5f
cwgd6 gd6 avss 8f
cwgd7 gd7 avss 8f
cwgd8 gd8 avss 8f
cwgd9 gd9 avss 8f

* bias lines across the DAC and steering, vbp, stop and set
cwvg vg_lo avss 20f
cwvgh vg_hi avss 20f
cwvc vc_lo avss 20f
cwvch vc_hi avss 20f
cwvbp vbp avss 10f
cwstop stop avss 5f
cwset set avss 10f
.ends dertic
