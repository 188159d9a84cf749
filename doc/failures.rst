Design failures
===============

Each entry is a failure met while building the generator, with its cause and
the fix that went in. Figures name the run that showed them; all are schematic
simulations.

Steering enable inverted
------------------------
The first whole-generator run at tt (``function``) never saw the timing node
move: the pulse rose and timed out after 1 us. The enable of the steering
block was built as a NOR of set_b and stop followed by an inverter, which gives
set_b OR stop, so every bit stayed on the dump while Set was high. The NOR now
drives the enable line directly, sized for the ten NAND inputs.

Stop times lost to rounding
---------------------------
The bench scripts stop the transient at set times to move Set, trim and code.
ngspice takes the stop time as text of five significant digits and compares it
with ``=``, so a stop could round into the past and the run went on to its
end. Stops now use ``>=`` with the time rounded up to the printed step
(``benches/advance.ctl``).

Timestep too small at logic edges
---------------------------------
After the steering block gained its pd input, ``function`` at tt stopped with
"timestep too small, trouble with node pd" right after a level source stepped.
The bench sources stepped in zero time straight into the kit buffers. Each
level source now reaches its buffer through 10 kOhm and 10 fF, which gives a
0.1 ns edge at the buffer input.

Comparator too slow for short codes
-----------------------------------
The first comparator (PMOS pair into a mirror load, clamped first-stage
output, inverter stages) took 723 ps at code 32 and 1105 ps at code 8 from the
crossing to stop in ``comparator_delay`` at tt, and about 850 ps net at code 32
at the slow corners. The pair integrates the ramp's current imbalance on the
first-stage output, so the delay grows as one over the square root of the
slope and the trim cannot remove it. In the whole generator this made code 8
2.3% long and code 32 9.3% long at mid-scale trim (``function``, tt).

Supply current over the limit
-----------------------------
``supply`` at tt printed 559 uA against the 500 uA limit. The bias block drew
about 223 uA from avdd at trim 32 (a 100 uA line diode, a boost reference
that never switched off, and generous cascode and bits 6 to 9 generators), and
more at trim 63, where the line current scales with the trim.

Power-down leakage of the DAC
-----------------------------
The bias and DAC bench at ff_hot drew 6.6 uA in power-down, 4.1 uA of it
subthreshold leakage of the DAC bits (bit 9 alone 2.2 uA) through dump
switches that stayed on. The steering block now opens both switches of every
bit in power-down, so the idle DAC drains float.

Cascoded trim legs did nothing at the slow corners
--------------------------------------------------
With a cascode on every trim leg, the PMOS trim reference at 1.08 V and ss
sat near 0.45 V, too low for the legs, and the trim had no effect at ss_cold
and ss_hot. The legs now run without cascodes. Their drain error is common to
every code, so the trim removes it.

Bits 6 to 9 ratio over corners
------------------------------
Feeding the bits 6 to 9 line from the trimmed PMOS reference moved the ratio
of bit 6 to 64 times bit 0 by 24% over corners, because the short line diode
tracked the long bit sources only loosely. That line is now fed from a
replica of four bit-0 units on the bits 0 to 5 gate line, and the ratio holds
within -1.9% to +0.7%.

Pulses long in proportion to the code
-------------------------------------
With the faster comparator, ``function`` at tt still gave code 32 5.6% long
and code 8 1.3% long. Probing the bit currents showed bit 5 losing 12% of its
current over the last 0.2 V of the code-32 ramp. Two things combine there.
The bit sources sit near the edge of saturation, so a few millivolts lost on
their drains cost percent of current, and the selected bits' drains follow
the node down once the node switch leaves saturation, dragging the cascode
line (vc_lo) with them through the cascodes' gate-drain capacitance. The
drains' own capacitance also feeds the bit over that part of the ramp. All of
it scales with the code, so the trim cannot take it out. The cascodes are now
1u by 1u for each LSB in 1u fingers that share drains (4u by 1u before), the
node switches run at about 30 uA/um, and vc_lo carries decoupling. Code 32
then came to about 2% at mid-scale trim. The effect is still there, and it
is why the mismatch row of codes 1 to 32 stays open.

Decoupling slowed the cascode line
----------------------------------
The first vc_lo decoupling (5 pF, on a 4 uA generator with an 8-finger boost
copy) left the bit-0 current 5% off at 300 ns after wake at ss_cold in
``bias_wake``, and the boosted trim step in ``bias_trim`` took 497 ns to
settle at ss_cold against the search's 500 ns wait. The decoupling is now
2.5 pF, the generator runs two 4 uA fingers and the boost copy 32, which
brought those to 0.46% and 228 ns, with code 32 at mid-scale trim moving from
2.00% to 2.06% (``function``, tt).

Latch flipped by a long time step
---------------------------------
At a maximum time step of 20 ns the stop latch sometimes flipped within one
0.4 ns step while the comparator had not decided, cutting code 1 short by up
to 4% and code 8 by 5%, and the results moved with the step size. At 2 ns and
below the widths agree to within 0.01%. Every bench now runs with a 1 ns
maximum step. The wake bench starts its power-down as a second transient from
the DC state, because a literal 1 ms at that step costs about 70 CPU-minutes.

Timestep too small at the reference node
----------------------------------------
Several runs (``function`` at ss_hot, ``codes`` at ff_hot and tt) stopped
with "timestep too small, trouble with node iref" at a comparator decision.
ngspice's default gmin on the tiny reference and trim-leg currents is the
cause as far as we can tell: with gmin at 1e-13 and rshunt at 1e12 Ohm (1 pA
per node) every one of them ran through, and the widths moved by under 0.05%.

Runt pulse at every fall of Set
-------------------------------
The waveform of ``make demo`` at tt showed a 130 ps pulse peaking at 0.92 V
on the switch gate at every falling edge of Set. The stop latch clears from
the comparator's own Set inverter, while the output NOR saw Set only through
its five-inverter matching delay, so for about 0.4 ns it saw Set still high
and stop already low. None of the benches looked past the first fall of the
output. The NOR now has a third input, set_b taken straight from Set, so the
output is held low the moment Set falls and the delay shapes only the rising
edge. The ``function`` bench prints the output's peak from 1 ns after each
pulse to the next rise of Set (row ``output_low_after_pulse``): 76.4% of the
supply at tt before the change, 0.009% after it.

Bits 6 to 9 dead after a wake
-----------------------------
The boost mirrors of the bits 6 to 9 lines took their gate from vp_h, and
vp_h hung from one LSB replica with 2.5 pF of mirror gates on it. At wake it
had not moved when the boost ended, so vc_hi charged its 9.6 pF from 1.84 uA.
In a bias and DAC wake run at tt (trim 32, bits 6 to 9 on, exploration deck)
vc_hi was at 2.5 mV and bit 6 at 0.02% of its current 300 ns after the wake.
Every bits 6 to 9 boost now hangs from vph_b, a boost copy of vp_h driven by
32 replicas on the vg_lo and vc_lo boost copies, vp_h joins vph_b during the
boost, and a follower drives vc_hi to a copy of its self-cascode. In the same
run bit 6 came to within 0.95% at 300 ns, and to 0.5% once the two drops
below were removed.

A boost copy hung by its drain kicked vg_hi
-------------------------------------------
The first vg_hi boost copy shared its gate with the line and was switched at
its drain. When the boost ended, its drain collapsed under a gate that was
still on vg_hi and took 6 mV off the line, which left bit 6 2.5% low at
300 ns (exploration deck, tt). The copy is now a diode on a node of its own,
joined to vg_hi by a transmission gate as the vg_lo copy is, so it keeps its
own charge when it lets go. Bit 6 then came to within 0.5% at 300 ns.

Boost devices leaked in power-down
----------------------------------
With the replicas of vph_b on the vg_lo boost copy and the vc_hi follower's
mirror held at avdd, the bias block drew 0.78 uA in power-down at ff_hot
against 0.36 uA before (DC run of the bias alone). The vg_lo boost copy floats
near 0.2 V on the leakage of its feed, and lv NMOS leak about 5 nA/um there
with their gates at avss. The replicas' cascodes now sit on vcb, which is at
avss between boosts, they reach vph_b through a switch, and the follower
hangs from a supply switch. The block came back to 0.40 uA.

A shared supply switch moved the vg_hi boost
--------------------------------------------
Putting the vp_h copy and the vg_hi boost feed behind one PMOS supply switch
cut their leakage, but the switch's drop set the copy against the line's own
mirrors, and bit 6 came out 2.1% high at 300 ns after wake (exploration deck,
tt). The switch now sits in the replicas' drain path, where its drop does not
matter.

A wide single reference did not mirror by its width
---------------------------------------------------
With the trim legs moved to 50 uA, the PMOS references were first made a
single 35.4 um device, and the bits 0 to 5 line then ran at 4.7 times the
current that the width ratio to its 2 um fingers gives (DC run at tt). We did
not find the cause in the model. Both references are now built of the feeds'
own 2u/0.5u fingers (16 of them), which mirror as expected.

Switch drops offset the bits 6 to 9 boost
-----------------------------------------
Two switches in the boost path dropped enough to move its level. The PMOS
feed switch of the vg_hi copy dropped 0.32 V, so the copy's feed ran with
less drain voltage than the line's and vg_hi landed low. The replicas of
vph_b reached it through a 0.17 V drop, and since they sit near the edge of
saturation they ran about 2% short, which set vp_h 1 mV high. In the
exploration deck at tt, trim 34, bit 6 was 0.92% low at 300 ns. The feed
switch is now an NMOS with its source near vg_hi, and the replica switch is
eight times wider, which brought bit 6 to 0.50%.

The first pulse at code 64 was long at ss_hot
---------------------------------------------
With a 150 ns boost at wake, the first code-64 pulse at ss_hot and trim 42
came out 5.3% long against a steady 1.3% (whole generator at a fixed trim,
exploration deck), because every stage of the chain slews from a rail and
vg_hi only starts once vg_lo, vph_b and vc_hi are up, about 100 ns into the
boost at ss_hot. Head starts for vph_b and vg_hi in a first phase of the
boost brought it to 4.2% at the price of the bits 0 to 5 line. The boost at
wake is now 250 ns, and the same pulse came out 2.2% long. After a trim
change the boost stays 150 ns, since the lines start close to their levels
there.


Code 64 moved with the corner
-----------------------------
The first wake runs with codes 64 missed at ss_cold (3.2%) and ff_hot (5.7%)
while the wake itself added under 1%. Code 64 in steady state was 7.5%
short at ss_cold and long at ff_hot (whole generator at a fixed trim,
exploration deck), because the 4-LSB line diode of bits 6 to 9 ran at three
times the bits' current density, and bit 6 moved from 62.3 to 68.3 LSB over
the corners (DC run of bias and DAC, drains at 0.45 V). A diode of one bit
finger under one cascode finger at 16 LSB kept bit 6 within 63.9 to 66.1 LSB,
and steady code 64 came to within 1.7% at tt, ss_cold, ss_hot and ff_hot, but
it cost too much supply current (below). The line diode is now half a bit
finger at 8 LSB, widened to 5.8u against the narrow-width effect, and bit 6
stays within 64.3 to 66.7 LSB.

Supply current over the limit
-----------------------------
``supply`` at tt (trim 63) came to 513 uA against 500 uA. Moving the trim
units between the diode and the legs puts the legs near the 50 uA of the
reference, 77 uA at trim 63 against 27 uA with the old legs (DC run of the
bias), and the 16-LSB line diode of bits 6 to 9 added 27 uA more. The line
diode went back to 8 LSB, and ``supply`` came to 495 uA. Scaling the legs'
units down against the diode's would save about 38 uA more, but it changes
the trim's corner spread and needs the crossings run again.


Idle bits 6 to 9 leak out of the node
-------------------------------------
With the steering moved into the cascodes, an unselected bit of 6 to 9 has
both cascode gates at avss while its source, whose gate sits on vg_hi, stays
on. Its drain therefore falls to a few millivolts, and the node cascode above
it sees Vgs of zero with the whole node voltage across it. The 288 um of
node cascodes of bits 6 to 9 (0.3u/0.5u fingers) then carry 62 nA from the
node at tt and 5.2 uA at ff_hot (``steer_leak``: 2.95% and 94% of the LSB
against 0.1%). The leakage shortens code 1 by about 2% at tt, so the bit
ratios in the mismatch bench came out 1.1% (bit 1) to 2.2% (bit 5) low, and
it adds about 1% to the flatness of bit 0 in ``steer_sweep``. Stacking two
node cascodes cut it only threefold in a DC check at ff_hot. It is not fixed.
The source of an idle bit must be switched off at its gate, or its drain held
up, and both need a port that the DAC does not have.

Cascode line let the sources into triode at ss_cold
---------------------------------------------------
The first cascode line was the self-cascode with its bottom in triode, the top
moved to the new cascode density. ``steer_sweep`` put the bit sources at
192 mV at tt but 128 mV at ss_cold, where bit 0 moved 5.5% over the sweep.
A bottom made of bit units on vg_lo, forced into triode by the feed, was
tried next. It gave 174 mV at ss_cold, but with four units instead of five it
could not sink the feed at ff_hot and the sources rose to 452 mV, and with
vc_lo hanging on vg_lo the boosted trim step of ``bias_trim`` took 687 ns to
settle at tt (500 ns allowed) and ``bias_wake`` was 3.1% off at 300 ns. The
line is a self-cascode again, with the top at four times the cascode density
and a wider bottom (3u/2u), which gives 187 mV at ss_cold, 268 mV at tt and
365 mV at ff_hot, 230 ns in ``bias_trim`` and 0.57% in ``bias_wake`` at tt.
The spread over the corners is still too wide: at ff_hot the node cascode is
left with 55 mV at the end of the sweep.

Low-swing drivers delayed the discharge
---------------------------------------
The first cascode gate drivers pulled up through PMOS only, with vc (0.67 V
at tt) as their source. In a transient at tt with code 32 the node gate of
bit 5 took 1.4 ns to come up and the node started to fall about 1.9 ns after
Set, 1.4 ns after the output rose, so ``function`` gave 10.9% at tt. The
node gates now also have an NMOS helper from vc, the drivers are twice as
wide, and the enable is two gates from Set, which brought the start of the
code-32 ramp to about 0.69 ns after Set at tt.

Interlocked dump gate was slower
--------------------------------
To start the ramp two gates earlier, the dump gate's pull-down was tried on
the node gate itself instead of the delayed selection. The node gate swings
only to vc, so that pull-down turned on late, and the code-32 ramp started
0.84 ns after Set at tt and 1.52 ns at ss_cold, against 0.69 ns and 1.08 ns
with the delayed selection (transients of codes 32 to 4 at trim 32). The
delayed selection stayed.

Gate charge pulled down the cascode line
----------------------------------------
Charging the node cascode gate of bit 5 at each Set edge took about 30 fC
from vc_lo. On 2.5 pF with the 8 uA line it dipped 11.5 mV and had not
recovered 15 ns later, which held the source of bit 5 13 mV low for the whole
code-32 ramp. The line now runs on 32 uA. With the replica bottom of the next entry in
place, the dip was 6.8 mV at 0.5 ns after the edge and 4.6 mV at 10 ns.

A single cascode does not hold the bit flat to 0.1%
---------------------------------------------------
The target of ``steer_sweep`` is 0.1%. A DC check of one unit source (5u/16u)
under one cascode, swept from the supply to 0.34 V, gave 0.43% to 2.9% at
every size tried (L from 0.13u to 4u, W from 0.3u to 3u per LSB, sources at
0.19 to 0.25 V). The cascodes' gain stays near 45 whatever their length, so
the source's drain moves 15 to 30 mV, and the source's output conductance at
0.2 to 0.25 V is 0.25 to 0.5 per volt of its current. The shape is the same
for every bit at one density and one source voltage, so the trim takes most
of it out, but the row stays open.

Comparator tail in triode at ss_cold
------------------------------------
The comparator's PMOS tail sat on the bias block's vbp line, so its headroom
was the bias diode's overdrive of about 0.25 V. With the inputs at 0.36 V at
1.08 V and -20 C it had 81 mV across it and ran in triode, and the
comparator idled at 43 uA against 95 uA at tt. It now has a local bias (a
copy of vbp into an NMOS mirror and a wide PMOS diode) at a low density,
and a wider pair in weak inversion, so ``comparator_delay`` prints a tail
Vds of 0.142 V at ss_cold (0.081 V before).

A wide single PMOS finger mirrored wrongly
------------------------------------------
A 48 um single-finger PMOS gave about a tenth of the current of the same
width in fingers, in an operating-point deck at ss_cold. Fingers are now
kept at 10 um or less.

Extracted comparator much slower than its schematic
---------------------------------------------------
On the first extracted core ``core_delay`` gave 1185 ps from the crossing to
stop at code 1, at tt. About 13 fF of wiring landed on the first stage's
output, and each fF there costs about 50 ps. Shorter tracks for the fast
nets, a doubled second stage and a larger slope lead brought it back, but
the lead then depends on the pair's gm, which runs the code-dependent delay
from -222 ps at ss_hot to +108 ps at ff_cold (row ``core_net_delay_c32``).

Capacitor plates over the wiring channel
----------------------------------------
In the first drawn core the MIM plates sat over the track channel and
coupled into every track, and the slope lead's bottom plate loaded the
mirror node. The plates now sit beside the channel with the lead's top
plate on the mirror node. Two plate connections at one Metal4 height shorted
mirror to avss, which the extraction's match caught, and they now drop to
the tracks on Metal5.

Off bits leaked in the core delay bench
---------------------------------------
With the sources of the unused bits tied to avss, their wide node cascodes
leaked about 10 uA out of the node at ff_hot in ``core_delay``, which made a
94 ns code-1 ramp. The bench now parks those sources at 0.3 V, as a DAC
source would hold them. When the extracted node grew, the code-1 crossing
fell outside its Set pulse and the bench printed wrong delays, so it now
prints nothing unless each crossing falls inside its own pulse.

Idle bits 6 to 9 switched off below their cascodes
--------------------------------------------------
The leak of the entry above is fixed. Each of bits 6 to 9 now has an NMOS
switch between its source and its cascodes (2u/0.13u per 16 LSB, gates on6
to on9 from the steering block). An idle bit opens the switch and keeps its
dump cascode gate at vc_hi, so its cascode sources float up to about 0.68 V
at tt and the node cascode (gate at avss) is cut off with a reverse Vgs.
``steer_leak`` at ff_hot fell from 94% to 0.15% of the LSB. What was left was
not channel current. An operating point at ff_hot with the node at 1.32 V
gave picoamps of drain current in every node cascode, but about 3 pA of
gate-drain tunnelling per 0.3u of node cascode width (1.5 nA in bit 9 alone).
That current goes with the width of the idle node cascodes, so bits 6 to 9
now run their cascodes at twice the density (2.4u per 16 LSB), which gave
0.080% at ff_hot, 0.028% at ff_cold and under 0.01% at tt, ss_cold and
ss_hot.

Bits 6 to 9 sources near triode at ff_hot
-----------------------------------------
With the cascodes of bits 6 to 9 at twice the density, the one-LSB vc_hi line
(top 0.15u/0.5u, bottom 0.5u/8u) put the source of bit 9 at 107 mV at ff_hot
with the node at the supply, and ``steer_sweep`` gave 12.1% for bit 9. The
line's level fell at the fast corner while vc_lo's rose. The line is now
built like vc_lo, a self-cascode on 4 LSB with its top at four times the
cascodes' density and a 1.5u/4.3u bottom. Operating points with the node at
VDD/3 less 20 mV put the bit-9 cascode source at 0.235 V at ss_cold and
0.230 V at ff_hot, and bit 9 came to 1.98% (ss_cold) and 2.35% (ff_hot) in
``steer_sweep``.

Smaller drawn node made code 32 short
-------------------------------------
With bits 6 to 9 in 16-LSB fingers the extracted core fell from 2100 to 300
devices, and ``function`` took about 1.5 minutes a corner. The node wiring in
the extracted netlist fell from 278 fF to 63 fF, and with the drain junctions
the node lost about 0.35 pF. Code 1 at trim 32 came to 328 ns instead of
438 ns, and code 32 to 8.6 ns, 16% short (``function``, tt). The faster
code-32 ramp (about 90 mV/ns) drives some 50 uA through the comparator's
570 fF slope lead, more than its 40 uA tail, and the stop came 45 mV above
vth. A timing capacitor of 17u x 17u instead of 10u x 10u, tried in the
worktree and not kept, brought code 1 back to 439 ns and the ratio error to
3.5% at tt, 5.3% at ss_cold, 7.1% at ss_hot, 3.7% at ff_hot and 1.8% at
ff_cold, with code 8 within 1.0% everywhere and code 32 short. The timing
capacitor and the comparator's lead, which was sized against the old
wiring, still had to follow the smaller node. The comparator's lead was
then resized on the extracted core (650 fF), and the timing capacitor grown
to 18.7u x 18.7u (0.52 pF), which put code 1 at trim 32 at 501.5 ns and the
ratio error at 0.32% (tt), 1.27% (ss_cold), 0.87% (ss_hot), 0.67% (ff_hot)
and 0.54% (ff_cold) in ``function`` on the extracted core.

Supply and power-down current of the new steering
-------------------------------------------------
``supply`` at tt (trim 63, code 8 at 10 MHz) came to 622 uA against 500 uA.
An operating point at tt and trim 63 with every bit unselected drew 163 uA
through the dump cascodes, because bits 0 to 5 flow all the time (63 LSB at
about 2.6 uA), and 227 uA in the bias block. ``powerdown`` at ff_hot came to
2.14 uA against 2 uA (5.6 uA with the first cut of the steering), and 2.10 uA
once the drivers of the switch gates were cut to 0.5u/1u. An operating point
in power-down at ff_hot put 0.85 uA in the steering block, 0.46 uA in the
bias block and 0.52 uA through the off stacks of cascodes and sources. The
drivers of bits 6 to 9 were then halved with their cascodes (which had been
halved for the gate leakage of the node cascodes), and ``powerdown`` at
ff_hot came to 1.94 uA. With the comparator's larger tail the supply rose
further: 649 uA at tt, of which 235 uA in the bias block, 49 uA into iref,
355 uA in the core (about 172 uA in the comparator, about 165 uA of bits 0
to 5 through the dumps at trim 63), 5 uA in the steering and 5 uA in the
output gate. The supply row is open.

Bit 6 strong once its replica matched the unit
----------------------------------------------
The bits 6 to 9 line is now fed by a replica of the 5.5u/16u unit under a
0.3u/0.5u cascode, where it had a 5u/16u replica under a 1u/1u cascode. An
operating point at tt with the node at 0.8 V gave bit 6 at 69.1 LSB and bit 9
at 553 LSB, and ``dac_step`` at tt gave 2.28 mA for bits 6 to 9 together
against 2.04 mA with the first cut. The line diode (5.8u/2u) was set for
65 LSB with the narrower replica. In the same check a 6.1u diode gave
bit 6 at 65.4 LSB, and 6.2u gave 64.2 LSB. The diode (and its boost copy)
is now 6.1u.

Diode loads slowed the comparator
---------------------------------
Diode loads on both outputs of the comparator's first stage, with the slope
lead kept on the mirror diode, made the constant lag 700 to 1000 ps in
``comparator_delay`` at all five corners. With a stage gain above one, the
lead plate adds a pole at the mirror node that lags more than the plate
leads. Shunt diodes beside the current mirror, each taking about a third of
its side's current, lower the first stage's output resistance instead.

A larger lead plate stopped scaling with the slope
--------------------------------------------------
At 21.75 um the lead moved the code-dependent delay at code 32 by -220 ps at
tt but -350 ps at ss_hot, and its spread over the corners went to 353 ps
(``core_delay``, extracted). The lead current at code 32 (C s, about 36 uA)
outgrows the current on the mirror side. The plate is 20.75 um.

A larger tail cost idle current
-------------------------------
A 60 uA tail took the comparator's idle current to 210 uA at tt in
``comparator_delay``, because while the node is high the clamp and the
second stage's replica each carry the whole mirror current. The shunt
diodes brought it back to 172 uA, still above the 150 uA that the supply
budget gives the comparator.

Code 1023 too wide at the slow corners
--------------------------------------
In the whole run on the extracted core, code 1023 came to 1.64 ns at
ss_cold and 1.46 ns at ss_hot (limit 1.5 ns; 0.38 to 0.64 ns in the first
cut), and its first pulse after a wake to 1.81 ns at ss_cold. The drivers of
bits 6 to 9 had just been halved with their cascodes to bring the
power-down current from 2.17 to 1.94 uA at ff_hot, which slows the start of
the ramp at the slow corners, and the node is larger than in the first cut.
The rows are open. Faster drivers that leak less in power-down (longer
channels in the full-swing logic, or its own footer) are the next step.

First code-64 pulse short after a wake
--------------------------------------
The first code-64 pulse after a wake came out 7.6% (ss_cold) to 13.1%
(ff_hot) short in the whole run, against 3%. Bit 6 is about 65 LSB, and a
bit of 6 to 9 that comes on releases channel charge onto vg_hi (case 24 of
the review of the steering), which the first pulse sees. The row is open.

Bit current not flat over the node sweep
----------------------------------------
The project's row asks bits 0, 5 and 9 to hold their current within 0.1%
while the node sweeps from the supply to VDD/3 less 20 mV. One cascode of
gain near 45 over a source whose output conductance is 0.25 to 0.5 /V near
the edge of saturation lets the source's drain move 22 to 50 mV, and every
attempt so far missed by more than ten times (bit 9 in ``steer_sweep``,
ss_cold and ff_hot):

#. series switch with the first 1-LSB vc_hi line: 2.50% and 12.1%
#. vc_hi rebuilt as a self-cascode with a 1.5u/4.3u bottom: 2.01% and 2.39%
#. bottom 1.5u/6u (sources higher): 2.33% and 2.02%, and 1.5u/3u (lower):
   1.82% and 3.36%
#. bits 6 to 9 cascodes and the line's top at L = 1u: 3.31% and 3.11%

The whole run gives 1.31% (ff_cold) to 3.77% (ss_hot). Since every bit runs
at one density, the shape is common to the codes and the trim takes most of
it out (codes 1 to 32 come to 2.60% at worst after trim), but the row stays
open. It needs more gain than one cascode gives, which does not fit the
0.34 V left at 1.08 V without a gain-boosted cascode.

Comparator delay over the corners on the drawn core
---------------------------------------------------
The row ``core_net_delay_c32`` (delay at 32 LSB less a 32nd of the delay at
1 LSB, at most 95 ps either way, extracted core) was tried with these
comparators (``core_delay``, tt, ss_cold, ss_hot, ff_hot, ff_cold, in ps):

#. 40 uA tail, 19.5 um lead: 16, -44, -222, -109, 108
#. 60 uA tail, 20.5 um lead: 127, -22, -92, 60, 176
#. shunt diodes beside the mirror, 19.5 um lead: 187, 154, 57, 130, 222
#. shunt diodes, 21.75 um lead: -36, -147, -295, -81, 58
#. shunt diodes, 20.75 um lead: 66, -10, -133, 17, 133

The lead works through the pair's gm, which falls with heat on a fixed
tail, so the spread over the corners stays near 170 to 350 ps whatever the
lead's size. With the timing capacitor grown back for the final node the
whole run gives 97 ps (tt), 84 ps (ss_cold), -48 ps (ss_hot), -21 ps
(ff_hot) and 125 ps (ff_cold). A faster second stage, so the lead can
shrink, or a tail current that rises with temperature is the next step.

Comparator clamp fed from the tail
----------------------------------
To cut the comparator's idle current we moved the drain of the clamp on
``first`` from avdd to the tail, so the clamp takes its current out of the
pair's own 60 uA. The idle comparator fell from 189 to 135 uA (operating
point at tt, with its bias and the divider) and the delay at the crossing
did not change. On the drawn core the row ``core_net_delay_c32`` moved with
it, and a 19.25 um lead gave -103 to 99 ps over the five corners
(``core_delay``), the narrowest spread so far, and a 1.8u second stage 194 ps
of spread. The whole generator disagreed. With the mirror idling only 24 mV
above its level at the crossing (73 mV before), the charge that the lead
capacitor passes during the ramp changes with the code, and the untrimmed
ratio error of code 32 (``function``, extracted core) spread from 0.84%
short at ff_hot to 2.72% long at ss_cold with a 19.25 um lead, and over
2.1% with any lead from 17.25 to 20.75 um, against 1.27% at worst with the
clamp on avdd. The clamp stays on avdd. The core bench sees only the delay
from the crossing, so it cannot show this, and a lead is judged on the whole
generator's ``function`` at every corner.

Codes 1 to 32 long at slow devices with small capacitors
--------------------------------------------------------
At ss, 1.08 V and -20 C with bcs passives (a crossing, not a locked corner)
the search lands at trim 5, and ``codes`` came to 7.16% at code 31 (code 32
at 6.40%, code 8 at 1.73%), against 2.60% at ss_cold with wcs passives. The
error grows with the code at about 0.2% a code, so it is a fixed delay of
about 0.9 ns against 0.25 ns at ss_cold. The comparator's lag is cancelled by
its MIM lead capacitor, and the two are each near 3 ns at ss_cold, so the
10% by which the kit's bcs and wcs corners move a MIM capacitor moves the
net delay by about 0.65 ns at the slow devices. It is not fixed. A
comparator with less lag, so that it needs less lead, or a lead that
follows the MOS corner rather than the MIM corner, is the next step.

Wide reference diode raised the legs' current
---------------------------------------------
To cut the current of the trimmed PMOS reference, the reference diode was
made several times the legs, so the legs sink a fraction of the 50 uA and a
larger PMOS ratio restores the feeds. With the diode at four times and the
reference on 4 of the 16 fingers, bit 0 at trim 32 came out 9% high at tt
(2.251 against 2.067 uA, ``bias_trim`` deck run on a copy under ``build/``),
and 12.7% high with the diode at eight times. The wide diode runs at a lower
density and, at ff_hot, near 0.1 V, where its own drain voltage costs it a
few percent, so the legs carry more than the unit count gives. The diode
was then made six times the legs with the reference on three fingers rather
than 16/6, which put bit 0 at trim 32 within 0.2% of the old figure at tt.
This reference was later taken back (see the time step failures below).

Boost reference off the trimmed reference
-----------------------------------------
Two early forms of the six-fold reference left the boost copy off the line.
With the boost legs kept at one times and the boost reference cut to the
same fraction, vp_b fell from the supply on a quarter of the current and the
boosted trim step took 301 ns at tt (243 ns before). With the boost legs at
six times but both references widened to 2.25 um fingers, vp_b and vp_t no
longer ran at one density and the step took 526 ns at tt. Both runs were the
``bias_trim`` deck on a copy under ``build/``. The boost legs were then made
six times the legs, the boost reference 18 fingers against three, all of one
finger size.

Boost legs kept charging sref after power-down
----------------------------------------------
With six times the boost legs on sref, ``powerdown`` at ff_hot gave 2.22 uA
(1.94 uA before). In the first microseconds of power-down the legs leak from
vp_b and vp_t, which are held at the supply, into the now much larger sref
node, and the window of the bench falls inside that charge-up. Drain
switches on the legs and on the boost legs, open in power-down, brought it
to 1.99 uA with 4 and 24 um switches and to 2.00 uA with the 16 and 96 um
switches that the boost needed. The comparator bias leg, three times wider
than before, was then the largest path left (0.15 uA from vbp in a DC run at
ff_hot). With a drain switch on that leg too, ``powerdown`` at ff_hot gave
1.72 uA.

Drain-switched boost legs kicked vg_ref
---------------------------------------
Tying the boost legs' gates to vg_ref and switching their drains instead
removed the dip at the start of each boost, but at its end the legs' drains
fell by 0.55 V and pulled vg_ref 16 mV down through their gate-drain
capacitance. The boosted trim step took 558 ns at ss_hot (``bias_trim`` deck,
copy under ``build/``). The gate switch was kept, and the drain switches were
used only for power-down.

Boost copy of vc_lo starved by its switch
-----------------------------------------
With the vc_lo line cut to two fingers, the boosted trim step at ss_hot took
315 to 346 ns. The 4 um switch in the copy's feed dropped enough at 1.08 V to
hold vc_lo 19 mV under the line's own level through the boost, and the
two-finger line then took about 300 ns to pull it back. A 16 um switch
brought the copy within 3 mV of the line.

Boost copy short of charge when its gate closed
-----------------------------------------------
On the six-fold boost reference the vg_lo copy was still low when its gate
to the line closed 15 ns into the boost, so the line fell to 0.286 V at ss_hot
and did not recover within the boost (341 ns for the step, ``bias_trim`` deck,
copy under ``build/``). The gate of the boost legs was then made six times
wider and the gate to the line closed later, which gave 207, 217 and 264 ns
at tt, ss_cold and ss_hot.

Two-finger vc_lo line moved code 32
-----------------------------------
With the vc_lo feed cut from eight fingers to two, ``function`` at tt gave a
ratio error of 0.59% (code 32 0.59%, code 8 0.40%). The same deck with only
the feed put back to eight fingers (self-cascode widened with it) gave
0.36%, so the weaker line costs code 32 about 0.23% at tt. It has less gm to
take back the cascode gate charge of each Set edge from the 2.5 pF, and the
bit sources sit low through the short code-32 ramp, as in an earlier entry.
The row (3%) is met, and ``repeat`` at tt gave a spread of 0.074%, but the
shift is not fixed. Four fingers would fit only with a further cut elsewhere
in the block.

Comparator power and lag
------------------------
Three more changes to the comparator were tried on the whole generator
(``function``, untrimmed ratio error at tt, ss_cold, ss_hot, ff_hot and
ff_cold, against 0.32, 1.27, 0.87, 0.67 and 0.54% before):

#. Tail diode fed straight from a 23-unit bias leg, without the local
   copy and mirror: 0.27, 0.94, 1.00, 1.46 and 0.25%, and 10 uA less at tt
   and trim 63 (639 against 648 uA in ``supply``). With 20 units (a 51 uA
   tail) ff_hot came to 2.32%.
#. The same with the second stage at 1.0u instead of 1.4u: 0.42, 1.53,
   0.45, 1.02 and 0.37%, about 17 uA less at idle, and code 1023 38 ps
   wider at ss_cold (``comparator_delay``, schematic).
#. The clamp on ``first`` at 3u and 8u, so ``first`` idles at 0.40 and
   0.48 V rather than 0.28 V and has less to swing at the crossing, with
   the lead cut to 18.8u and 16.7u: code 32 came out long everywhere (up to
   5.1% and 9.0% at ss_cold). Without the lead the comparator lags 0.8 to
   1.0 ns at code 32 (``comparator_delay``, schematic), and the shorter swing
   did not cut that lag as much as the lead was cut.

The first gave 2.19% for ``codes`` at ss_cold (below), but every bench with
a trim search failed at ff_cold: at the change from trim 28 to 26, and at
the wake after a power-down, ngspice stopped with its time step too small
at node iref (with and without KLU, and with itl4 at 60, gmin at 1e-12 or
abstol at 1e-11). With the comparator's own bias chain and the same bias
block the same search ran through (trim 25, 500.6 ns). The cause was not
found then, and the comparator kept its chain. These runs took a 5 ns step,
which later turned out to stop the searches on its own (below).

Bits 6 to 9 drivers starved by single wide fingers
--------------------------------------------------
Probes of code 1023 at ss_cold (whole generator on the extracted core, trim
32, exploration deck) put the start of the ramp 1.03 ns after Set, against
0.81 ns for the output's rise, so the width was 1.68 ns. gn9 sat near 0.56 V
from 0.6 to 1.0 ns after Set while gn6 reached vc_hi, and the node only
started to fall when the dump gate let go, about 0.95 ns after Set. Every
wide device of the steering drivers was one finger (64 um for the gn9
pull-ups, 128 um for the gd9 pull-ups), and the model gives a single wide
finger far less current. The PMOS pull-ups also ran with 0.3 V of back bias
from avdd. The drivers of bits 6 to 9 are now drawn in 8 um fingers and
their cascode pull-ups sit in a well on vc_hi, which brought the probe to
1.27 ns, with the node starting 0.72 ns after Set while the dump gate was
still up.

Fingered drivers leaked in power-down
-------------------------------------
With the fingered drivers the power-down current at ff_hot came to 1.95 uA
(exploration deck with the steering on a supply of its own, 0.59 uA of it
in the steering), against the 1.8 uA wanted. The logic of bits 6 to 9 now
runs from a supply that a PMOS header cuts in power-down, which brought the
steering to 0.28 uA and ``powerdown`` at ff_hot to 1.64 uA. A first header
of 16 um with 1 pF let its supply droop 170 mV at each Set edge, and code
1023 at ss_cold came back to 1.38 ns. The header is now 64 um in eight
fingers with 2 pF, the droop is 64 mV, and ``code1023`` gave 1.28 ns at
ss_cold and 1.21 ns at ss_hot with the code loaded 20 ns before Set (1.40 ns
at ss_cold in the clean-clone run, with the code loaded 500 ns before).

Code 64 short in steady state
-----------------------------
The first code-64 pulse after a wake misses by 8 to 13%, and probes at
ss_cold (whole generator on the extracted core, trim 30, exploration deck)
show that the later pulses are shorter still. With the drivers as they
were before the fingering the first pulse came out 7.6% short, as in ``wake``, and the
pulses 0.6, 1.2 and 1.8 us after it 14.2 to 14.6% short. In a steady run
code 32 gave 15.87 ns against 15.63 ns and code 64 gave 6.59 ns against
7.81 ns. vg_hi held within 0.2 mV through the pulse, and a DC run of bias,
DAC and steering with the node at 0.4 to 0.9 V gives bit 6 as 64.8 LSB at
ss_cold, so bit 6 is neither kicked at Set nor heavy. The loss is in the
timing capacitance. The comparator's slope lead (650 fF from the node to
its mirror diode) drags the mirror from 0.73 V to 0.25 V during a code-64
ramp, against 0.63 V at code 32, so much of the lead stops loading the
node above code 32. The row stays open until the lead holds its plate at
code 64 and above.

The first pulse is 7% longer than the later ones because vg_hi is still
3.8 mV and vc_hi 90 mV below their settled levels 300 ns after the wake.
With the lead mended, that settling would leave the first pulse about 7%
long at ss_cold, so vg_hi must also settle within about 1 mV by the first
Set.

A bit of 6 to 9 selected with Set low kicks vg_hi
-------------------------------------------------
When bit 9 is selected its switch closes and the drain of its source rises
from avss to its working level, which lifts vg_hi through the sources' gate
capacitance. Probes of vg_hi after code 512 was loaded with Set low (trim
32, exploration deck) gave a peak of 34 mV (ss_cold), 39 mV (tt) and 46 mV
(ff_hot), decaying with a time constant near 70 to 90 ns. 300 ns after the
selection vg_hi was still 0.28 mV, 0.54 mV and 1.17 mV high, and 500 ns
after it 0.03, 0.04 and 0.12 mV. Until the kick is taken off vg_hi, bits 6
to 9 need a setup time of 500 ns before Set.

Two-finger vc_lo line and codes 1 to 32 at ss_cold
--------------------------------------------------
With the bias block's power cut merged (the vc_lo feed at two fingers) and
the comparator fed straight from a bias leg, ``codes`` at ss_cold came to
4.26% at code 22 (trim 35), and 4.91% with the comparator's own bias chain
kept, against 2.60% before. With the eight-finger line of before and the
direct feed it came to 2.19% at code 23. The codes that select several bits
draw the most cascode gate charge from vc_lo at Set, which the ``function``
bench (codes 8 and 32) does not show: there the two-finger line gave 1.62% at
ss_cold. The eight-finger line is back, at about 24 uA more. With the
comparator's own bias chain (above) ``codes`` at ss_cold came to 2.85% at
code 23.

Time step failures at iref with the six-fold reference
------------------------------------------------------
With the six-fold reference diode, the drain switches on the legs and the
six-fold boost legs merged, the whole sign-off run voided seven runs:
ngspice stopped with its time step too small at node iref at ss_hot
(``function`` at 1.06 us, at the rise of Set for code 32, and ``code1`` and
``codes`` at the trim change from 32 to 48) and at ff_cold (``codes`` during
the search), and ``repeat_hi`` stopped the same way at tt and ss_cold. The
failing events are ordinary ones (a Set edge, a trim change, a wake). The
bias block went back to the committed one (the trimmed reference on the
50 uA scale and the eight-finger vc_lo line), which had run every bench at
every corner, and the power cut stays to be redone. The committed block then
failed the same way, and the cause turned out to be the 5 ns step (below).

Trim searches stopped at a 5 ns step
------------------------------------
A 5 ns step kept the widths of ``function`` at tt within 0.002% of the 2 ns
runs, but in the whole runs the trim searches stopped at some corners with
the time step too small just after a trim change or a Set edge: ``code1``
and ``codes`` at ss_hot at 1.36 us, one mismatch sample of ``codes`` at tt,
and ``repeat_hi`` at tt. A copy of the failing ``code1`` deck ran through at
2 ns, and stopped at the same point at 5 ns without KLU and on Magic's
unmerged netlist, so the step was the cause. The benches are back at 2 ns.
The earlier failures at node iref with the six-fold reference and with the
comparator fed from a bias leg also ran at 5 ns, so those two changes may not
be at fault, and were not tried again at 2 ns.

The six-fold reference was then run again at the 2 ns step, with the
eight-finger vc_lo line: 24 runs (``supply``, ``powerdown``, ``bias_trim``,
``function`` and ``code1`` at every corner, ``codes`` at four, ``wake`` at
two, ``repeat_hi`` at tt) ran through without a stop.

Comparator leg on the wide diode ran hot
----------------------------------------
With the six-fold reference, a comparator leg of 246 units into the 2u/1u
PMOS diode carried about 12% more than its count, because the wide
reference diode runs at a sixth of the legs' density. vbp ran high, the
supply came to 599.4 uA and ``function`` at ss_cold to 1.92%. The leg is now
119 units with a drain switch into a 1u/1u diode at about 5 uA, which gave
581.4 uA and 1.51%.

The six-fold reference lengthens the untrimmed widths at ss_cold
----------------------------------------------------------------
Untrimmed code 1 at ss_cold came to 512.4 ns on the six-fold reference
against 495.8 ns on the block before it, and the ratio errors rose by about
0.2 points (``function`` 1.51% against 1.27%, ``codes`` after the search
2.83% against 2.63%). Both rows are met. This is not mended.

Halved gate line for bits 0 to 5
--------------------------------
Halving the vg_lo line (its feed to 8 fingers, the diode to 7 and the boost
copy to match) saved a further 36 uA (544.9 uA), but the line's time
constants rose to 130 and 155 ns at tt and 159 and 180 ns at ss_hot, over
the plan's 100 ns, and the unboosted trim step settled in up to 1,113 ns.
It was taken back.

The lean steering bit shortened every width
-------------------------------------------
The steering bit was rebuilt with 14 devices instead of 26, to cut the
simulation time (``function`` and ``code1`` at tt took 24% less CPU in
paired runs). Its dump pull-down acts on the selection itself instead of a
copy delayed by two inverters, so the code-32 ramp starts 0.685 ns after Set
at tt instead of 0.833 ns, and codes 1, 8 and 32 all came out about 0.2 ns
shorter. That removed an offset that had hidden code 32 running short at
the hot corners: ``function`` at ss_hot came to 2.60% (0.87% before) and
``codes`` at ss_hot to 2.53% at code 32 (1.22% before), while ``codes`` fell
to 0.74% at tt and 1.40% at ss_cold. The first code-64 pulse after a wake
came to 14.8% at tt against 12.7%. A dump pull-down narrowed from s x 0.5u
to s x 0.3u gave back only 0.03 ns (``function`` 2.40% at ss_hot, 0.85% at
tt) and was not kept. These runs used the bias block before the six-fold
reference.

Holding the comparator's mirror on fast ramps
---------------------------------------------
Three holds of the mirror diode's node were tried against the short code-64
pulses (steady runs of codes 32, 64 and 128 after the search, and ``wake``
on the extracted core). All were taken out again, and ``wake_code64`` stays
open.

#. An NMOS follower from the tail onto the mirror (3u/0.13u, its drain
   opened by stop) held the mirror near 0.42 to 0.47 V at ff_hot. The first
   code-64 pulse after a wake came to 5.25% (ff_hot), 7.00% (ss_cold) and
   9.62% (tt), against 13.3, 8.43 and 12.75%. It moved codes 1 to 32 at
   ss_cold from 2.63 to 2.89%, code 1023 after a wake at ss_cold to
   1.499 ns, and the core's net delay at 32 LSB to 126 ps at tt and 155 ps
   at ff_cold. At ss_cold the tail sits near 1.0 V and the follower's
   threshold with body effect near 0.7 V, so it holds the mirror at about
   0.3 V, far below the 0.59 V it would need.
#. A PMOS from avdd into the mirror, its gate sampled from the tail bias
   while Set is low and coupled to the mirror by a MIM capacitor, cut code 64
   in a core bench from 19.7 to 13.6% short at ss_cold and from 11.9 to 6.5%
   at ff_hot, but code 128 still tripped early at ff_hot (48% short).
#. A PMOS sense from the tail with a gain of 16 through mirrors switched on
   at idle at ff_hot (51 uA more) and did little at ss_cold.

A mirror held by an ideal clamp at its code-32 level, in a scratch deck,
gives code 64 within 0.4% (ss_cold) to 1.1% (ff_hot) of code 32 and code
128 within 2.3%, because the lead then acts as a plain capacitor above
code 32. With the clamp 40 mV lower code 64 is 11% short at both corners,
so a hold must sit within about 20 to 30 mV of that level, which is far
sharper than the turn-on of one device.

Early trip at fast ramps
------------------------
At ff_hot the mirror falls below ``first`` on the fastest ramps, and the
second stage trips early. In a steady run on the schematic code 128 came
out 59.6% short at ff_hot (21.1% at ss_cold), and in the core bench code 128
tripped with the node at 0.74 V against a threshold of 0.44 V. Codes 33 to
1022 carry no limit of their own, but the widths above code 64 are far from
500 ns over the code. This is open, beside ``wake_code64``.

Jitter estimate rose with the power cut
---------------------------------------
The stretch row on code-1 jitter (an estimate from .noise) came to
505.7 ps at ss_hot in the clean-clone run after the six-fold reference and
the lean steering bit were merged, against 470 ps before, with 383 to
450 ps at the other corners. Which of the two changes moved it was not
run apart. The trimmed reference now runs on a sixth of the current on
three PMOS fingers instead of sixteen, which raises the noise it mirrors
into every bit, so the reference is the first suspect. The row gates
nothing and is listed in ``signoff/pending``.

Search decision landed long
---------------------------
The logic's testbench showed that keeping a trial bit while the count
reaches 200 lands on the highest trim whose pulse still lasts 500 ns, so
the landed code-1 width was up to one trim step long (503.4 ns against
499.0 ns at the next trim in its typical table). The logic and the
benches' search now keep a bit at a count of 199, half a step below, and
each testbench search lands on the trim nearest 500 ns.

Time reversal in the cosimulation
---------------------------------
With the logic's outputs delayed by 1 ps or 100 ps in d_cosim, ngspice
stopped with a time-reversal error in Icarus's shim around each trim
change, because it cut a step short after Icarus had moved on. An output
delay of 2.5 ns, above the 2 ns maximum step, ended it. No output of the
logic is timed to the clock, so the count is unchanged.

Code 1023 widened through a train at 10 MHz
-------------------------------------------
Every code-1023 pulse takes about 0.8 pC from vc_hi, the charge of the bits
6 to 9 node cascode gates at Set and of their dump cascode gates at stop.
The line's 4-LSB self-cascode puts back about 7 uA, less than the 8 uA that
10 MHz asks, so vc_hi walked down a train and took the sources of bits 6 to
9 toward triode. The ``code1023`` bench fired one pulse after its search,
which hid it.

The bench now fires 20 more pulses at 10 MHz (Set 50 ns high) and 20 at the
35 ns minimum Set low (15 ns high), and prints the narrowest and the widest.
On the circuit before the repair it gave no figure at ss_cold (extracted
core, search at trim 36). Nineteen of the twenty Set rises of the second
train gave no pulse that rose and fell inside Set. An exploration deck at
ss_cold and trim 36 showed the 10 MHz pulses growing from 1.31 to 1.93 ns.

vc_hi now has a second self-cascode, seven copies of the first on a 28-LSB
feed from vp_h at the same density, so the line's level is unchanged. It is
switched in by ``hi_idle`` from the steering block while any of bits 6 to 9
is selected, so code 8 and the supply row do not carry its 28 LSB (about
50 uA at trim 32), and the 500 ns hold after a change of bits 6 to 9 covers
its settling. With it the bench gave 1.002 to 1.008 ns at tt and 1.302 to
1.310 ns at ss_cold, with every pulse present, and the exploration deck at
ss_cold showed vc_hi resting at 863 mV and dipping to 697 mV at a pulse edge.
