* gate capacitance of sg13_lv MOS at one corner, from the AC gate current
.lib cornerMOSlv.lib mos_tt

.param lch=1u vgsn=0.5
vdn dn 0 0.6
vgn gn 0 {vgsn} ac 1
xn dn gn 0 0 sg13_lv_nmos w=10u l={lch}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach len 0.13u 0.5u 1u 2u 4u 8u
  alterparam lch = $len
  reset
  ac lin 1 1meg 1meg
  let cgg = -imag(i(vgn)) / (2 * pi * 1e6)
  wrdata cgg_$len cgg
end
.endc
.end
