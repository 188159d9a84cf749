Design review
=============

The plan was reviewed before design work, by reading and arithmetic with no
circuit simulated, and fixed. A second reading of the plan and the
specification later added the cases 11 to 13. The table keeps each failing
case, how bad it was, what the design does about it, and the test or run that
covers it. Figures quoted here are schematic simulations; the runs are listed
in ``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - high
     - A trim change settles far slower than one search step (150 pF of
       gate line on a 20 uA diode), so the search lands several steps off.
     - The bits 0 to 5 line holds about 46 pF of bit gates and a short
       diode at about 60 uA (gm/ID near 10), so its time constant is 67 to
       97 ns over the corners. The boost, following the trim, drives the
       line after every trim change, and the search waits 500 ns, all in
       one continuous transient.
     - ``bias_trim`` at every corner (row ``trim_step_settle``), the
       ``code1`` and ``codes`` benches. The cosim row is still to come.
   * - 2
     - high
     - A cold start cannot settle inside the 8 us calibration.
     - The boost drives every line for 150 ns at each wake, and the
       reference, trim legs and cascode lines have their own boost copies.
     - ``bias_wake`` at every corner (time to 0.1% of unit current). The
       calibration row from enable needs the logic and the model.
   * - 3
     - high
     - Set held high after the crossing lets the node fall to 0 V, the
       sources leave saturation and kick the line.
     - The comparator ends in a latch (stop) cleared while Set is low, and
       a bit steers to the node only while Set is high and stop is low.
     - ``codes_held`` (Set released 40 ns after each pulse against Set held
       550 ns, rising then falling codes).
   * - 4
     - high
     - Switching units on and off kicks the shared gate line; a code
       changed on the Set edge takes charge from the node.
     - Bits 6 to 9 switch off at their cascode gates on a line of their
       own, bits 0 to 5 always flow into node or dump, and the code changes
       only while Set is low.
     - ``repeat`` at every corner, ``codes_pairs`` (pairs 1 and 32, 32 and
       1, 31 and 32 at 35 ns Set low), ``dac_step`` (line step per switched
       bit).
   * - 5
     - high
     - A kept trim trusts charge held through power-down.
     - No held charge: every line is pulled to a rail in power-down and
       driven afresh with the boost at every wake.
     - ``wake`` at every corner, starting the power-down from its DC state.
       Logic-bench cases ``drop_step1_kept_wake``,
       ``drop_step2_kept_wake``, ``drop_step1_no_trim`` and
       ``trim_load_powerdown`` (``make logic``).
   * - 6
     - medium
     - Idle node switches leak the node at ff_hot.
     - An unselected bit keeps its dump switch on, so its node switch has
       the dump level on the far side and is reverse biased.
     - ``steer_leak`` at every corner (row ``idle_switch_leakage``), 0.035%
       of the LSB at ff_hot.
   * - 7
     - medium
     - The trim range and the search timeout miss the capacitor and supply
       crossing.
     - A trim that moves units between the reference diode and the legs,
       (200 + trim) / (259 - trim), about +26% to -21% of width in steps
       near 0.75%, and a 150-cycle timeout in the search.
     - ``code1`` at the eight crossings in ``review/crossed.toml``, which
       land between trim 5 and 55 on the cascode steering and the
       extracted core (``doc/crossed_runs.rst``). Logic-bench cases
       ``first_trial_600ns``, ``first_trial_640ns`` (neither times out) and
       ``timeout_keeps_trim``. The model sweep comes with the model.
   * - 8
     - medium
     - The codes budget does not close with an integer search and small
       bit-0 devices.
     - A centred decision and about 5,800 um2 of gate for bits 0 to 5,
       bits 0 and 1 as series-parallel pairs (an estimated 0.31% sigma of
       any code against code 1). The logic bench showed that keeping a
       trial bit at a count of 200 was not centred: it landed on the
       highest trim whose pulse counts 200, up to one step long (3.4 and
       4.1 ns in its typical and 600 ns cases). The logic and the benches'
       search now keep a bit at a count of 199, half a step below, and
       every logic-bench search lands on the trim nearest 500 ns.
     - Row ``codes_1_to_32_mismatch``, the landing checks of the logic
       bench (row ``logic_bench``). The model Monte Carlo is still to come
       (``signoff/pending``).
   * - 9
     - medium
     - Retiming set_in to the clock cuts Set high below the pulse at 10 MHz.
     - In run mode set_in reaches set through a gate, never retimed.
     - ``repeat`` with set at 9.99 MHz, which prints the smallest margin of
       Set high over the pulse (``set_margin_ns``).
   * - 10
     - low
     - The search repeated in every bench breaks the CPU budget.
     - Set is released 40 ns after each pulse outside repeat and supply.
       A planted circuit fault is aimed at the function row at typical.
     - ``make timing`` and the time of the whole run, in
       ``doc/review_runs.rst``.
   * - 11
     - high
     - The gate-line budget (1 mS from a 50 uA diode) and the mismatch
       budget (gm/ID near 10) ask for different gm/ID on the same line, so
       no choice meets both.
     - The line diode is short, so its area is small, and runs near gm/ID
       10 at about 60 uA. The bits carry the matching area. The boost,
       following the trim, runs after every trim change, and the 500 ns
       search wait comes from the boosted settling in ``bias_trim`` (at
       most 282 ns).
     - ``bias_trim`` at every corner (row ``trim_step_settle``).
   * - 12
     - high
     - set_in held high while ready rises gives an untriggered 500 ns pulse.
     - The logic must pass ready to the Set gate through a latch that is
       transparent only while set_in is low, after the user code has
       loaded.
     - Logic-bench case ``ready_latch``, set_in held high through enable
       and calibration.
   * - 13
     - medium
     - code_in has a setup time but no hold time, so a change just after
       set_in rises loads a new code during the pulse.
     - code_in must stay stable from 20 ns before to 20 ns after set_in
       rises (port table of the datasheet).
     - Logic-bench case ``code_hold``, code_in changed 20 ns after set_in
       rises at ten clock phases 0.5 ns apart.

Review of the first cut
-----------------------

The first cut on transistors was read and simulated in short runs, and
eight more faults held. Each is fixed below or stays open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 14
     - high
     - Codes 1 to 32 ran 2.66% (tt) and 2.91% (ff_hot) off before any
       mismatch. The node switch was a third device above the bit's
       cascode, left saturation over the last 0.25 V, and the bit's drain
       and source then followed the node and released their charge.
     - The node and dump switches are now the bits' cascodes, their gates
       driven between a cascode line and avss by low-swing drivers, one
       finger per LSB (0.3u/0.5u in bits 0 to 5, 16-LSB fingers of 2.4u in
       bits 6 to 9). The source of a selected bit sits near 0.2 to 0.3 V
       whichever way its current goes.
     - ``steer_sweep`` (row ``steer_flat``) at every corner, ``function``
       and ``codes`` at every corner.
   * - 15
     - high
     - The 1u by 1u cascodes added about 0.5% sigma to bit 0, so the worst
       of ten samples came to 3.93%.
     - The budget is redone for the new steering in the datasheet (any
       code against code 1 near 0.42% sigma at tt, bit 0's cascode
       dominating).
     - ``codes_1_to_32_mismatch``.
   * - 16
     - high
     - Bits 6 to 9 were dead for microseconds after a wake, because their
       boost hung from a line that had not moved yet.
     - Every bits 6 to 9 boost hangs from a boost copy of vp_h driven by
       replicas on the vg_lo and vc_lo boost copies, vc_hi is driven by a
       follower to a copy of its level, and the boost at wake is 250 ns.
     - ``wake`` fires codes 1, 64 and 1023 as first pulses (rows
       ``wake_first_pulse``, ``wake_code64``, ``wake_code1023``).
   * - 17
     - high
     - Drain wires from the array to the core would join the discharge.
     - The source wires now end on the cascodes, so they hold still during
       the ramp. The node cascodes line the node trunk in the drawn core.
     - ``steer_sweep`` with 20 fF on every source wire, ``codes`` on the
       extracted core.
   * - 18
     - medium
     - The comparator's tail had 81 mV across it at ss_cold and ran in
       triode.
     - A local low-density tail bias and a pair in weak inversion.
     - ``comparator_delay`` prints ``tail_vds_v``: 0.121 V at ss_cold on
       the schematic before the final merge, 0.12 V at the ss_cold_bcs
       crossing (``doc/crossed_runs.rst``).
   * - 19
     - high
     - A 130 ps runt reaching 76% of the supply at every fall of Set.
     - A third NOR input from the undelayed set_b holds the output low
       while Set is low.
     - Row ``output_low_after_pulse`` (``function``) at every corner.
   * - 20
     - medium
     - The trim ran out at ss, 85 C, 1.32 V (trim 63, code 1 at 511 ns).
     - Trim (200 + trim) / (259 - trim), steps near 0.76% of width.
     - ``make crossed`` (``code1`` at eight crossings, row
       ``trim_inside``), recorded in ``doc/crossed_runs.rst``.
   * - 21
     - high
     - The four locked corners missed the fast and cold error of the short
       codes.
     - A fifth locked corner, ff_cold.
     - Every row at every corner.

Review of the cascode steering
------------------------------

The cascode steering changed the architecture, so its netlists (first cut,
with the fix for the idle leakage described to the reviewer) were reviewed
against the specification and the plan by working concrete cases through
them, with block runs on the schematic at tt, ss_cold and ff_hot. The idle
bits 6 to 9 leaking out of the node (up to 5.3 uA at ff_hot, their node
cascode at Vgs = 0 over a collapsed source) was already known and is fixed
by a series switch in each of bits 6 to 9, below its cascodes. Five faults
held.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 22
     - high
     - Code 1023 at 10 MHz widened pulse by pulse, to 1.93 ns at ss_cold,
       as each pulse drew 0.8 pC from vc_hi.
     - A seven-fold feed joins vc_hi while bits 6 to 9 are selected.
     - ``code1023`` trains, every corner.
   * - 23
     - high
     - At ff_hot the NMOS helpers of the idle drivers leaked 1.66 uA of the
       1.84 uA vc_hi feed, so vc_hi sat at 306 mV and bits 6 and 9 fell
       into triode (bit 6 at 30.7 LSB).
     - The series switch lets an idle bit keep its dump gate at vc_hi, the
       line has a 4-LSB feed and the drivers are halved. ``repeat_hi`` at
       ff_hot (run at a 5 ns step) puts the idle line at 774 mV.
     - ``wake`` (code 64 and 1023) at ff_hot, and ``repeat_hi`` at ff_hot
       (``make review``).
   * - 24
     - medium
     - A bit of 6 to 9 selected 20 ns before Set kicks vg_hi as its source
       leaves triode: bit 9 carried 25.5% too much current on its first
       pulse at tt, and bit 6 2.1%.
     - A datasheet rule: a change of bits 6 to 9 comes at least 500 ns
       before the next rise of Set. Probes of vg_hi with bit 9 selected
       and Set low put the kick at 34 to 46 mV, 0.3 to 1.2 mV after 300 ns
       and under 0.12 mV after 500 ns (ss_cold, tt, ff_hot).
     - ``code1023`` loads its code 500 ns before Set. The logic holds
       ready low for 500 ns after a change of bits 6 to 9, so an early Set
       gives no pulse (logic-bench case ``code_change_rule``).
   * - 25
     - medium
     - Bit 0's single 0.3u/0.5u cascode finger has 10 mV of VT sigma, which
       reaches the current through the source's output conductance: code 2
       against code 1 comes to 0.31% sigma at tt and 0.73% at ss_cold,
       against the 0.35% budget.
     - None yet. Bits 0 to 2 need cascodes of the same W/L and about 16
       times the area.
     - ``codes_1_to_32_mismatch`` (samples at tt only).
   * - 26
     - low
     - With every bit idle at ff_hot the node still lost 3.5 nA (0.17% of
       the LSB).
     - It was gate-drain tunnelling of the idle node cascodes. The bits 6
       to 9 cascodes now run at twice the density (half the width),
       0.080% at ff_hot.
     - ``steer_leak`` (row ``idle_switch_leakage``) at every corner.
   * - 27
     - medium
     - On fast ramps the slope lead pulls the comparator's mirror below
       ``first`` and the second stage trips early. In steady schematic runs
       code 128 came out 59.6% short at ff_hot and 21.1% at ss_cold, and
       code 64 about 14% short, which is also why ``wake_code64`` misses.
     - None yet. Three holds of the mirror were tried and taken out
       (``doc/failures.rst``); an ideal clamp shows that a hold must sit
       within 20 to 30 mV of the mirror's code-32 level.
     - ``wake`` (code 64) at every corner. Codes above 64 have no bench
       of their own (``signoff/pending``, ``fast_ramp_trip``).

Checked and found sound in the same review: the headroom of bit 0 at
ss_cold and ff_cold, make before break at Set and at stop at ss_cold (no
break, node current repeating within 0.02% from the second pulse), the
vc_lo dip at ss_cold (4.7 mV at code 9, 20 mV at code 63), the charge
injected at Set (not growing with the code: one matched delay tuned at
code 32 leaves about -0.35% at code 8), and the idle sources of bits 6 to 9
floating up with the series switch (607 to 630 mV at tt, 320 to 345 mV at
ff_hot), with sK settled within 20 ns of a bit coming on. Power-down and
the whole generator were not part of that review.

The make-before-break check was on the steering bit of 26 devices. The
14-device bit that replaced it still turns the node cascode on first, 43 ps
ahead of the dump at tt and 47 ps at ss_cold for bit 5 (exploration decks),
against 253 and 383 ps before, and the source of bit 5 dips 19 to 22 mV at
the edge instead of 9 to 11 mV. The widths of the whole generator include
that dip.
