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

Every figure below comes from one whole `signoff run signoff/dertic.toml`,
made by `.ci/run` on a clean clone with the circuits and benches as they are
committed here. It ran on the schematic: no block is drawn yet, so nothing is
from an extracted layout. It took 27 minutes on 8 cores while block runs
shared the machine; an earlier whole run alone on the machine took
27 minutes and 202 CPU-minutes. The run ended `SIGNOFF OPEN`, with every row
that still fails listed in `signoff/pending`.

| Row | Limit | Typical (tt) | Worst, at | Status | From |
|---|---|---|---|---|---|
| function_typical: width ratio to code 1, codes 8 and 32, untrimmed | at most 3% | 2.06% | 2.06%, tt | met | schematic |
| function_corners: the same at every corner | at most 3% | 2.06% | 2.14%, ss_cold | met | schematic |
| code1_width: code-1 width after the trim search | 487.5 to 512.5 ns | 499.2 ns | 501.0 ns, ss_cold | met on the schematic, extracted core pending | schematic |
| codes_1_to_32: worst error of codes 1 to 32 after trim | at most 3% | 2.66% | 2.91%, ff_hot | met | schematic |
| codes_1_to_32_mismatch: the same, 10 mismatch samples at tt | at most 3% | | 3.93%, sample 2 | pending | schematic |
| code1023_width: code-1023 width at half supply | 0.3 to 1.5 ns | 0.64 ns | 0.38 ns, ff_hot | met on the schematic, extracted core pending | schematic |
| code1023_swing: code-1023 peak | at least 90% | 101.6% | 101.2%, ff_hot | met on the schematic, extracted core pending | schematic |
| code8_repetition: spread of six code-8 widths at 10 MHz | at most 0.3% | 0.018% | 0.037%, ss_hot | met | schematic |
| wake_first_pulse: first code-1 pulse 300 ns after wake | at most 2.5% | 0.10% | 0.25%, ss_cold | met | schematic |
| supply_current: avdd plus iref, 10 MHz, code 8, trim 63 | at most 500 uA | 418.3 uA | 418.3 uA, tt | met | schematic |
| powerdown_current: power-down at ff_hot | at most 2 uA | | 1.37 uA, ff_hot | met | schematic |
| jitter (stretch): code-1 jitter, estimate from .noise | at most 500 ps | 413 ps | 523 ps, ff_hot | missed, gates nothing | schematic |
| calibration_time, calibration_width, calibration_cosim | 8 us, 2.5%, 2.5% | | | pending (logic and model) | |
| model_agreement, monotonic (stretch) | 1.5%, no reversal | | | pending (model) | |
| logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | | | pending (logic) | |

The project's own rows from the design review, in the same run:

| Row | Limit | Typical (tt) | Worst, at | Status |
|---|---|---|---|---|
| trim_step_settle: bit-0 current within 0.1% after a trim step with boost | at most 500 ns | 248 ns | 317 ns, ss_hot | met |
| idle_switch_leakage: node current with bits 1 to 9 unselected, against the LSB | at most 0.1% | 0.004% | 0.036%, ff_hot | met |
| wake_code64: first code-64 pulse 300 ns after wake, against 500/64 ns | at most 3% | | | new, not yet in a whole run |
| wake_code1023: first code-1023 pulse 300 ns after wake, width at half supply | 0.3 to 1.5 ns | | | new, not yet in a whole run |

The planted circuit fault (`tests/faults/dac_bit3_units.patch`, bit 3 of the
DAC with half its units) fails `function_typical` as it should.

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
tables from ngspice, in `build/tables/`), `make unit` (pytest on the edge,
width, count and peak scripts of the benches, with signals of known shape in
`tests/cases/`), `make layout` (the drawn core, `build/layout/core.gds`, from
`layout/core.py` with the kit's PCells), `make layout_png` (the picture in
`doc/core_layout.png`), `make review` (block runs for the design review,
recorded in `doc/review_runs.rst`), `make crossed` (block runs at the
crossings of the corners, recorded in `doc/crossed_runs.rst`) and
`make timing` (CPU time of each bench at typical). CI runs `.ci/run`, which
installs the Python packages into `build/venv` and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: bias, dac, steer, cascodes, tcap, divider, comparator, pulse_nor, and the levels core and dertic |
| `layout/` | the drawn core: `core.py` (gdstk, with the kit's PCells made one at a time by `pcells.py`) and `picture.py` |
| `benches/` | ngspice testbenches, one a row, with the shared fixture and control scripts (`search.ctl` runs the trim search as the logic will) |
| `benches/blocks/` | block benches for the design review |
| `signoff/` | the sign-off configurations (`dertic.toml` for the generator, `core.toml` for the drawn core), the locked limits and the pending list |
| `review/` | `crossed.toml`, the crossings of the supply, temperature, process and passive corners, run by `make crossed` and not by CI |
| `tables/` | the decks and the script that generate the sizing tables |
| `doc/` | datasheet, design-review table, design failures, review and crossing runs, and plots |
| `tests/` | tests of the bench measurements (`test_measure.py`, cases in `tests/cases/`) and planted faults (`tests/faults/`) |
