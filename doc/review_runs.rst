Design-review runs
==================

These are the block and whole-generator runs that the design review asks for
and that are not rows of the specification. They are made with ``make
review`` (``signoff sim`` on each bench, logs in ``build/review/``) and
``make timing``. Every figure is from the schematic unless it says
otherwise, at the corners named. Failures are kept. The sections on the
trim steps, the line steps, the comparator and the whole generator at
typical were run on the first cut (the steering as a third device above a
fixed cascode), and the trim range and first pulses after wake on the first
cut with the new trim and boost; they have not been run again on the
cascode steering and the drawn core, whose figures are in the README's
results table and in ``doc/crossed_runs.rst``.

Trim steps and wake (findings 1, 2, 5 and case 11)
--------------------------------------------------

``bias_trim`` steps the trim from 32 to 48, to 40 and to 0 in one transient,
first without and then with a 150 ns boost after each change, then goes to
trims 1, 62 and 63 with boost, and measures the bit-0 current into 0.6 V.
Settling is to 0.1% of the final current, the time constant comes from the
tail between 1% and 0.1%, and the step is the change of bit-0 current from
trim 0 to 1 and from 62 to 63, which is the width step. These runs are from
this trim law (units moved between the reference diode and the legs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - I_lsb at trim 0, 32, 40, 48, 63 (uA)
     - 1.370, 1.730, 1.835, 1.946, 2.178
     - 1.286, 1.619, 1.717, 1.819, 2.034
     - 1.461, 1.849, 1.962, 2.082, 2.331
   * - step at trim 0 to 1 and 62 to 63 (%)
     - 0.758, 0.763
     - 0.743, 0.756
     - 0.765, 0.767
   * - settling 32 to 48, no boost (ns)
     - 378
     - 456
     - 316
   * - settling 40 to 0, no boost (ns)
     - 542
     - 653
     - 453
   * - line time constant at trim 48 and 0 (ns)
     - 74, 91
     - 89, 111
     - 61, 74
   * - settling 32 to 48 and 48 to 40 with boost (ns)
     - 233, 233
     - 283, 282
     - 258, 263

The line time constant at trim 0 is 111 ns at ss_hot, over the plan's
100 ns. With the boost after every trim change the current settles inside
290 ns, so the search's 500 ns wait holds (row ``trim_step_settle``).

``bias_wake`` powers the bias and DAC down, then wakes them with a 250 ns
boost, with the steering block loading the DAC.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - bit-0 current within 0.1% after wake (ns)
     - 327
     - 395
   * - bit-0 current error at 300 ns (%)
     - 0.21
     - 0.54
   * - bias, DAC and steering current in power-down (uA)
     - 0.027
     - 0.044

At ss_hot bit 0 is still 0.54% off at 300 ns, just over the plan's 0.5%
budget for the first pulse. The first code-1 pulse of the whole generator
averages the current over its 500 ns and moves by under 0.07% at every
corner (``wake``, below).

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

Trim range at the crossings (finding 20)
----------------------------------------

``code1`` (trim search, then one code-1 pulse) runs at the eight crossings of
the supply and temperature ranges with the process and passive corners in
``review/crossed.toml``, and at the five locked corners. Every one must land
at least four steps inside the range, at trim 4 to 59.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Landed trim
     - Code 1 (ns)
   * - ss_hot_1v32
     - ss, 1.32 V, 85 C, wcs
     - 55
     - 499.98
   * - ss_cold_1v32
     - ss, 1.32 V, -20 C, wcs
     - 48
     - 502.51
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs
     - 52
     - 500.45
   * - ff_cold_wcs
     - ff, 1.32 V, -20 C, wcs
     - 48
     - 500.49
   * - ss_hot
     - ss, 1.08 V, 85 C, wcs
     - 42
     - 499.32
   * - ss_cold
     - ss, 1.08 V, -20 C, wcs
     - 38
     - 502.24
   * - tt
     - tt, 1.2 V, 27 C, typical
     - 33
     - 502.66
   * - ff_hot
     - ff, 1.32 V, 85 C, bcs
     - 27
     - 501.71
   * - ff_cold
     - ff, 1.32 V, -20 C, bcs
     - 23
     - 500.85
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, bcs
     - 17
     - 498.95
   * - ss_cold_bcs
     - ss, 1.08 V, -20 C, bcs
     - 13
     - 500.64
   * - ff_hot_1v08
     - ff, 1.08 V, 85 C, bcs
     - 13
     - 500.75
   * - ff_cold_1v08
     - ff, 1.08 V, -20 C, bcs
     - 10
     - 502.75

The landings span trim 10 to 55, with 6 and 4 steps to spare beyond the
four that must be kept. The first cut ended at 63 at ss_hot_1v32 and at 6 at
ff_hot_1v08. The crossings need a width ratio of about 1.41 at trim 0 (from
516 ns at ff_cold_1v08 to 726 ns at ss_hot_1v32, fixed-trim runs of the first
cut), and trim 4 to 59 now covers 1.50.

First pulses after wake (finding 16)
------------------------------------

``wake`` runs the search and a code-1 pulse, then three power-downs with the
trim kept, each a fresh transient from the DC state with pd high. Every wake
boosts for 250 ns and fires one pulse with Set rising 300 ns after the wake,
at code 1, 64 and 1023, the code being loaded in power-down. The shift is the
first code-1 pulse against the code-1 pulse before the power-downs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - trim
     - 33
     - 38
     - 42
     - 27
     - 23
   * - code 1, error against 500 ns and shift (%)
     - 0.54, 0.005
     - 0.49, 0.045
     - 0.11, 0.029
     - 0.27, 0.067
     - 0.13, 0.040
   * - code 64, error against 500/64 ns (%)
     - 1.08
     - 2.55
     - 0.14
     - 1.77
     - 0.12
   * - code 1023, width at half supply (ns)
     - 0.745
     - 1.091
     - 0.986
     - 0.418
     - 0.553

Most of the code-64 error is the steady ratio of bit 6 to bit 0 (64.3 to
66.7 LSB over the corners). With a boost of 150 ns at wake the code-64
pulse at ss_hot was 5.4% long.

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

The whole ``make signoff`` on the cascode steering and the extracted core
took 64.5 minutes and 448 CPU-minutes on 8 cores, with the codes bench at
about 20 CPU-minutes a run (five corners and ten mismatch samples). That is
far over the plan's 120 CPU-minutes for the whole ``.ci/run``, and stays in
``signoff/pending`` as ``cpu_budget``. The table above is from the first
cut, before the wake bench fired codes 64 and 1023 after power-downs of
their own. The new ``wake`` took 194 to 256 s of CPU at the
five corners (256 s at tt) on a machine shared with other runs, where the
earlier bench took 185 s at tt on the same machine. It has not been timed
alone.

Step and tolerance
------------------

The stop latch flipped numerically at a 20 ns step in the first cut, so every
bench ran at a 1 ns step and reltol 1e-4. To find the loosest setting that
keeps the widths, the ``function`` deck at tt (first cut, schematic) was run
alone with plain ngspice at several settings, against a reference at
reltol 1e-5 and a 0.5 ns step.

.. list-table::
   :header-rows: 1

   * - reltol, step
     - CPU
     - Code 1, 8, 32 against the reference
   * - 1e-5, 0.5 ns (reference)
     - 64 s
     - 502.428, 63.3168, 16.0243 ns
   * - 1e-4, 1 ns (the first cut)
     - 50 s
     - within 0.001%
   * - 3e-4, 1 ns
     - 30 s
     - within 0.002%
   * - 3e-4, 2 ns
     - 26 s
     - within 0.003%
   * - 3e-4, 5 ns
     - 25 s
     - within 0.004%
   * - 3e-4, 10 ns
     - 33 s
     - within 0.001%
   * - 1e-3, 1 ns
     - 28 s
     - code 32 0.14% short
   * - 1e-3, 2 ns
     - 24 s
     - code 32 9.2% short (the latch flips)
   * - 1e-3, 5 ns
     - 23 s
     - code 32 33% short (the latch flips)

The latch flips only at reltol 1e-3. At 3e-4 every step up to 10 ns keeps
the widths within 0.004%, and past 5 ns the run gets slower again as more
steps are rejected. The benches ran at reltol 3e-4 and a 2 ns step until the
core was drawn.

Simulation time on the drawn core
---------------------------------

With the core drawn, ``function`` at tt took 116 s, and a profile of that
deck (plain ngspice with ``rusage``, KLU) shows where: 2,845 accepted and 983
rejected time points in 1.17 us, about three Newton iterations a point, and
76 of the 83 s of analysis spent loading the PSP devices. Each event (a Set
edge, the comparator's decision, a boost or trim change) costs 150 to 300
points at 5 to 10 ps, and a 500 ns ramp between events costs only its
2 ns steps. So the time goes as the number of devices times the number of
events. The KLU solver saved 9% (106 against 116 s for the whole bench, the
widths within 0.002%), and the benches now use it. These settings were
tried on that deck with KLU (code 1, 8 and 32 widths against the 2 ns,
reltol 3e-4 run):

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU
     - Widths
   * - 2 ns, as before
     - 83 s
     - reference (501.507, 62.872, 15.722 ns)
   * - 5 ns step
     - 80 s
     - within 0.002%
   * - 10 ns step
     - 77 s
     - within 0.004%
   * - trtol 15
     - 80 s
     - code 32 0.05% short
   * - trtol 30
     - 58 s
     - code 8 1.7% short
   * - chgtol 1e-15
     - 58 s
     - code 32 0.07% short
   * - chgtol 1e-14
     - 47 s
     - code 8 3.0% short
   * - trap instead of gear
     - 64 s
     - code 32 0.03% short

None of the tolerances keeps every width within 0.01% and saves much. Two
changes do. Magic extracts one device for each finger, so the 126 one-LSB
cascode fingers of bits 0 to 5 and the 120 fingers of bits 6 to 9 were 246
of the core's 298 MOS devices. ``make extracted`` merges each group of
parallel fingers (same gate, bulk, size and nets, drain and source in either
order) into one device with ``m`` and their diffusion areas shared out
(``layout/merge_fingers.py``, 55 devices), and the configuration simulates
that netlist, which sign-off matches against the schematic like Magic's
own. The kit scales each device's mismatch with its ``m``, so a merged group
draws as the schematic's multi-finger device does. On a trial comparator the
merged netlist gave the same widths as Magic's (516.70 and 516.70 ns at code
1, 15.915 and 15.914 ns at code 32, ``function`` at tt) in 53 s of CPU with
four other runs on the machine. A 5 ns step was tried as well. It kept the
widths of ``function`` at tt, but in whole runs the trim searches then
stopped at some corners with the time step too small just after a trim
change or a Set edge (``code1`` at ss_hot at 1.36 us, for one). The same
deck at 2 ns ran through, with and without KLU and on Magic's netlist too,
so the benches stay at 2 ns. With these changes the whole ``.ci/run`` on a
clean clone took 32.7 minutes and 233 CPU-minutes on 8 cores, against 448
CPU-minutes for the whole ``make signoff`` before, and still almost twice the
plan's 120 (``cpu_budget`` in ``signoff/pending``).

The codes bench measured each code twice, on the way up and on the way down.
It now takes each code once, short and long codes in turn (1, 32, 2, 31 and
so on), so each pulse follows one of very different length, and loads the
next code as Set falls. At tt, at a 5 ns step, it gave 1.22% at code 19
(1.21% at code 19 before) in 559 s with other runs on the machine, against
1,407 s in the last whole run, and the code-1 bench (mostly the search) took
164 s against 275 s.

Where the time goes now
-----------------------

A profile of ``code1`` at tt on the committed circuits (the deck with
``rusage`` added, ``signoff sim`` alone on the machine) took 171 s: 9,519
accepted and 2,442 rejected time points in 7.5 us, 35,882 Newton
iterations, and 156 s of the 169 s of analysis spent loading the devices.
The ramps at the 2 ns step take 3,308 of the points. The rest fall in
clusters at the events of each search step: the trim change with its
boost (about 295 points over 40 ns), the end of the boost (152), the rise
of Set (178) and the decision with the fall of Set (171). In ``codes`` at
tt the search took 8,883 points and the 32 pulses after it 18,623 (about
580 a code) in 589 s.

Two charge tolerances were tried again on these circuits, with every other
setting as committed:

.. list-table::
   :header-rows: 1

   * - chgtol
     - ``code1`` at tt
     - Other corners
   * - 1e-16 (committed)
     - 35,225 iterations, 501.240 ns
     -
   * - 1e-15
     - 29,117 iterations, 501.237 ns
     - code 1 within 0.003% at the other four corners, 17 to 20% fewer
       iterations; ``codes`` at tt 85,215 iterations against 114,515 and
       1.195% at code 19 against 1.209%
   * - 1e-14
     - 23,844 iterations, 501.208 ns
     - stopped with the time step too small at ss_cold, ff_hot and ff_cold

At 1e-14 the run at ss_cold stopped at the comparator's decision (the
other two were not examined). Its stored waveform shows the decision inside one 2 ns step with every
line of the bias block steady, so the node that ngspice names (iref) does
not look like the cause. At 1e-15 the code-19 width moved by 0.015%, over the 0.01%
that the benches are held to, so the committed tolerances stay. Reltol
1e-3 with chgtol 1e-14 also stopped with the time step too small, at
tt, at 5.34 us in the fifth search step (not examined further). The lever left is the number of devices, since every device is loaded at every iteration.

The steering bit was then rebuilt with 14 devices instead of 26 (120
devices fewer in the generator), which took 24% off ``function`` and
``code1`` at tt in paired runs (29.5 against 38.7 s and 73.8 against
97.3 s, old and new netlists side by side on the same machine). The
clean-clone ``.ci/run`` that followed took 43.5 minutes and 212
CPU-minutes, with other runs sharing the machine, so that figure is high
by an amount not measured.
