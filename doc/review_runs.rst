Design-review runs
==================

These are the block and whole-generator runs that the design review asks for
and that are not rows of the specification. They are made with ``make
review`` (``signoff sim`` on each bench, logs in ``build/review/``) and
``make timing``. Every figure is from the schematic, at the corners named,
with the design as committed alongside this file. Failures are kept.

Trim steps and wake (findings 1, 2, 5 and case 11)
--------------------------------------------------

``bias_trim`` steps the trim from 32 to 48, to 40 and to 0 in one transient,
first without and then with a 150 ns boost after each change, and measures
the bit-0 current into 0.6 V. Settling is to 0.1% of the final current, and
the time constant comes from the tail between 1% and 0.1%.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - I_lsb at trim 0, 32, 40, 48 (uA)
     - 1.415, 1.744, 1.827, 1.909
     - 1.342, 1.644, 1.720, 1.795
     - 1.310, 1.611, 1.687, 1.761
     - 1.489, 1.845, 1.935, 2.023
   * - settling 32 to 48, no boost (ns)
     - 358
     - 331
     - 435
     - 398
   * - settling 40 to 0, no boost (ns)
     - 519
     - 484
     - 630
     - 573
   * - line time constant at trim 48 and 0 (ns)
     - 74, 90
     - 71, 87
     - 90, 109
     - 80, 95
   * - settling 32 to 48 and 48 to 40 with boost (ns)
     - 248, 245
     - 228, 229
     - 317, 317
     - 213, 214

The line time constant at trim 0 is 109 ns at ss_hot, over the plan's 100 ns.
With the boost after every trim change the current still settles inside
320 ns, so the search's 500 ns wait holds at every corner (row
``trim_step_settle`` of the whole run).

``bias_wake`` powers the bias and DAC down, then wakes them with a 150 ns
boost, with the steering block loading the DAC.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - bit-0 current within 0.1% after wake (ns)
     - 396
     - 421
     - 563
     - 350
   * - bit-0 current error at 300 ns (%)
     - 0.33
     - 0.46
     - 1.30
     - 0.23
   * - bias, DAC and steering current in power-down (uA)
     - 0.024
     - 0.001
     - 0.039
     - 1.18

At ss_hot the bit current is still 1.3% off at 300 ns, above the plan's 0.5%
budget for the first pulse. The first code-1 pulse of the whole generator
(``wake``) averages the current over its 500 ns and comes within 0.05% of
500 ns at ss_hot (0.25% at ss_cold), so the row holds, but the block figure
misses its budget.

Line steps from bits 6 to 9 (finding 4)
---------------------------------------

``dac_step`` switches bits 6 to 9 on and off at their cascode gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - step on vg_lo, on and off (uV)
     - 4.5, 3.9
     - 3.7, 2.9
     - 3.8, 3.0
     - 5.3, 5.2
   * - bit-0 current spike, on and off (%)
     - 0.16, 0.08
     - 0.06, 0.04
     - 0.07, 0.04
     - 0.32, 0.15
   * - bit-0 current 100 ns later (%)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

Comparator and output stage
---------------------------

``comparator_delay`` discharges the real timing node with a bench current
source of 1.84 uA times the code. The delay runs from the node crossing vth
to stop at half supply. A negative delay means the comparator fires before
the crossing (its lead capacitor and offset), which the trim removes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - delay at codes 1, 8, 32, 1023 (ps)
     - -134, 235, 92, 165
     - 421, 322, 25, 348
     - -246, 203, -37, 316
     - -5153, -457, -109, -52
   * - code-32 delay less a 32nd of the code-1 delay (ps)
     - 96
     - 11
     - -29
     - 52
   * - idle current (uA)
     - 95
     - 43
     - 54
     - 136
   * - power-down current (uA)
     - 0.002
     - 0.0001
     - 0.002
     - 0.097

``nor_load`` drives the 200 fF switch gate from set and stop through kit
buffers. The set path holds five inverters, so set to pulse is the longer
delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - rise and fall, 10 to 90% (ps)
     - 160, 106
     - 211, 134
     - 230, 154
     - 125, 97
   * - set to pulse, stop to pulse (ps)
     - 530, 214
     - 731, 326
     - 805, 330
     - 430, 158

Whole generator at typical (findings 3, 4, 6 and 9)
---------------------------------------------------

Each of these runs the trim search first, in the same transient.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
     - Result (tt)
   * - ``codes_held``
     - codes 1 to 32 rising then falling, once with Set released 40 ns
       after each pulse and once with Set held 550 ns
     - widths of the two passes agree within 0.026% (trim 33)
   * - ``codes_pairs``
     - pairs 1 and 32, 32 and 1, 31 and 32, each four times, at the
       shortest Set low of 35 ns, code loaded 20 ns before Set rises
     - worst error 2.66% against 500 ns over the code (code 31), the same
       as the plain ``codes`` bench
   * - ``steer_leak`` (ff_hot)
     - steering and DAC at DC, node swept from 0.44 V to the supply with
       bits 1 to 9 unselected
     - 0.65 nA of leakage, 0.036% of the 1.83 uA LSB

The repeat bench (finding 9) runs set at 9.99 MHz with 65 ns high, so its
phase walks against any 200 MHz clock, and prints the smallest margin of Set
high over the pulse. That margin and the spread are rows of the whole run.

CPU time (finding 10)
---------------------

``make timing`` runs each bench alone at tt, one after another, on an
otherwise idle machine (one ngspice thread each). All benches use a 1 ns
maximum step and chgtol of 1e-16, which the stop latch needs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time (about)
     - CPU time at tt
   * - function
     - 1.3 us
     - 29 s
   * - code1
     - 7.6 us
     - 101 s
   * - codes
     - 16 us
     - 552 s
   * - code1023
     - 7.1 us
     - 99 s
   * - repeat
     - 7.7 us
     - 126 s
   * - wake
     - 8.4 us
     - 112 s
   * - supply
     - 1.3 us
     - 74 s
   * - powerdown
     - 2.7 us
     - 40 s
   * - jitter
     - (two .noise runs)
     - 2 s

The benches built around the trim search run at 13 to 16 s per simulated
microsecond, over the plan's 10 s. Dense pulse trains cost more (codes 34 s
and supply about 50 s per microsecond), and codes takes 9 minutes at one
corner against the plan's 4. The whole run took 27 minutes and 202
CPU-minutes on 8 cores against the plan's 25 minutes. These misses are listed
in ``signoff/pending`` as ``cpu_budget``.
