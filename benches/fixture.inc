* Dertic testbench fixture: supplies, reference, logic drivers and the switch load
.include spice/bias.spice
.include spice/dac.spice
.include spice/steer.spice
.include spice/cascodes.spice
.include spice/tcap.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/pulse_nor.spice
.include spice/core.spice
.include spice/dertic.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bench reference: 50 uA into iref from 1 MOhm and 100 fF, off in power-down
iiref 0 iref dc 0
rref iref 0 1meg
cref iref 0 100f

* logic inputs: level sources with 10 kOhm and 10 fF of source impedance, so
* their steps reach the kit buffers as 0.1 ns edges
vpd pd_src 0 dc {vdd}
rpd pd_src pd_in 10k
cpd pd_in 0 10f
vboost boost_src 0 dc 0
rboost boost_src boost_in 10k
cboost boost_in 0 10f
vset set_src 0 dc 0
rset set_src set_in 10k
cset set_in 0 10f
xbpd pd pd_in dvdd 0 sg13g2_buf_2
xbboost boost boost_in dvdd 0 sg13g2_buf_2
xbset set set_in dvdd 0 sg13g2_buf_2

vcode0 code0_src 0 dc 0
rcode0 code0_src code0_in 10k
ccode0 code0_in 0 10f
vcode1 code1_src 0 dc 0
rcode1 code1_src code1_in 10k
ccode1 code1_in 0 10f
vcode2 code2_src 0 dc 0
rcode2 code2_src code2_in 10k
ccode2 code2_in 0 10f
vcode3 code3_src 0 dc 0
rcode3 code3_src code3_in 10k
ccode3 code3_in 0 10f
vcode4 code4_src 0 dc 0
rcode4 code4_src code4_in 10k
ccode4 code4_in 0 10f
vcode5 code5_src 0 dc 0
rcode5 code5_src code5_in 10k
ccode5 code5_in 0 10f
vcode6 code6_src 0 dc 0
rcode6 code6_src code6_in 10k
ccode6 code6_in 0 10f
vcode7 code7_src 0 dc 0
rcode7 code7_src code7_in 10k
ccode7 code7_in 0 10f
vcode8 code8_src 0 dc 0
rcode8 code8_src code8_in 10k
ccode8 code8_in 0 10f
vcode9 code9_src 0 dc 0
rcode9 code9_src code9_in 10k
ccode9 code9_in 0 10f
xbcode0 code0 code0_in dvdd 0 sg13g2_buf_2
xbcode1 code1 code1_in dvdd 0 sg13g2_buf_2
xbcode2 code2 code2_in dvdd 0 sg13g2_buf_2
xbcode3 code3 code3_in dvdd 0 sg13g2_buf_2
xbcode4 code4 code4_in dvdd 0 sg13g2_buf_2
xbcode5 code5 code5_in dvdd 0 sg13g2_buf_2
xbcode6 code6 code6_in dvdd 0 sg13g2_buf_2
xbcode7 code7 code7_in dvdd 0 sg13g2_buf_2
xbcode8 code8 code8_in dvdd 0 sg13g2_buf_2
xbcode9 code9 code9_in dvdd 0 sg13g2_buf_2

vtrim0 trim0_src 0 dc 0
rtrim0 trim0_src trim0_in 10k
ctrim0 trim0_in 0 10f
vtrim1 trim1_src 0 dc 0
rtrim1 trim1_src trim1_in 10k
ctrim1 trim1_in 0 10f
vtrim2 trim2_src 0 dc 0
rtrim2 trim2_src trim2_in 10k
ctrim2 trim2_in 0 10f
vtrim3 trim3_src 0 dc 0
rtrim3 trim3_src trim3_in 10k
ctrim3 trim3_in 0 10f
vtrim4 trim4_src 0 dc 0
rtrim4 trim4_src trim4_in 10k
ctrim4 trim4_in 0 10f
vtrim5 trim5_src 0 dc 0
rtrim5 trim5_src trim5_in 10k
ctrim5 trim5_in 0 10f
xbtrim0 trim0 trim0_in dvdd 0 sg13g2_buf_2
xbtrim1 trim1 trim1_in dvdd 0 sg13g2_buf_2
xbtrim2 trim2 trim2_in dvdd 0 sg13g2_buf_2
xbtrim3 trim3 trim3_in dvdd 0 sg13g2_buf_2
xbtrim4 trim4 trim4_in dvdd 0 sg13g2_buf_2
xbtrim5 trim5 trim5_in dvdd 0 sg13g2_buf_2

* generator
xdut iref pd boost set code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 trim0 trim1 trim2 trim3 trim4 trim5 pulse avdd 0 dertic

* amplifier pull-down switch gate, 25 um2 at about 8 fF/um2 gives 200 fF
xmload 0 pulse 0 0 sg13_lv_nmos w=10u l=2.5u
