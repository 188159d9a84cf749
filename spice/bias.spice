* Dertic bias: reference mirror, trim, DAC gate and cascode lines, comparator bias

.subckt bias iref pd boost trim0 trim1 trim2 trim3 trim4 trim5 hi_idle vg_lo vc_lo vg_hi vc_hi vbp avdd avss

* control inverters
xpdn pd_b pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xpdp pd_b pd avdd avdd sg13_lv_pmos w=1u l=0.13u
xbon boost_b boost avss avss sg13_lv_nmos w=0.5u l=0.13u
xbop boost_b boost avdd avdd sg13_lv_pmos w=1u l=0.13u

* Common source of the reference diode, every leg and the vbp mirror, opened
* in power-down so the stack cuts the leg leakage. All of them sit on sref,
* so its drop (about 4 mV at 70 uA) cancels in every ratio.
xsref sref pd_b avss avss sg13_lv_nmos w=20u l=0.13u

* Reference diode, stacked. It is six times the legs, so the trimmed
* reference runs on a sixth of the current. Its fixed part is 6 x 196 units,
* and every trim bit that is low adds six units per weight (below), so the
* diode holds 6 x (259 - trim) units and the legs 200 + trim.
xmr vg_ref vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=1176
* Stack device. It keeps the iref node small, and in power-down it is the path
* by which sref leaks to the grounded iref pin.
xmrc iref iref vg_ref avss sg13_lv_nmos w=0.5u l=2u m=25

* trim bit inverters
xti0n trim0_b trim0 avss avss sg13_lv_nmos w=0.5u l=0.13u
xti0p trim0_b trim0 avdd avdd sg13_lv_pmos w=1u l=0.13u
xti1n trim1_b trim1 avss avss sg13_lv_nmos w=0.5u l=0.13u
xti1p trim1_b trim1 avdd avdd sg13_lv_pmos w=1u l=0.13u
xti2n trim2_b trim2 avss avss sg13_lv_nmos w=0.5u l=0.13u
xti2p trim2_b trim2 avdd avdd sg13_lv_pmos w=1u l=0.13u
xti3n trim3_b trim3 avss avss sg13_lv_nmos w=0.5u l=0.13u
xti3p trim3_b trim3 avdd avdd sg13_lv_pmos w=1u l=0.13u
xti4n trim4_b trim4 avss avss sg13_lv_nmos w=0.5u l=0.13u
xti4p trim4_b trim4 avdd avdd sg13_lv_pmos w=1u l=0.13u
xti5n trim5_b trim5 avss avss sg13_lv_nmos w=0.5u l=0.13u
xti5p trim5_b trim5 avdd avdd sg13_lv_pmos w=1u l=0.13u

* Trim legs. Each bit's units go to vp_t while the bit is high and back into
* the reference diode while it is low, where five more units per weight join
* them, so
*   I_t = 50 uA x (200 + trim) / (6 x (259 - trim)).
* A unit moved changes both sides, which keeps the step near 0.89% of current
* over the whole range (0.76% of width, the bits following the line current
* with an exponent near 0.86) and covers a width ratio of 1.50 from trim 4
* to 59.
* The legs carry no cascode. At 1.08 V and ss the PMOS references sit near
* 0.45 V, too low for a cascoded leg, and a leg drain within 0.3 V of the
* diode's costs only a common error that the trim removes.
* Drain switches of the legs and the boost legs, at one density, open in
* power-down. They cut the leak from vp_t and vp_b into sref, which charges
* the wide diode's node for microseconds after power-down. They are wide
* because a drop of 30 mV or more moved vp_b off vp_t by a millivolt.
xlbs vp_t pd_b vp_tl avss sg13_lv_nmos w=16u l=0.13u
xlb vp_tl vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=200
xl0 t0 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=1
xl0on vp_tl trim0 t0 avss sg13_lv_nmos w=1u l=0.13u
xl0off vg_ref trim0_b t0 avss sg13_lv_nmos w=1u l=0.13u
xl1 t1 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=2
xl1on vp_tl trim1 t1 avss sg13_lv_nmos w=1u l=0.13u
xl1off vg_ref trim1_b t1 avss sg13_lv_nmos w=1u l=0.13u
xl2 t2 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=4
xl2on vp_tl trim2 t2 avss sg13_lv_nmos w=1u l=0.13u
xl2off vg_ref trim2_b t2 avss sg13_lv_nmos w=1u l=0.13u
xl3 t3 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=8
xl3on vp_tl trim3 t3 avss sg13_lv_nmos w=1u l=0.13u
xl3off vg_ref trim3_b t3 avss sg13_lv_nmos w=1u l=0.13u
xl4 t4 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=16
xl4on vp_tl trim4 t4 avss sg13_lv_nmos w=1u l=0.13u
xl4off vg_ref trim4_b t4 avss sg13_lv_nmos w=1u l=0.13u
xl5 t5 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=32
xl5on vp_tl trim5 t5 avss sg13_lv_nmos w=1u l=0.13u
xl5off vg_ref trim5_b t5 avss sg13_lv_nmos w=1u l=0.13u

* diode units of the low trim bits
xr0 r0 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=5
xr0on vg_ref trim0_b r0 avss sg13_lv_nmos w=1u l=0.13u
xr1 r1 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=10
xr1on vg_ref trim1_b r1 avss sg13_lv_nmos w=1u l=0.13u
xr2 r2 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=20
xr2on vg_ref trim2_b r2 avss sg13_lv_nmos w=1u l=0.13u
xr3 r3 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=40
xr3on vg_ref trim3_b r3 avss sg13_lv_nmos w=1u l=0.13u
xr4 r4 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=80
xr4on vg_ref trim4_b r4 avss sg13_lv_nmos w=1u l=0.13u
xr5 r5 vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=160
xr5on vg_ref trim5_b r5 avss sg13_lv_nmos w=1u l=0.13u

* Trimmed PMOS reference, about 11 uA at mid-range trim, in fingers of the
* feeds. Three rather than 16/6, because the wide diode runs at a sixth of
* the density of the legs, which then carry about 12% more than the count.
xpt vp_t vp_t avdd avdd sg13_lv_pmos w=2u l=0.5u m=3

* Boost legs, six times the set, so the boost reference runs at the trimmed
* reference's density on 18 fingers. Their gate node follows vg_ref only
* while boost is high and sits at avss otherwise, so the boost reference
* draws nothing between boosts. Closing it dips vg_ref at the start of each
* boost, which the boost itself then settles. The gate switch is wide for
* the six-fold gate.
xkgn vg_ref boost vg_bl avss sg13_lv_nmos w=12u l=0.13u
xkgp vg_ref boost_b vg_bl avdd sg13_lv_pmos w=12u l=0.13u
xkpd vg_bl boost_b avss avss sg13_lv_nmos w=0.3u l=2u
xkbs vp_b pd_b vp_bl avss sg13_lv_nmos w=96u l=0.13u
xkb vp_bl vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=1200
xk0 tb0 vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=6
xk0on vp_bl trim0 tb0 avss sg13_lv_nmos w=6u l=0.13u
xk1 tb1 vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=12
xk1on vp_bl trim1 tb1 avss sg13_lv_nmos w=6u l=0.13u
xk2 tb2 vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=24
xk2on vp_bl trim2 tb2 avss sg13_lv_nmos w=6u l=0.13u
xk3 tb3 vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=48
xk3on vp_bl trim3 tb3 avss sg13_lv_nmos w=6u l=0.13u
xk4 tb4 vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=96
xk4on vp_bl trim4 tb4 avss sg13_lv_nmos w=6u l=0.13u
xk5 tb5 vg_bl sref avss sg13_lv_nmos w=0.5u l=2u m=192
xk5on vp_bl trim5 tb5 avss sg13_lv_nmos w=6u l=0.13u
xpbr vp_b vp_b avdd avdd sg13_lv_pmos w=2u l=0.5u m=18

* bits 0 to 5 line, about 60 uA at trim 32 (1.15 uA/um at l=4u, gm/ID near 11)
* The diode has no cascode, so its boost copy can match it exactly and no
* switched cascode gate sits on vc_lo. Its Vds error against the bits is
* common to every code.
xfl fl_lo vp_t avdd avdd sg13_lv_pmos w=2u l=0.5u m=15
* always on, a fourteenth of the boost switch, so both feeds see the same
* drop (l=0.25u because the 420u copy feed leaks through it in power-down)
xsfl vg_lo avdd fl_lo avss sg13_lv_nmos w=11.4u l=0.25u
xdl vg_lo vg_lo avss avss sg13_lv_nmos w=4u l=4u m=13

* boost copy, fourteen times the diode and its feed
xfb fb_lo vp_b avdd avdd sg13_lv_pmos w=2u l=0.5u m=210
xsfb vgb_lo feed_on fb_lo avss sg13_lv_nmos w=160u l=0.25u
xdb vgb_lo vgb_lo avss avss sg13_lv_nmos w=4u l=4u m=182
xbgn vg_lo tg vgb_lo avss sg13_lv_nmos w=16u l=0.13u
xbgp vg_lo tg_b vgb_lo avdd sg13_lv_pmos w=16u l=0.13u

* The gate to the line closes a while after boost rises (the long pull-up
* below), so the copy first charges on its own feed. It opens with boost
* falling. The pull-up is 10u long because at 4u the copy was still low on
* the six-fold boost reference when the gate closed, and the line took the
* rest of the boost to recover the charge it gave up.
xdlp bdly boost_b avdd avdd sg13_lv_pmos w=0.2u l=10u
xdln bdly boost_b avss avss sg13_lv_nmos w=0.5u l=0.13u
xdlcap avss bdly avss avss sg13_lv_nmos w=2u l=2u
xtgpa tg_b boost avdd avdd sg13_lv_pmos w=1u l=0.13u
xtgpb tg_b bdly avdd avdd sg13_lv_pmos w=1u l=0.13u
xtgna tg_b boost tgm avss sg13_lv_nmos w=1u l=0.13u
xtgnb tgm bdly avss avss sg13_lv_nmos w=1u l=0.13u
xtgin tg tg_b avss avss sg13_lv_nmos w=1u l=0.13u
xtgip tg tg_b avdd avdd sg13_lv_pmos w=2u l=0.13u

* The copy feed closes with boost but opens only after the gate to the line
* has opened (boost or tg), so the copy never sinks from the line unfed.
xfona feed_on_b boost avss avss sg13_lv_nmos w=0.5u l=0.13u
xfonb feed_on_b tg avss avss sg13_lv_nmos w=0.5u l=0.13u
xfopa fon_m boost avdd avdd sg13_lv_pmos w=2u l=0.13u
xfopb feed_on_b tg fon_m avdd sg13_lv_pmos w=2u l=0.13u
xfoin feed_on feed_on_b avss avss sg13_lv_nmos w=2u l=0.13u
xfoip feed_on feed_on_b avdd avdd sg13_lv_pmos w=4u l=0.13u

* Weak pull-down on the copy gate. It overlaps the gate opening for a moment
* at each release, so a strong one would pull charge off the line.
xbpd vgb_lo boost_b avss avss sg13_lv_nmos w=0.3u l=1u

* Cascode line, bits 0 to 5: self-cascode, top at four times the steering
* cascodes' density, bottom in triode. That holds the bit sources near 0.19 V
* at ss_cold, where a node at 0.34 V still leaves source and cascode
* saturated, and near 0.27 V at tt. Eight fingers of about 4 uA, so the line
* takes back within a few ns the cascode gate charge of each Set edge. With
* two, codes 1 to 32 at ss_cold came to 4.3 to 4.9%.
xfcl vc_lo vp_t avdd avdd sg13_lv_pmos w=2u l=0.5u m=8
xvlt vc_lo vc_lo zc_lo avss sg13_lv_nmos w=1.2u l=0.5u
xvlb zc_lo vc_lo avss avss sg13_lv_nmos w=3u l=2u

* vc_lo decoupling, 2.5 pF. It also feeds the node cascode gates of the
* selected bits at each Set edge.
xcvl vc_lo avss cap_cmim w=41u l=41u

* Boost copy of the vc_lo self-cascode at 4 times the current, so it also
* charges the decoupling inside the boost. At wake the bit sources jump and
* drag vc_lo through the cascode gates, and the copy pulls the line back
* while the boost lasts.
xfcb fcb vp_b avdd avdd sg13_lv_pmos w=2u l=0.5u m=32
* wide, so its drop leaves the copy's feed its full current at 1.08 V
xsfcb vcb feed_on_b fcb avdd sg13_lv_pmos w=16u l=0.13u
xvbt vcb vcb zc_b avss sg13_lv_nmos w=0.3u l=0.5u m=16
xvbb zc_b vcb avss avss sg13_lv_nmos w=3u l=2u m=4
xcbn vc_lo tg vcb avss sg13_lv_nmos w=4u l=0.13u
xcbp vc_lo tg_b vcb avdd sg13_lv_pmos w=4u l=0.13u
xcbpd vcb boost_b avss avss sg13_lv_nmos w=0.3u l=1u

* Bits 6 to 9 line. A replica of one bit-0 unit on vg_lo feeds it, so the
* ratio of bit 6 to bit 0 keeps the same geometry on both sides and holds
* over corners. Feeding it from vp_t instead moved that ratio by 24%,
* because the short line diode tracks the 16u bits only loosely.
xrep rp vg_lo avss avss sg13_lv_nmos w=5.5u l=16u
xrepc vp_h vc_lo rp avss sg13_lv_nmos w=0.3u l=0.5u
xph vp_h vp_h avdd avdd sg13_lv_pmos w=4u l=2u
xfh vg_hi vp_h avdd avdd sg13_lv_pmos w=4u l=2u m=8

* Line diode, 8 LSB, half a bit finger under half a cascode finger, so it
* runs near the bits' own density. Bit 6 then stays within about 64 to 67 LSB
* over the corners, against 62.3 to 68.3 with a 4-LSB diode at three times
* the density. Its width (5.8u rather than 5u) was set in simulation for bit
* 6 near 65 LSB, which takes up part of the fixed delay that lengthens
* code 64, because at 5u the narrow-width effect puts bit 6 near 77 LSB.
xdhc vg_hi vc_hi xd_hi avss sg13_lv_nmos w=11.6u l=0.5u
xdh xd_hi vg_hi avss avss sg13_lv_nmos w=6.1u l=2u

* Cascode line, bits 6 to 9: self-cascode on 4 LSB, top at four times the
* steering cascodes' density as on vc_lo, bottom in triode. It holds the
* sources of bits 6 to 9 near 0.23 V from ss_cold to ff_hot.
xfch vc_hi vp_h avdd avdd sg13_lv_pmos w=4u l=2u m=4
xvht vc_hi vc_hi zc_hi avss sg13_lv_nmos w=0.15u l=0.5u
xvhb zc_hi vc_hi avss avss sg13_lv_nmos w=1.5u l=4.3u

* Strong half of the vc_hi line, on while any of bits 6 to 9 is selected
* (hi_idle low). Each pulse of those bits takes about 0.8 pC of cascode gate
* charge from the line, 8 uA at 10 MHz and 16 uA at the 35 ns minimum Set
* low, more than the 4-LSB feed above returns. Seven copies of that pair at
* its density keep the line's level, and the 500 ns hold after a change of
* bits 6 to 9 covers the switch-over. It is off below code 64, so code 8
* does not pay for it.
xhion hi_on hi_idle avss avss sg13_lv_nmos w=0.5u l=0.13u
xhiop hi_on hi_idle avdd avdd sg13_lv_pmos w=1u l=0.13u
xfchs fchs vp_h avdd avdd sg13_lv_pmos w=4u l=2u m=28
xsfchs vc_hi hi_idle fchs avdd sg13_lv_pmos w=4u l=0.13u
xvhts vc_hi vc_hi zc_hs avss sg13_lv_nmos w=0.15u l=0.5u m=7
xvhbs zc_hs vc_hi zs_hs avss sg13_lv_nmos w=1.5u l=4.3u m=7
* wide, so its drop under the triode bottoms leaves the level unmoved
xsvhs zs_hs hi_on avss avss sg13_lv_nmos w=16u l=0.13u

* Boost help for the bits 6 to 9 lines. At wake vp_h cannot move until its
* one-LSB replica runs, so every boost here hangs from vph_b, a boost copy of
* vp_h driven by 32 replicas on the vg_lo and vc_lo boost copies. Their
* cascodes sit on vcb, which is at avss between boosts, because vgb_lo
* floats near 0.2 V on the leakage of its feed and the replicas would draw
* 150 nA in power-down at ff_hot.
xrepb rpb vgb_lo avss avss sg13_lv_nmos w=5.5u l=16u m=32
xrepcb rpc vcb rpb avss sg13_lv_nmos w=0.3u l=0.5u m=32
xphb vph_b vph_b avdd avdd sg13_lv_pmos w=4u l=2u m=32
xphn vp_h tg vph_b avss sg13_lv_nmos w=1u l=0.13u
xphp vp_h tg_b vph_b avdd sg13_lv_pmos w=1u l=0.13u
* The replicas leak about 5 nA/um at ff_hot with their gates at avss, so they
* reach vph_b through a switch that is open between boosts. It is wide
* because the replicas sit near the edge of saturation, and a drop of 0.17 V
* across it set the boost level of vp_h 1 mV high.
xrps vph_b boost rpc avss sg13_lv_nmos w=32u l=0.13u

* vg_hi boost, a diode of its own at eight times the line's feed and diode,
* joined to vg_hi by the same gate as the vg_lo copy. Its cascode takes the
* vc_hi level from dchb, which is up well before the line itself. The copy
* keeps its gate charge when it lets go, because a copy that hung from vg_hi
* by its drain dropped the line by 6 mV as its drain collapsed.
xfhb fhb vph_b avdd avdd sg13_lv_pmos w=4u l=2u m=64
* NMOS, so the feed's drain sits near vg_hi as the line feed's does
xsfhb vgb_hi feed_on fhb avss sg13_lv_nmos w=8u l=0.13u
xdhbc vgb_hi dchb xd_hb avss sg13_lv_nmos w=11.6u l=0.5u m=8
xdhb xd_hb vgb_hi avss avss sg13_lv_nmos w=6.1u l=2u m=8
xhgn vg_hi tg vgb_hi avss sg13_lv_nmos w=8u l=0.13u
xhgp vg_hi tg_b vgb_hi avdd sg13_lv_pmos w=8u l=0.13u
xhpd vgb_hi boost_b avss avss sg13_lv_nmos w=0.3u l=1u

* vc_hi boost. The copy makes the level on a node of its own, from a feed on
* vp_b that is up at once, and a follower drives the 9.6 pF of the line to it
* with up to 150 uA. The bits need vc_hi only within about 100 mV, so the
* copy's feed tracks the LSB only loosely.
xfchb fchb vp_b avdd avdd sg13_lv_pmos w=2u l=0.5u m=4
xsfchb dchb boost_b fchb avdd sg13_lv_pmos w=2u l=0.13u
xvhbt dchb dchb zc_hb avss sg13_lv_nmos w=0.15u l=0.5u m=2
xvhbb zc_hb dchb avss avss sg13_lv_nmos w=1.5u l=4.3u m=2
xdchpd dchb boost_b avss avss sg13_lv_nmos w=0.3u l=1u

* follower: NMOS pair, PMOS mirror, tail on the vg_lo boost copy
xotl otl vgb_lo avss avss sg13_lv_nmos w=4u l=4u m=32
xots otc boost otl avss sg13_lv_nmos w=20u l=0.13u
xop1 otm dchb otc avss sg13_lv_nmos w=20u l=0.5u
xop2 vc_hi vc_hi otc avss sg13_lv_nmos w=20u l=0.5u
xop3 otm otm ots avdd sg13_lv_pmos w=20u l=0.5u
xop4 vc_hi otm ots avdd sg13_lv_pmos w=20u l=0.5u
* supply switch, so the follower leaks only through a stack between boosts
xops ots boost_b avdd avdd sg13_lv_pmos w=20u l=0.25u

* vc_hi decoupling: bit 9 draws about 1 pC when its cascode gate is switched on
xcvh vc_hi avss cap_cmim w=80u l=80u

* Comparator bias, near 5 uA at mid-range trim, into a diode of the same
* 1u/1u as its copy in the comparator, so the comparator sees the level that
* a 2u diode gave on 10 uA. The leg count (119 rather than 123) was set in
* simulation to hold vbp at tt. It moves with the trim, from about 4.5 to
* 6 uA over the range. The drain switch opens in power-down, as on the legs.
xlps vbp pd_b vbpl avss sg13_lv_nmos w=2u l=0.13u
xlp vbpl vg_ref sref avss sg13_lv_nmos w=0.5u l=2u m=119
xpb vbp vbp avdd avdd sg13_lv_pmos w=1u l=1u

* power-down clamps
xpd1 iref pd avss avss sg13_lv_nmos w=1u l=0.13u
* vg_ref goes to sref rather than avss. Held at avss it would let the wide
* diode leak from the floating sref, which undoes the stack on the legs.
xpd2 vg_ref pd sref avss sg13_lv_nmos w=1u l=0.13u
xpd3 vp_t pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xpd10 vp_b boost avdd avdd sg13_lv_pmos w=1u l=0.13u
xpd9 vp_h pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xpd4 vg_lo pd avss avss sg13_lv_nmos w=2u l=0.13u
xpd5 vc_lo pd avss avss sg13_lv_nmos w=1u l=0.13u
xpd6 vg_hi pd avss avss sg13_lv_nmos w=1u l=0.13u
xpd7 vc_hi pd avss avss sg13_lv_nmos w=2u l=0.13u
xpd8 vbp pd_b avdd avdd sg13_lv_pmos w=1u l=0.13u

* estimated wire load
cw_vbp vbp avss 10f
.ends bias
