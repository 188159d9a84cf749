Runs at the crossed corners
===========================

The locked corners pair slow devices with the low supply and wcs passives,
and fast devices with the high supply and bcs passives. The specification's
ranges also allow the other pairings, so each block's shortest bench was run
once at eight crossings, outside CI, with ``make crossed``
(``review/crossed.toml``, ``signoff sim`` with eight jobs). The core ran on
its extracted netlist, everything else on the schematic.

The last run (21 minutes and 158 CPU-minutes on 8 cores) took ``function``,
``code1023`` and the block benches on the circuits committed alongside this
file, with the second vc_hi self-cascode that bits 6 to 9 switch in.
``code1`` and ``codes`` were not run again. Their columns below are from the
run before (11 minutes and about 85 CPU-minutes), on circuits that differ
only in that second self-cascode, which is off below code 64. Every figure
of ``function`` and of the block benches came out the same in both runs but
``steer_sweep``, whose bit 9 switches the second self-cascode in, and
which moved by up to 0.07 points.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_hot_1v32, ss_cold_1v32
     - ss
     - 1.32 V
     - 85 C, -20 C
     - wcs
   * - ff_hot_1v08, ff_cold_1v08
     - ff
     - 1.08 V
     - 85 C, -20 C
     - bcs
   * - ss_cold_bcs, ss_hot_bcs
     - ss
     - 1.08 V
     - -20 C, 85 C
     - bcs
   * - ff_hot_wcs, ff_cold_wcs
     - ff
     - 1.32 V
     - 85 C, -20 C
     - wcs

Whole generator
---------------

``code1`` runs the trim search and one code-1 pulse, and ``codes`` the
search and then codes 1 to 32. ``function`` gives the untrimmed ratio
error of codes 8 and 32 to code 1 at trim 32.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Landed trim
     - Code 1 after trim (ns)
     - Codes 1 to 32 after trim
     - Code 1 at trim 32 (ns)
     - Ratio error at trim 32
   * - ss_hot_1v32
     - 50
     - 500.8
     - 1.55% (code 32)
     - 569.3
     - 1.34%
   * - ss_cold_1v32
     - 44
     - 502.1
     - 1.54% (code 19)
     - 546.7
     - 0.62%
   * - ff_hot_1v08
     - 9
     - 501.8
     - 1.23% (code 23)
     - 425.9
     - 0.31%
   * - ff_cold_1v08
     - 12
     - 501.9
     - 1.89% (code 23)
     - 434.4
     - 1.06%
   * - ss_cold_bcs
     - 10
     - 502.1
     - 6.08% (code 31, over 3%)
     - 432.2
     - 3.07% (over 3%)
   * - ss_hot_bcs
     - 13
     - 500.9
     - 2.55% (code 23)
     - 440.1
     - 0.96%
   * - ff_hot_wcs
     - 48
     - 501.9
     - 1.92% (code 32)
     - 563.5
     - 2.08%
   * - ff_cold_wcs
     - 48
     - 502.2
     - 0.81% (code 32)
     - 565.3
     - 1.02%

Every search lands between trims 9 and 50, so every crossing keeps at least
four steps of the range to spare, and code 1 comes within 0.44% of 500 ns.
One crossing fails. At ss_cold_bcs codes 1 to 32 after the search come to
6.08% at code 31, and the untrimmed ratio error to 3.07%. The error grows
with the code, so it is a fixed delay: about 0.98 ns after the search,
which lands at trim 10, against about 0.41 ns at trim 32 (from code 32 in
``function``). The
comparator's own bench at this crossing gives a net delay of only 272 ps at
32 LSB (below), at the bench's trim. The comparator's bias leg mirrors the
reference diode, whose current falls as the trim goes down, and at this
crossing the comparator's tail already sits at 0.12 V, so the short codes
lose most at the low trims that small capacitors need. That is our reading
of these runs, not a confirmed cause. The case stays in
``signoff/pending`` as ``crossed_ss_cold_bcs``. The first run of these
crossings, on the circuits before the drivers of bits 6 to 9 and the
steering bit changed, gave 7.16% there (trim 5).

Code 1023
---------

``code1023`` runs the search, then fires code 1023 once, 20 times at
10 MHz (Set 50 ns high) and 20 times at the 35 ns minimum Set low (15 ns
high), with the code held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Narrowest to widest of 41 pulses (ns)
     - Lowest peak
   * - ss_hot_1v32
     - 0.994 to 1.000
     - 101.4%
   * - ss_cold_1v32
     - 0.974 to 0.976
     - 101.7%
   * - ff_hot_1v08
     - 1.006 to 1.022
     - 101.2%
   * - ff_cold_1v08
     - 1.038 to 1.054
     - 101.6%
   * - ss_cold_bcs
     - 1.345 to 1.370
     - 102.0%
   * - ss_hot_bcs
     - 1.322 to 1.337
     - 101.7%
   * - ff_hot_wcs
     - 0.796 to 0.798
     - 101.1%
   * - ff_cold_wcs
     - 0.789 to 0.791
     - 101.3%

Every pulse is present and within 0.3 to 1.5 ns at every crossing. The
widest, 1.370 ns at ss_cold_bcs, is the last pulse of the 35 ns train, and
the width grows by at most 25 ps along a train.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - steer_sweep flat
     - steer_leak
     - trim step settle, with boost
     - net delay at 32 LSB
     - tail Vds
     - comparator idle
     - Set to pulse
   * - ss_hot_1v32
     - 2.55%
     - 0.006%
     - 240 ns
     - 74 ps
     - 0.33 V
     - 176 uA
     - 448 ps
   * - ss_cold_1v32
     - 1.45%
     - 0.002%
     - 209 ns
     - 196 ps
     - 0.27 V
     - 173 uA
     - 401 ps
   * - ff_hot_1v08
     - 3.48%
     - 0.038%
     - 216 ns
     - 123 ps
     - 0.31 V
     - 175 uA
     - 445 ps
   * - ff_cold_1v08
     - 1.56%
     - 0.014%
     - 156 ns
     - 240 ps
     - 0.24 V
     - 169 uA
     - 419 ps
   * - ss_cold_bcs
     - 1.93%
     - 0.001%
     - 259 ns
     - 272 ps
     - 0.12 V
     - 120 uA
     - 622 ps
   * - ss_hot_bcs
     - 3.69%
     - 0.003%
     - 274 ns
     - 209 ps
     - 0.18 V
     - 136 uA
     - 655 ps
   * - ff_hot_wcs
     - 2.05%
     - 0.076%
     - 165 ns
     - -62 ps
     - 0.47 V
     - 202 uA
     - 327 ps
   * - ff_cold_wcs
     - 1.31%
     - 0.028%
     - 168 ns
     - 85 ps
     - 0.40 V
     - 198 uA
     - 294 ps

The steering's flatness misses its 0.1% everywhere, as at the locked corners
(``steer_flat`` is open). The leakage and the trim step settle hold at every
crossing. Without the boost the line's time constant at trim 0 comes to
108 ns at ss_hot_bcs, over the plan's 100 ns, and the boost after every
trim change covers it. The comparator's net delay comes from
``comparator_delay`` on the schematic with the drawn core's wiring added as
estimates. The output stage (``nor_load``) works at every crossing, with
rising edges of 116 to 231 ps into the 200 fF switch gate.
