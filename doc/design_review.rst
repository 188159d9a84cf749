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
       The logic cases (enable dropped in search steps 1 and 2, trim_load
       in power-down) come with the logic.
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
       land between trim 10 and 55. The model sweep and the logic cases
       come with the model and the logic.
   * - 8
     - medium
     - The codes budget does not close with an integer search and small
       bit-0 devices.
     - A centred decision (a trial bit is kept while the count reaches 200)
       and about 5,800 um2 of gate for bits 0 to 5, bits 0 and 1 as
       series-parallel pairs (an estimated 0.31% sigma of any code against
       code 1).
     - Row ``codes_1_to_32_mismatch``. The model Monte Carlo comes with the
       model.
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
     - A logic-bench case with set_in held high through enable, to come
       with the logic (listed in ``signoff/pending``).
   * - 13
     - medium
     - code_in has a setup time but no hold time, so a change just after
       set_in rises loads a new code during the pulse.
     - code_in must stay stable from 20 ns before to 20 ns after set_in
       rises (port table of the datasheet).
     - A logic-bench case changing code_in at that limit over several
       clock phases, to come with the logic (listed in
       ``signoff/pending``).
