# Dertic

Dertic is a self-calibrating programmable pulse-width generator, built as
transistor-level IP on the IHP SG13G2 PDK (sg13_lv MOS, 1.2 V). It gates the
power amplifier of a single-chip pulse EPR spectrometer: every rising edge of
Set gives one output pulse, 500 ns divided by a 10-bit code, into the gate of
the amplifier's pull-down switch. A 6-bit trim of the bias current, found by a
successive-approximation search that counts 200 MHz clock edges across a
code-1 pulse, holds the code-1 width within 2.5%.

The width comes from capacitor-discharge timing. While Set is low a PMOS
switch holds the timing node (a 0.52 pF MIM capacitor, the comparator's
650 fF lead capacitor, the node cascodes' drains and the drawn wiring, about
1.25 pF in all) at the supply. When Set rises, the selected bits of a
binary-weighted NMOS current DAC discharge it through their node cascodes,
and a comparator against a one-third-supply divider ends the pulse. Each
bit's two cascodes are its switches: the one on the node or the one on the
dump carries the current, so the source's drain never moves. The
comparator's decision is latched (stop), which at once returns every bit to
its dump, so the node halts just below the threshold and no source leaves
saturation.

```
 iref  trim[5:0] boost pd         code[9:0]  set
   |       |       |    |             |        |
   v       v       v    v             v        |
 +-------------------------+     +---------+   |
 | bias                    |     | steer   |<--+------------------+
 | reference, trim legs,   |---->| drivers |   |                  |
 | gate and cascode lines, |vc   +---------+   |    +-------------|-----------------+
 | boost                   |       | gn, gd    |    | core (drawn)                  |
 +-------------------------+       +---------------->| cascodes --> node <-- tcap    |
   | vg_lo vg_hi    | vbp          +--------+ s[9:0] |               |               |
   +-------------------------------> dac    |------->| divider --> comparator        |
                    +------------->| sources|        |  (vth)        | stop (latch)  |
                                   +--------+        +---------------|---------------+
                                                                     v
                                            set ---> pulse_nor ---> pulse (200 fF gate)
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of the
committed tree (`make test`: tables, tests, layout, extraction, and
`signoff run` whole on both configurations with 8 jobs), on the development
machine. The core is drawn, and every bench that includes it ran on its
extracted netlist (capacitance only, with Magic's parallel fingers merged
into one device each) with the other blocks on the schematic; signoff labels
such a mixed run "schematic". The model's and the calibration rows come from
the Python model with its parameters simulated at each corner, the logic's
from Icarus, the cosimulation row from the logic in d_cosim with the
generator on transistors, and the flow's from the stock OpenROAD flow. The
whole `.ci/run` of commit dcba7bd took 47.6 minutes wall and 336 CPU-minutes
(`/usr/bin/time`, user and system) on 8 cores with nothing else running,
against the plan's 120 CPU-minutes (listed as `cpu_budget`). Both configurations ended `SIGNOFF OPEN`: every
item that fails is on `signoff/pending`. The margin is the distance from the
worst figure to the limit, negative where the row is missed.

| Row | Limit | Typical (tt) | Worst, at | Margin | Status | From |
|---|---|---|---|---|---|---|
| function_typical: width ratio to code 1, codes 8 and 32, untrimmed | at most 3% | 0.295% | 0.295%, tt | 2.7% | met | extracted core |
| function_corners: the same at every corner | at most 3% | 0.295% | 1.63%, ss_hot | 1.37% | met | extracted core |
| code1_width: code-1 width after the trim search | 487.5 to 512.5 ns | 500.1 ns | 497.7 ns, ss_cold | 10.25 ns | met | extracted core |
| codes_1_to_32: worst error of codes 1 to 32 after trim | at most 3% | 0.693% | 1.94%, ss_hot | 1.06% | met | extracted core |
| codes_1_to_32_mismatch: the same, 10 mismatch samples at tt | at most 3% | 0.693% | 1.34%, tt sample 3 | 1.66% | met | extracted core |
| code1023_width: narrowest and widest of 41 code-1023 pulses at half supply (once, 20 at 10 MHz, 20 at the 35 ns minimum Set low) | 0.3 to 1.5 ns | 1.002 to 1.008 ns | 1.310 ns, ss_cold | 0.190 ns | met | extracted core |
| code1023_swing: lowest peak of those pulses | at least 90% | 101.5% | 101.1%, ff_hot | 11.06% | met | extracted core |
| code8_repetition: spread of six code-8 widths at 10 MHz | at most 0.3% | 0.0187% | 0.149%, ss_hot | 0.151% | met | extracted core |
| calibration_time: enable to calibration done, model with the logic | at most 8 us | 6.45 us | 7.04 us, ff_cold | 0.955 us | met | model and logic (Icarus) |
| calibration_width: code-1 width error after calibration, model with the logic | at most 2.5% | 0.212% | 0.488%, ff_hot | 2.01% | met | model and logic (Icarus) |
| calibration_cosim: code-1 width error after the final search steps, logic and transistors | at most 2.5% | 0.0222% | 0.451%, ss_cold | 2.05% | met | logic (d_cosim) and extracted core |
| wake_first_pulse: first code-1 pulse 300 ns after wake | at most 2.5% | 0.0384% | 0.379%, ss_cold | 2.12% | met | extracted core |
| supply_current: avdd plus iref, 10 MHz, code 8, trim 63 | at most 500 uA | 580.9 uA | 580.9 uA, tt | -80.88 uA | missed (pending) | extracted core |
| powerdown_current: power-down at ff_hot | at most 2 uA |  | 1.34 uA, ff_hot | 0.663 uA | met | extracted core |
| model_agreement: model against transistors, code-8 width at trim 32 | at most 1.5% | 0.189% | 0.652%, ss_cold | 0.848% | met | model against extracted core |
| logic_bench: failures of the logic testbench | at most 0 |  | 0, no corner | 0 | met | logic (Icarus) |
| logic_reset: unknown outputs after reset | at most 0 |  | 0, no corner | 0 | met | logic (Icarus) |
| flow_routed: routing violations of the logic in the stock flow | at most 0 |  | 0, no corner | 0 | met | stock flow |
| flow_setup: worst setup slack, slow and fast, 5% derate | at least 0 ns |  | 0.377 ns, no corner | 0.377 ns | met | stock flow |
| flow_hold: worst hold slack, slow and fast, 5% derate | at least 0 ns |  | 0.0942 ns, no corner | 0.0942 ns | met | stock flow |
| jitter: code-1 jitter (stretch), estimate from .noise | at most 500 ps | 436.2 ps | 505.7 ps, ss_hot | -5.66 ps | missed, stretch, gates nothing | schematic |
| monotonic: width reversals over all codes (stretch), model under mismatch | at most 0 |  |  |  | not built (pending) |  |

The project's own rows, in the same run:

| Row | Limit | Typical (tt) | Worst, at | Margin | Status | From |
|---|---|---|---|---|---|---|
| trim_step_settle: bit-0 current within 0.1% after a trim step with boost | at most 500 ns | 206.4 ns | 274.8 ns, ss_hot | 225.2 ns | met | schematic |
| wake_code64: first code-64 pulse 300 ns after wake, against 500/64 ns | at most 3% | 14.7% | 14.7%, tt | -11.7% | missed (pending) | extracted core |
| wake_code1023: first code-1023 pulse 300 ns after wake | 0.3 to 1.5 ns | 1.01 ns | 1.38 ns, ss_cold | 0.12 ns | met | extracted core |
| idle_switch_leakage: node current with bits 1 to 9 unselected, against the LSB | at most 0.1% | 0.00871% | 0.0758%, ff_hot | 0.0242% | met | schematic |
| output_low_after_pulse: output peak after each pulse up to the next rise of Set | at most 10% | 0.0114% | 0.0142%, ff_cold | 9.99% | met | extracted core |
| steer_flat: bit current over the node sweep, bits 0, 5 and 9 | at most 0.1% | 1.84% | 3.69%, ss_hot | -3.59% | missed (pending) | schematic |
| core_net_delay_c32 (`signoff/core.toml`): comparator delay at 32 LSB less a 32nd of that at 1 LSB | -95 to 95 ps | 97 ps | 125 ps, ff_cold (-48 ps at ss_hot) | -30 ps | missed (pending) | extracted core |

The drawn core (`signoff/core.toml`) passes DRC and LVS, and its planted
fault (`tests/faults/divider_top_stub.patch`, a divider unit's top stub run
on into the next unit) fails LVS as it should. The other planted faults
fail their rows as they should: `tests/faults/dac_bit3_units.patch` (bit 3
of the DAC with half its units) fails `function_typical`,
`tests/faults/bias_boost_gate_open.patch` (the boost copy's gate tied to
the line, so the line still settles at the first pulse) fails
`model_agreement`, and `tests/faults/logic_one_edge.patch` (the counter
counting one clock edge) fails `logic_bench`.

## Commands

`signoff` is a tool this project needs: it is the project's sign-off, already
installed on the development machines (`signoff help`). Only a run whose last
line is `SIGNOFF PASS` is signed off. Until every row is met, a whole run ends
`SIGNOFF OPEN`, and the rows still open are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | runs the whole generator at typical (trim search, then codes 1, 4 and 16) and leaves `build/demo_pulses.png` |
| `make test` | builds the sizing tables, runs the tests of the bench measurements, draws the core, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make tables` (gm/ID, gate capacitance and inverter delay
tables from ngspice, in `build/tables/`), `make unit` (pytest on the
benches' edge, width, count, peak and train summary scripts, the finger merge, the model
and the flow's report parsing, with cases in `tests/cases/`), `make layout` (the drawn core, `build/layout/core.gds`, from
`layout/core.py` with the kit's PCells), `make extracted` (Magic's netlist of
the core through `signoff extract`, and the same with each group of parallel
fingers merged into one device, which the configurations simulate),
`make layout_png` (the picture in
`doc/core_layout.png`), `make review` (block runs for the design review,
recorded in `doc/review_runs.rst`), `make crossed` (block runs at the
crossings of the corners, recorded in `doc/crossed_runs.rst`) and
`make timing` (CPU time of each bench at typical), `make logic` (the
logic's testbench and reset test in Icarus) and `make flow` (the logic
through the stock OpenROAD flow for ihp-sg13g2). CI runs `.ci/run`, which
checks for the tools, installs the Python packages into `build/venv` and
calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `rtl/` | the logic in SystemVerilog (`dertic_logic.sv`: sequencer, Set and code gating, edge counter and trim search) |
| `tb/` | the logic's self-checking testbench and reset test in Icarus, and `run_logic.sh`, the `logic` bench |
| `model/` | the Python model (`width.py`), its ngspice runs (`spice.py`, `decks/`) and the `model` bench (`bench.py`) |
| `flow/` | the logic's stock OpenROAD flow: `flow.py` (the `flow` bench), its config, SDC and Tcl hooks |
| `spice/` | one block a file: bias, dac, steer, cascodes, tcap, divider, comparator, pulse_nor, and the levels core and dertic |
| `layout/` | the drawn core: `core.py` (gdstk, with the kit's PCells made one at a time by `pcells.py`), `merge_fingers.py` (merges the extracted fingers) and `picture.py` |
| `benches/` | ngspice testbenches, one a row, with the shared fixture and control scripts (`search.ctl` runs the trim search as the logic will) |
| `benches/blocks/` | block benches for the design review |
| `signoff/` | the sign-off configurations (`dertic.toml` for the generator, `core.toml` for the drawn core), the locked limits and the pending list |
| `review/` | `crossed.toml`, the crossings of the supply, temperature, process and passive corners, run by `make crossed` and not by CI |
| `tables/` | the decks and the script that generate the sizing tables |
| `doc/` | datasheet, design-review table, design failures, review and crossing runs, and plots |
| `tests/` | tests of the bench measurements (`test_measure.py`), the finger merge (`test_merge_fingers.py`), the model (`test_model.py`) and the flow's report parsing (`test_flow_reports.py`), their cases in `tests/cases/`, and planted faults (`tests/faults/`) |
