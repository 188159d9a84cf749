* gm/ID sweep of sg13_lv MOS at one corner
.lib cornerMOSlv.lib mos_tt

.param lch=1u
vdn dn 0 0.6
vgn gn 0 0.5
xn dn gn 0 0 sg13_lv_nmos w=10u l={lch}

vdp dp 0 0.6
vgp gp 0 0.7
vbp bp 0 1.2
xp dp gp bp bp sg13_lv_pmos w=10u l={lch}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach len 0.13u 0.25u 0.5u 1u 2u 4u 8u
  alterparam lch = $len
  reset
  dc vgn 0.1 1.2 0.01
  let idn = -i(vdn)
  wrdata nmos_$len idn
  dc vgp 1.1 0.0 -0.01
  let idp = i(vdp)
  wrdata pmos_$len idp
end
.endc
.end
