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

@RESULTS@

The planted fault ``bias_boost_gate_open`` ties off the boost copy's gate
to the bits 0 to 5 line. The DC run does not see it, but the first pulse
after the wake does.

Jitter from the ``.noise`` figures and the DAC mismatch term are not in
the model yet.
