* Dertic threshold comparator with stop latch

.subckt comparator node vth vbp set pd stop avdd avss
* Local tail bias: a copy of the 10 uA bias diode feeds an NMOS mirror that
* draws 5 uA from a wide PMOS diode. The tail then runs at a low density and
* stays saturated with the inputs at 0.36 V at 1.08 V and -20 C, where a
* tail on vbp itself needs 0.25 V and would sit in triode.
xmcopy nbias vbp avdd avdd sg13_lv_pmos w=1u l=1u
xmndiode nbias nbias avss avss sg13_lv_nmos w=1u l=1u
xmnmirror pbias nbias avss avss sg13_lv_nmos w=1u l=1u
xmtaildiode pbias pbias avdd avdd sg13_lv_pmos w=4u l=1u

* tail, 12x the local diode, 60 uA. Keep fingers at 10 um or less, because
* the model gives a single 48 um finger a tenth of its current.
xmtail tail pbias avdd avdd sg13_lv_pmos w=48u l=1u ng=12

* input pair in weak inversion, 3.75 uA/um at balance, so its gate-source
* voltage leaves the tail its headroom
xmin1 first node tail tail sg13_lv_pmos w=8u l=0.13u ng=2
xmin2 mirror vth tail tail sg13_lv_pmos w=8u l=0.13u ng=2

* mirror load at minimum length, 20 uA/um at balance, for the least
* capacitance on first and mirror
xmload1 mirror mirror avss avss sg13_lv_nmos w=1u l=0.13u
xmload2 first mirror avss avss sg13_lv_nmos w=1u l=0.13u

* Shunt diodes take a third of each side's current. They lower the output
* resistance of the first stage, so first follows the input with a shorter lag
* and leaves the clamp sooner before the crossing. With the larger tail this
* halves the spread of the lag over the corners.
xmshunt1 mirror mirror avss avss sg13_lv_nmos w=0.5u l=0.13u
xmshunt2 first first avss avss sg13_lv_nmos w=0.5u l=0.13u

* While node is far above vth the follower holds first a Vgs below the
* tail instead of letting the load pull it to avss.
xmclamp avdd tail first avss sg13_lv_nmos w=1u l=0.13u

* Slope lead: node couples into the mirror diode, so the pair sees node
* ahead of itself by about C/gm. The ramp has the same slope
* for its whole length, so the lead is settled well before the crossing and
* cancels most of the fixed lag of the stages below, including that of the
* drawn wiring. 20.75u x 20.75u gives about 650 fF, which adds to the timing
* node. The top plate is on mirror to keep the bottom plate's parasitic off it.
* A larger plate overloads the mirror side at code 32 and the lead stops
* scaling with the slope.
xclead mirror node cap_cmim w=20.75u l=20.75u

* Second stage compares first against a replica of the mirror voltage, so
* it trips at the balance of the pair at every corner. It runs at 1.4x the
* load (about 28 uA each side at balance) so that it slews the drawn wiring
* on sense, about 10 fF, in time.
xmref pgate mirror avss avss sg13_lv_nmos w=1.4u l=0.13u
xmpdiode pgate pgate avdd avdd sg13_lv_pmos w=1.4u l=0.13u
xmpout sense pgate avdd avdd sg13_lv_pmos w=1.4u l=0.13u
xmgain sense first avss avss sg13_lv_nmos w=1.4u l=0.13u

* buffers to the latch; the first one is doubled to drive its wiring
xmbuf1n sense_b sense avss avss sg13_lv_nmos w=0.6u l=0.13u
xmbuf1p sense_b sense avdd avdd sg13_lv_pmos w=1.2u l=0.13u
xmbuf2n decide sense_b avss avss sg13_lv_nmos w=1u l=0.13u
xmbuf2p decide sense_b avdd avdd sg13_lv_pmos w=2u l=0.13u

* Power-down clamps. sense needs none: with mirror at avss the PMOS mirror
* leaks it to avdd, and a pull-down there would fight that leakage.
xmpd1 mirror pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xmpd2 first pd avss avss sg13_lv_nmos w=0.5u l=0.13u
xmpd3 nbias pd avss avss sg13_lv_nmos w=0.5u l=0.13u

* set inverter, fan-out about 5
xmsetn set_b set avss avss sg13_lv_nmos w=0.5u l=0.13u
xmsetp set_b set avdd avdd sg13_lv_pmos w=1u l=0.13u

* stop latch, stop = NOT(set_b OR (decide AND stop_b)). Set low clears it and
* reset wins, the first low on decide while set is high holds it.
* series pull-up at 4u each drives about 25 fF (pulse_nor, steering, wire)
xmlatp1 pull set_b avdd avdd sg13_lv_pmos w=4u l=0.13u
xmlatp2 stop decide pull avdd sg13_lv_pmos w=4u l=0.13u
xmlatp3 stop stop_b pull avdd sg13_lv_pmos w=4u l=0.13u
xmlatn1 stop set_b avss avss sg13_lv_nmos w=1u l=0.13u
xmlatn2 stop decide hold avss sg13_lv_nmos w=1u l=0.13u
xmlatn3 hold stop_b avss avss sg13_lv_nmos w=1u l=0.13u

* latch feedback, minimum size
xmfbn stop_b stop avss avss sg13_lv_nmos w=0.5u l=0.13u
xmfbp stop_b stop avdd avdd sg13_lv_pmos w=1u l=0.13u
.ends comparator
