Runs at the crossed corners
===========================

The locked corners pair slow devices with the low supply and wcs passives,
and fast devices with the high supply and bcs passives. The specification's
ranges also allow the other pairings, so each block's shortest bench was run
once at eight crossings, outside CI, with ``make crossed``
(``review/crossed.toml``, ``signoff sim`` with three jobs, 24 minutes and
58 CPU-minutes). The core ran on its extracted netlist, everything else on
the schematic, with the circuits as committed alongside this file.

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

``code1`` runs the trim search and one code-1 pulse. ``function`` gives the
untrimmed ratio error of codes 8 and 32 to code 1 at trim 32.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Landed trim
     - Code 1 after trim (ns)
     - Code 1 at trim 32 (ns)
     - Ratio error at trim 32
   * - ss_hot_1v32
     - 53
     - 501.2
     - 581.8
     - 0.94%
   * - ss_cold_1v32
     - 43
     - 501.5
     - 541.8
     - 1.09%
   * - ff_hot_1v08
     - 14
     - 501.2
     - 440.9
     - 0.61%
   * - ff_cold_1v08
     - 10
     - 500.6
     - 428.5
     - 1.95%
   * - ss_cold_bcs
     - 5
     - 501.7
     - 418.5
     - 4.46% (over 3%)
   * - ss_hot_bcs
     - 12
     - 502.2
     - 439.0
     - 1.84%
   * - ff_hot_wcs
     - 55
     - 502.2
     - 594.6
     - 2.01%
   * - ff_cold_wcs
     - 49
     - 502.1
     - 568.2
     - 0.75%

Every crossing lands inside trim 4 to 59, ss_cold_bcs with one step to
spare (trim 5) and ff_hot_wcs with four (trim 55). One figure fails: at
ss_cold_bcs the untrimmed ratio error is 4.46%, code 32 running 4.5% long
against code 1. That crossing gives the slowest comparator of all (below),
and at trim 32 its node is small and its ramp fast. The case is listed in
``signoff/pending`` as ``crossed_ss_cold_bcs``.

Later, ``codes`` (the trim search, then codes 1 to 32) was run once at
ss_cold_bcs with ``signoff sim review/crossed.toml codes``, on the circuits
of the table above but with the core's fingers merged and a 5 ns step. The
search landed at trim 5 and codes 1 to 32 came to 7.16% at code 31, against
3%. The error grows with the code by about 0.2% a code (code 2 at 0.75%,
code 8 at 1.73%, code 32 at 6.40%), so it is a fixed delay of about 0.9 ns,
where the same bench at ss_cold with wcs passives gives about 0.25 ns
(2.66% at code 23). The analysis is in ``doc/failures.rst``. The circuits
have changed since (the bits 6 to 9 drivers), and none of the crossings
was run again on them.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - steer_sweep flat
     - steer_leak
     - trim step settle
     - net delay at 32 LSB
     - tail Vds
     - comparator idle
     - Set to pulse
   * - ss_hot_1v32
     - 2.49%
     - 0.006%
     - 286 ns
     - 74 ps
     - 0.33 V
     - 176 uA
     - 570 ps
   * - ss_cold_1v32
     - 1.46%
     - 0.002%
     - 260 ns
     - 196 ps
     - 0.27 V
     - 173 uA
     - 493 ps
   * - ff_hot_1v08
     - 3.39%
     - 0.040%
     - 226 ns
     - 123 ps
     - 0.31 V
     - 175 uA
     - 579 ps
   * - ff_cold_1v08
     - 1.57%
     - 0.014%
     - 204 ns
     - 241 ps
     - 0.24 V
     - 169 uA
     - 522 ps
   * - ss_cold_bcs
     - 2.01%
     - 0.001%
     - 270 ns
     - 272 ps
     - 0.12 V
     - 120 uA
     - 744 ps
   * - ss_hot_bcs
     - 3.77%
     - 0.003%
     - 281 ns
     - 209 ps
     - 0.18 V
     - 136 uA
     - 816 ps
   * - ff_hot_wcs
     - 1.89%
     - 0.080%
     - 219 ns
     - -62 ps
     - 0.47 V
     - 202 uA
     - 434 ps
   * - ff_cold_wcs
     - 1.31%
     - 0.027%
     - 203 ns
     - 85 ps
     - 0.40 V
     - 198 uA
     - 375 ps

The steering's flatness misses its 0.1% everywhere, as at the locked corners
(``steer_flat`` is open). The leakage and the trim step settle hold at every
crossing. The comparator's net delay at 32 LSB comes from
``comparator_delay`` on the schematic with the drawn core's wiring added as
estimates, and is worst at the slow and cold crossings (272 ps at
ss_cold_bcs, about 1.7% at code 32), which is the ``function`` miss above.
The comparator's tail keeps 0.12 V at ss_cold_bcs. The output stage
(``nor_load``) works at every crossing, with rising edges of 116 to 231 ps
into the 200 fF switch gate.
