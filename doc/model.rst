Python model of the pulse width
===============================

The model in ``model/`` predicts a pulse width from a handful of figures that
block simulations give at one corner:

.. math::

   w(\mathrm{code}, \mathrm{trim}) = C_\mathrm{node} \int_{V_\mathrm{th}}^{V_\mathrm{start}}
   \frac{dV}{I(\mathrm{code}, \mathrm{trim}, V)} + t_d(\mathrm{slope}) - t_\mathrm{set}

The integral is the familiar C (V_start - V_th) / I, taken over the node
level because a bit's current moves by a few tenths of a percent between
the supply and V_th. I is the sum of the selected bits' currents.

Parameters
----------

``model/bench.py`` makes three runs at the corner it is given, through the
sign-off header and netlist (the core on its extraction).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Run
   * - I(code, trim, V)
     - node current of each of bits 0 to 5, against the node level
     - ``dc_current.sp``: DC sweep of bias, DAC, steering and core at trim
       32 with the node on a bench source from 0.3 of the supply to 20 mV
       above it, one bit at a time
   * - V_th
     - divider tap
     - the same run's operating point
   * - C_node
     - the node's charge per volt between 0.1 V below the supply and V_th
     - ``node_timing.sp``: steering, core and output gate, with each DAC bit
       replaced by a bench current equal to its DC current, codes 4, 8 and 16
   * - V_start
     - supply plus the charge that the Set edge kicks onto the node
     - the same run, a fit of the apparent ramp start against 1 / I
   * - t_d(slope)
     - node crossing V_th to the fall of the output, fitted as a fixed part
       plus an overdrive over the slope
     - the same run
   * - t_set
     - Set to the rise of the output, less Set to the start of the ramp
     - the same run

The bias lines (vc_lo, vc_hi, vbp) of the timing run are bench sources at
the levels of the DC run, so the timing run needs no wake. The apparent ramp
start comes out slightly before Set reaches half supply (about -0.2 ns),
because the first 0.1 V of the ramp sees more capacitance than the chord
below it. The fit takes that up, so only the sum of its terms means
anything.

The transistors' width comes from a third run of the whole generator
(``generator.sp``, the fixture of the benches with the function bench's
steps): a wake, then two code-8 pulses at trim 32 with no search. The
figure ``code8_error_pct`` is the worse of the two pulses against the
model, so a bias line that is still settling after the wake shows up in it.

Results
-------

Every figure below is from one ``signoff sim signoff/dertic.toml model`` run
at each corner, with the core on its extraction. Each run took 67 to 83 s of
CPU (two corners at once on a shared machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (ns)
     - First pulse (ns)
     - Second pulse (ns)
     - Error (%)
     - C_node (pF)
     - V_start (V)
     - V_th (V)
     - I, code 8 (uA)
     - t_d (ps)
     - t_set (ps)
   * - tt
     - 62.56
     - 62.66
     - 62.67
     - 0.19
     - 1.289
     - 1.2056
     - 0.3978
     - 16.60
     - 483
     - 661
   * - ss_cold
     - 64.19
     - 64.61
     - 64.58
     - 0.65
     - 1.421
     - 1.0843
     - 0.3576
     - 16.02
     - 622
     - 924
   * - ss_hot
     - 65.07
     - 65.39
     - 65.35
     - 0.49
     - 1.408
     - 1.0854
     - 0.3574
     - 15.62
     - 390
     - 974
   * - ff_hot
     - 59.12
     - 59.21
     - 59.22
     - 0.17
     - 1.174
     - 1.3258
     - 0.4379
     - 17.63
     - 486
     - 531
   * - ff_cold
     - 59.58
     - 59.65
     - 59.66
     - 0.14
     - 1.180
     - 1.3252
     - 0.4381
     - 17.59
     - 542
     - 482

The planted fault ``bias_boost_gate_open`` ties off the boost copy's gate
to the bits 0 to 5 line. The DC run does not see it, but the first pulse
after the wake does. Under the fault the model bench gave a code-8 error of
5.26% at tt, 7.02% at ss_cold, 10.92% at ss_hot, 5.01% at ff_hot and 2.22%
at ff_cold, against the 1.5% limit.

Calibration bench
-----------------

The command bench ``calibration`` (``model/calibration.py``) runs the
logic's search on the model at one corner. Its DC run is the model's, with
bit 0 swept again at 16 trims over 9 node levels each. At each level we fit
the trim's ratio form, (n_0 + sum n_k b_k) / (1 - sum d_k b_k) over the trim
bits b_k, to 14 of those trims (0, the six single bits, 63 and the six with
one bit clear), which gives the bit-0 current at every trim from 0 to 63.
Trims 21 and 42 are left out of the fit as its check (``trim_fit_check_pct``),
and the bench fails above 0.2%. Each op costs about 2 s of CPU because the
trim change sends it into gmin stepping, so the fit takes a quarter of the
CPU of 64 sweeps. The timing run and its terms (C_node, V_start, t_d and
t_set) are the model's own at trim 32, so t_d at code 1 is carried out from
the fit over codes 4 to 16.

The code-1 widths go in ``w1_model.txt`` (one trim a line, in ps), and
``tb/dertic_calibration_tb.sv`` runs ``rtl/dertic_logic.sv`` on them in
Icarus from the rise of enable to the rise of ready. The testbench checks
six search pulses, no cal_error, and that the landed trim and the next one
bracket the keep threshold of 199 clock edges. ``error_pct`` is the model's
width at the landed trim against 500 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - done (us)
     - Trim
     - Width (ns)
     - Error (%)
     - Nearest trim
     - Fit check (%)
     - CPU (s)
   * - tt
     - 6.445
     - 33
     - 498.94
     - 0.21
     - 33
     - 0.009
     - 59
   * - ss_cold
     - 6.990
     - 36
     - 500.30
     - 0.06
     - 36
     - 0.012
     - 96
   * - ss_hot
     - 6.535
     - 39
     - 499.23
     - 0.15
     - 39
     - 0.009
     - 79
   * - ff_hot
     - 7.035
     - 26
     - 497.56
     - 0.49
     - 25
     - 0.010
     - 81
   * - ff_cold
     - 7.045
     - 26
     - 498.87
     - 0.23
     - 26
     - 0.008
     - 70

The CPU is the whole ``signoff sim`` run at that corner, two corners at once.
The time to ready is 0.5 us longer where the last trial bit is dropped,
because the trim then changes once more and the logic waits out its settling.
At ff_hot the search lands one trim above the nearest, because trim 26 at
497.56 ns still counts 199 edges.

Jitter from the ``.noise`` figures and the DAC mismatch term are not in
the model yet.
