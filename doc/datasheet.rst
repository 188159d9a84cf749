Dertic datasheet
================

Dertic makes one output pulse for each rising edge of Set, as wide as the
time that a binary-weighted current needs to discharge the timing node from
the supply to one third of it. The width is 500 ns divided by the 10-bit
code. A 6-bit trim of the DAC's unit current sets the scale, and a
successive-approximation search that counts both edges of a 200 MHz clock
across a code-1 pulse finds it on chip.

This page describes the analog macro. The core (timing capacitor, reset
switch, steering cascodes, comparator and divider) is drawn, and every
bench that includes it runs on its extracted netlist (capacitance only,
with each group of Magic's parallel fingers merged into one device). The
rest is simulated on the schematic. Every figure names the run that
made it. The Python model is still to come, and the rows that depend on it
are listed in ``signoff/pending``. The trim-search logic is described at the
end of the page.

Operation
---------

While Set is low, a PMOS switch holds the timing node at avdd. The node
holds about 1.25 pF: 0.52 pF of MIM, the comparator's 650 fF slope-lead
capacitor, the drains of the node cascodes and the drawn wiring. When Set
rises, every bit selected by the code steers its current from the dump to
the node, and the node ramps down at about 1.6 mV/ns per unit of code. The
comparator compares the node with the divider tap at avdd/3. Its decision
sets the stop latch, which returns every bit to the dump at once, so the
node halts a few millivolts below the threshold and no source leaves
saturation. The output is the NOR of stop, the delayed set_b and the
undelayed set_b, so it is held low whenever Set is low, and it drives the
gate of the amplifier's pull-down switch (about 200 fF). When Set falls,
stop clears and the node recharges within a few nanoseconds.

Each bit is one NMOS source and two cascodes, one with its drain on the
node and one with its drain on avdd (the dump). The cascode that carries the
current has its gate on the cascode line (vc_lo for bits 0 to 5, vc_hi for
bits 6 to 9) and the other's gate is at avss, driven by low-swing drivers
whose high rail is the line. The source's drain therefore sits at one
voltage whichever way the current goes, so no node inside a selected bit
moves when it is switched, and its wire from the DAC holds still during the
ramp. Every bit runs at one current density (one 0.3u/0.5u cascode finger
per LSB in bits 0 to 5, 16-LSB fingers in bits 6 to 9), so what is left of
the node voltage's effect on the bit current is common to the codes and
the trim takes it out. The dump lets go only once the node cascode
conducts, and comes back first.

Bits 0 to 5 always flow, into the node or the dump, and stop only in
power-down. Bits 6 to 9 are switched off below their cascodes by a series
switch when unselected, on a gate line of their own, so switching them does
not disturb the precise bits. An idle bit of 6 to 9 keeps its dump cascode
on, so its source wire floats up and its node cascode is cut off hard. The
drivers of bits 6 to 9 are built from 8 um fingers, their pull-ups sit in a
well on vc_hi, and their logic runs from a supply header that opens in
power-down, which keeps the power-down current low without slowing code
1023. Each pulse of those bits takes about 0.8 pC of cascode gate charge
from vc_hi, so while any of them is selected a second self-cascode with a
seven-fold feed (28 LSB) joins the line and puts that charge back within a
Set low time. The line keeps its level, and code 1023 keeps its width
through trains at 10 MHz and at the 35 ns minimum Set low. Below code 64 the
second feed is off and costs no current. The comparator couples the node into its mirror through the lead capacitor,
which makes it decide a fixed time ahead of the crossing on any steady
ramp. Five inverters on the set path of the output NOR delay the rising
edge of the pulse by the start-up time of the steering, so the remaining
fixed delays cancel between the two edges.

Mismatch budget
---------------

Width at code k against code 1 depends on the ratio of the selected bits'
current to bit 0's, so the budget is the sigma of any code's current against
code 1. The kit gives 3.9 mV um for VT and 0.5% um for the current factor of
lv NMOS. A source at gm/ID near 10 gives 0.21% for bit 0 (352 um2, four
units as a series-parallel pair) and 0.15% for bit 1. A cascode's VT
mismatch reaches the current through the source's output conductance, which
near the edge of saturation is 0.25 to 0.5 /V. With one 0.3u/0.5u finger
(10 mV sigma) that adds 0.27% to bit 0.

.. list-table::
   :header-rows: 1

   * - Bit
     - Source
     - Cascode
     - Total
   * - 0
     - 0.21%
     - 0.27%
     - 0.34%
   * - 1
     - 0.15%
     - 0.19%
     - 0.24%
   * - 2
     - 0.21%
     - 0.14%
     - 0.25%
   * - 5
     - 0.07%
     - 0.05%
     - 0.09%

The worst code against code 1 is code 4, at 0.42% sigma by this
calculation and 0.46% over 30 samples of a DC bench at tt (first cut of the
cascode steering, schematic). That is over the plan's 0.35%, and at ss_cold
the cascode's share about doubles, because the source sits closer to the
edge of saturation there. Cascodes of the same W/L and about 16 times the
area in bits 0 to 2 would bring it under the budget for a few fF more on
the node.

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
     - High discharges the node and low recharges it. Set stays low for at
       least 35 ns and high until the pulse has ended. It may repeat at up
       to 10 MHz, the specification's repetition rate, with any code whose
       pulse fits in the high time. Code 8 and code 1023 hold their rows
       in trains at 10 MHz, and code 1023 also at the 35 ns minimum low
       time with 15 ns high
   * - code[9:0]
     - in
     - width code, changed only while set is low
   * - trim[5:0]
     - in
     - DAC unit current. Each bit moves its units from the reference diode
       to the legs, so the legs carry 50 uA x (200 + trim) / (6 x (259 - trim)),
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

A third rule comes from the steering. Selecting a bit of 6 to 9 closes its
series switch, and the drain of its source falls and kicks vg_hi through
the source's gate capacitance: by 34 to 46 mV from ss_cold to ff_hot when
bit 9 is selected, 0.3 to 1.2 mV after 300 ns and under 0.12 mV after
500 ns (probes of vg_hi with Set low, extracted core). A change of bits 6 to
9 must therefore come at least 500 ns before the next rise of Set. Bits 0 to
5 may change at any time while Set is low.

Logic
-----

The logic (``rtl/dertic_logic.sv``, top ``dertic_logic``) drives the macro
from a 200 MHz clock. At enable it lifts pd, boosts the gate lines and either
runs on a trim it already holds or finds one with a six-step search on
code-1 pulses. In run mode set_in reaches set through a gate, so neither of
its edges moves to the clock, and the code register follows code_in only
while set_in is low. Every output is registered except set.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 200 MHz clock, asynchronous reset (low)
   * - enable
     - in
     - wake the macro, then calibrate unless a valid trim is kept
   * - keep_trim
     - in
     - skip the search at enable when a valid trim is held
   * - retrim
     - in
     - rising edge in run mode repeats the last two search steps
   * - set_in
     - in
     - trigger, not locked to clk, reaching set through a gate, so its
       timing is that of set
   * - code_in[9:0]
     - in
     - width code, sampled on clk, so it must meet setup and hold to clk
       and a host on another clock synchronises it first
   * - trim_in[5:0], trim_load
     - in
     - direct trim load for bring-up, in any mode, power-down included
   * - pulse_in
     - in
     - the macro's pulse, synchronised on both clock edges before counting
   * - pd, boost, set, code[9:0], trim[5:0]
     - out
     - to the macro
   * - ready
     - out
     - awake, trim valid, and Set may rise
   * - cal_error
     - out
     - the last search timed out or landed on trim 0 or 63
   * - set_short
     - out
     - a Set low time under 35 ns was seen in run mode

.. list-table::
   :header-rows: 1

   * - Mode
     - pd
     - set
     - code
     - Leaves when
   * - off
     - 1
     - 0
     - held
     - enable rises
   * - wake
     - 0
     - 0
     - held
     - 300 ns after pd falls, to run if keep_trim is high and a trim is held, else to calibrate
   * - calibrate
     - 0
     - from the search
     - 1
     - six search steps (two for retrim), a timeout, or enable falling
   * - run
     - 0
     - set_in AND ready, through the latch
     - code_in while set_in is low
     - enable falls, or retrim rises

Enable falling in any mode powers the macro down at once and puts the held
trim back on the trim lines, so a search cut short leaves the last valid
trim (or none, after reset).

Search
~~~~~~

Each step loads a trial trim (the bits kept so far plus the step's bit,
MSB first) one cycle after Set has fallen. Every trim change raises boost
for 150 ns, and Set rises 500 ns after the change. The counter adds the
synchronised pulse's samples on both clock edges, so one count is 2.5 ns.
Set falls four cycles after the synchroniser sees the pulse fall, or after
150 cycles at most. A count of 199 or more keeps the trial bit, since the
pulse was then about 500 ns long or longer and needs more current. This is the same
arithmetic as ``benches/search.ctl``, and the testbench checks each step
against it.

.. list-table::
   :header-rows: 1

   * - Timing
     - Cycles
     - Time
   * - boost at wake
     - 50
     - 250 ns
   * - wake to ready (trim kept) or to the first trial
     - 60
     - 300 ns
   * - boost after a trim change
     - 30
     - 150 ns
   * - trim change to Set rising
     - 100
     - 500 ns
   * - Set high, at most
     - 150
     - 750 ns
   * - pulse fall seen to Set falling
     - 4
     - 20 ns

A step that reaches 150 cycles ends the search. So does a search that lands
on trim 0 or 63, where the target was never bracketed. Either raises
cal_error and keeps the trim held before the search, and the logic goes on
to run with it, or waits awake with ready low when none is held. cal_error
clears at the next search. From enable to ready a search takes 6.4 to 7.3 us
in the testbench, against 8 us.

A trial bit is kept while the count reaches 199, not 200. Keeping it at 200
would land on the highest trim whose pulse still lasts 500 ns, up to one
trim step (about 4.4 ns) long. At 199 the threshold sits about half a step
below 500 ns, so the landed code-1 width is centred on 500 ns within half a
step and one count. In the testbench each search lands on the trim nearest
500 ns (499.0, 499.7 and 501.0 ns in its three tables).

The search trims the code-1 width at the supply and temperature where it
runs. The node swings over two thirds of avdd while the DAC current comes
from the fixed iref, so after the search the width follows the supply, and
temperature moves it too. With trim 32, where the search lands at tt,
code 1 was 500.2 ns at 1.2 V and 27 C, 477.5 ns (4.6% short) at 1.08 V,
523.2 ns (4.6% long) at 1.32 V, 492.3 ns (1.6% short) at -20 C and
501.8 ns at 85 C (``signoff sim signoff/dertic.toml function --corner
tt`` with ``--at`` on the supply or the temperature, extracted core, the
rest on the schematic). Those moves are of the
order of the code-1 width's 2.5%, so the host retrims, with the retrim
input, after a change of the supply or the temperature.

Run mode
~~~~~~~~

Set is set_in AND ready_gate, where ready_gate is a latch that passes ready
only while set_in is low. A set_in that is high while ready rises (for
example, held through calibration) therefore gives no pulse until its next
rising edge. Code 0 gives no pulse, because the gate also needs a nonzero
code register. The code register loads code_in on every clock while the
synchronised set_in is low, which stops it at most 10 ns after set_in rises.
code_in must be stable from 20 ns before to 20 ns after set_in rises.

code_in is a synchronous input. It is sampled on the rising edge of clk,
and the flow times it as launched 1 ns after that edge, so it must meet
setup and hold to clk. A host on another clock synchronises code_in to clk
first. The code register and the change detector of bits 6 to 9 take
code_in on the same edge, and a change that lands on that edge can reach
the register while the detector misses it, which skips the 500 ns hold
described below.

We keep to the rule on bits 6 to 9 by holding ready low for 500 ns after
any change of code bits 6 to 9 (and after any trim change). Because ready
reaches the gate while set_in is low, a rise of set_in inside that window
gives no pulse at all rather than a short one, and the host sees ready low.
A host that changes bits 6 to 9 should wait for ready before the next Set.
Changes of bits 0 to 5 leave ready high.

set_short counts the low samples of set_in on both clock edges between a
fall and the next rise in run mode. It is raised below 14 samples, so a low
time of 35 ns or more never raises it and one under 32.5 ns always does.
Set itself is not stretched. set_short stays high until the next wake.

The testbench (``tb/dertic_logic_tb.sv``) stands the macro in with a width
table, W1(trim)/code plus 0.4 ns, read from ``tests/cases/logic_w1_*.txt``,
and the reset test (``tb/dertic_logic_reset_tb.sv``) counts outputs that
are unknown after reset. ``make logic`` runs both.

The cosimulation bench (``benches/cosim.sp``) runs the logic in ngspice's
d_cosim with Icarus against the whole generator on transistors. After the
bench's own six-step search, the logic is loaded with the first four bits of
its trim and given a retrim, so it repeats the last two steps itself and
drives trim, boost and set through the kit buffers. One code-1 pulse is then
fired through the logic's Set gate at the trim it lands on, and the bench
prints that trim beside the bench's own.

Results
-------

The figures of every specification row, at each corner, are in the results
table of the README, from the last whole sign-off run. The block figures
behind the design review are in ``doc/review_runs.rst``.

.. figure:: pulses.png

   Timing node, threshold, Set and output at typical after the trim search,
   for codes 1, 4 and 16 (``make demo``, schematic, tt). The run was made on
   the first cut, with the steering switches above fixed cascodes and the
   core not yet drawn, and has not been made again since. The plot is made
   by ``doc/plot_pulses.py`` from that run's waveform.

.. figure:: core_layout.png

   The drawn core (``make layout_png``, from ``layout/core.py``), with its
   three MIM plates (timing capacitor, slope lead and divider decoupling)
   above the device rows. Its DRC and LVS pass in ``signoff/core.toml``.
