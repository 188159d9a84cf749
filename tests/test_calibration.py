"""Width table, trim fit and calibration testbench of the calibration bench."""
import math
from pathlib import Path

import numpy as np
import pytest

from model import calibration, spice, width

CASES = Path(__file__).resolve().parent / "cases"


def trim_law(trims):
    trims = np.asarray(trims, dtype=float)
    return 50e-6 * (200 + trims) / (6 * (259 - trims))


# table
def test_table_in_whole_ps(tmp_path):
    path = tmp_path / "w1.txt"
    calibration.write_table(path, [600e-9 - trim * 3.2e-9 for trim in range(64)])
    lines = path.read_text().splitlines()
    assert len(lines) == 64
    assert lines[0] == "600000"
    assert lines[63] == "398400"


def test_table_with_a_bad_width_fails(tmp_path):
    path = tmp_path / "w1.txt"
    good = [500e-9] * 64
    for widths in (good[:63], good[:40] + [math.nan] + good[41:], good[:5] + [0.0] + good[6:]):
        with pytest.raises(ValueError):
            calibration.write_table(path, widths)


# trim fit
def test_trim_fit_recovers_the_trim_law():
    fit = width.fit_trim(calibration.FIT_TRIMS, trim_law(calibration.FIT_TRIMS))
    trims = range(64)
    assert width.trim_current(fit, trims) == pytest.approx(trim_law(trims), rel=1e-9)


def test_trim_fit_needs_thirteen_trims():
    trims = calibration.FIT_TRIMS[:12]
    with pytest.raises(ValueError):
        width.fit_trim(trims, trim_law(trims))
    currents = trim_law(calibration.FIT_TRIMS)
    currents[3] = -currents[3]
    with pytest.raises(ValueError):
        width.fit_trim(calibration.FIT_TRIMS, currents)


def test_trim_curves_need_the_same_levels():
    levels = np.linspace(0.36, 1.22, 9)
    bit0 = {trim: (levels, np.full(9, trim_law(trim)))
            for trim in calibration.FIT_TRIMS + calibration.CHECK_TRIMS}
    node_levels, currents, worst = calibration.trim_curves(bit0)
    assert node_levels == pytest.approx(levels)
    assert currents[50] == pytest.approx(np.full(9, trim_law(50)), rel=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)
    bit0[21] = (levels + 0.01, bit0[21][1])
    with pytest.raises(ValueError):
        calibration.trim_curves(bit0)


# testbench output
def test_figures_of_the_testbench():
    figures = calibration.parse_logic((CASES / "calibration_tb.log").read_text())
    assert figures["done_us"] == pytest.approx(6.425)
    assert figures["landed_trim"] == 33
    assert figures["error_pct"] == pytest.approx(0.273)


def test_testbench_without_ready_fails():
    with pytest.raises(spice.SimulationError, match="done_us"):
        calibration.parse_logic((CASES / "calibration_tb_no_ready.log").read_text())
    text = (CASES / "calibration_tb.log").read_text().replace("failures = 0", "failures = 2")
    with pytest.raises(spice.SimulationError, match="failures"):
        calibration.parse_logic(text)


def test_search_on_a_known_table(tmp_path):
    figures = calibration.run_logic(str(tmp_path), str(CASES / "logic_w1_typical.txt"))
    assert figures["landed_trim"] == 33
    assert figures["width_ns"] == pytest.approx(498.635)
    assert figures["done_us"] == pytest.approx(6.425)


def test_search_on_a_garbled_or_missing_table_fails(tmp_path):
    for case in ("calibration_w1_garbled.txt", "absent.txt"):
        with pytest.raises(spice.SimulationError):
            calibration.run_logic(str(tmp_path), str(CASES / case))
