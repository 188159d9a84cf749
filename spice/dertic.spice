* Dertic analog top

.subckt dertic iref pd boost set code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 trim0 trim1 trim2 trim3 trim4 trim5 pulse avdd avss
xbias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 vg_lo vc_lo vg_hi vc_hi vbp avdd avss bias
xdac code6 code7 code8 code9 pd vg_lo vc_lo vg_hi vc_hi d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 avdd avss dac
xcore d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 set pd vbp stop avdd avss core
xpulse set stop pulse avdd avss pulse_nor

* estimated wire loads: bit drains from DAC to core, gate lines, stop to the NOR
cwd0 d0 avss 5f
cwd1 d1 avss 5f
cwd2 d2 avss 5f
cwd3 d3 avss 5f
cwd4 d4 avss 5f
cwd5 d5 avss 5f
cwd6 d6 avss 8f
cwd7 d7 avss 8f
cwd8 d8 avss 10f
cwd9 d9 avss 12f
cwvg vg_lo avss 20f
cwvbp vbp avss 10f
cwstop stop avss 5f
cwset set avss 10f
.ends dertic
