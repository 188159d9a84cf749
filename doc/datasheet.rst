Dertic datasheet
================

Dertic makes one output pulse for each rising edge of Set, as wide as the
time that a binary-weighted current needs to discharge the timing node from
the supply to one third of it. The width is 500 ns divided by the 10-bit
code. A 6-bit trim of the DAC's unit current sets the scale, and a
successive-approximation search that counts both edges of a 200 MHz clock
across a code-1 pulse finds it on chip.

This page describes the analog macro as simulated on the schematic. Every
figure names the run that made it. The trim search logic, the Python model
and the drawn core are still to come, and the rows that depend on them are
listed in ``signoff/pending``.

Operation
---------

While Set is low, a PMOS switch holds the timing node (0.85 pF of MIM plus
the comparator's 150 fF lead capacitor and the switch junctions, about
1.15 pF) at avdd. When Set rises, every bit selected by the code steers its
current from the dump to the node, and the node ramps down at about
1.6 mV/ns per unit of code. The comparator compares the node with the
divider tap at avdd/3. Its decision sets the stop latch, which returns every
bit to the dump at once, so the node halts a few millivolts below the
threshold and no current source leaves saturation. The output is the NOR of
the delayed set_b and stop, and it drives the gate of the amplifier's
pull-down switch (about 200 fF). When Set falls, stop clears and the node
recharges within a few nanoseconds.

Bits 0 to 5 always flow, into the node or the dump, and stop only in
power-down. Bits 6 to 9 switch off at their cascode gates when unselected,
on a gate line of their own, so switching them does not disturb the
precise bits. The comparator couples the node into its mirror through a
150 fF capacitor, which makes it decide a fixed time ahead of the crossing
on any steady ramp. Five inverters on the set path of the output NOR delay
the rising edge of the pulse by the start-up time of the steering, so the
remaining fixed delays cancel between the two edges.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - avdd, avss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - in
     - 50 uA reference current, pushed into the pin, off in power-down
   * - pd
     - in
     - power-down, active high; every current off
   * - boost
     - in
     - high for 250 ns at each wake and for 150 ns after every trim change
   * - set
     - in
     - high discharges the node, low recharges it; at least 35 ns low
   * - code[9:0]
     - in
     - width code, changed only while set is low
   * - trim[5:0]
     - in
     - DAC unit current. Each bit moves its units from the reference diode
       to the legs, so the legs carry 50 uA x (200 + trim) / (259 - trim),
       about +26% to -21% of width from mid-range in steps near 0.75%
   * - pulse
     - out
     - output pulse into the 200 fF switch gate

For the logic that will drive these ports, two rules come from the second
review of the plan. code_in must be stable from 20 ns before to 20 ns after
set_in rises, because set_in is not locked to the clock and the code
register sees it through a synchroniser. ready must reach the Set gate
through a latch that is transparent only while set_in is low, so a set_in
held high while calibration ends gives no pulse until its next rising edge.

Results
-------

The figures of every specification row, at each corner, are in the results
table of the README, from the last whole sign-off run. The block figures
behind the design review are in ``doc/review_runs.rst``.

.. figure:: pulses.png

   Timing node, threshold, Set and output at typical after the trim search,
   for codes 1, 4 and 16 (``make demo``, schematic, tt). The plot is made by
   ``doc/plot_pulses.py`` from that run's waveform.
