"""Edge, width, count and peak scripts of the benches, on signals of known shape."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(case):
    result = subprocess.run(["ngspice", "-b", str(CASES / case)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def test_edges_and_width():
    figures, _ = run("pulse_known.sp")
    assert figures["timed_out"] == 0
    assert figures["rise_ns"] == pytest.approx(100, abs=1e-3)
    assert figures["fall_ns"] == pytest.approx(350, abs=1e-3)
    assert figures["width_ns"] == pytest.approx(250, abs=1e-3)


def test_clock_count_takes_both_edges():
    figures, _ = run("pulse_known.sp")
    assert figures["search_count"] == 100


def test_quiet_output_after_pulse():
    figures, _ = run("pulse_known.sp")
    assert figures["peak_value"] == pytest.approx(0, abs=1e-3)


def test_runt_after_pulse():
    figures, _ = run("runt_after_pulse.sp")
    assert figures["peak_value"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("case", ["pulse_never_falls.sp", "pulse_never_rises.sp"])
def test_unfinished_pulse_gives_no_width(case):
    figures, _ = run(case)
    assert figures["timed_out"] == 1
    assert "width_ns" not in figures


def test_empty_peak_window_fails():
    figures, output = run("peak_empty_window.sp")
    assert "peak_value" not in figures
    assert re.search(r"^error:", output, re.M)


@pytest.mark.parametrize("order", ["a", "b"])
def test_train_narrowest_widest_lowest(order):
    figures, _ = run("train_known.sp")
    assert figures[f"missing_{order}"] == 0
    assert figures[f"narrowest_{order}"] == pytest.approx(1, abs=1e-6)
    assert figures[f"widest_{order}"] == pytest.approx(3, abs=1e-6)
    assert figures[f"lowest_{order}"] == pytest.approx(1.1, abs=1e-3)


def test_train_counts_missing_pulse():
    figures, _ = run("train_known.sp")
    assert figures["missing_c"] == 1
    assert figures["narrowest_c"] == pytest.approx(1, abs=1e-6)
    assert figures["widest_c"] == pytest.approx(2, abs=1e-6)
    assert figures["lowest_c"] == pytest.approx(1.15, abs=1e-3)


def test_train_empty_peak_window_fails():
    figures, output = run("train_known.sp")
    assert figures["lowest_d"] < 0
    assert re.search(r"^error:", output, re.M)
