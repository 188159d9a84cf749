"""Merging of the parallel fingers in an extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_become_one_device():
    merged = devices(merge_fingers.merge(open(CASES / "fingers.spice").readlines()))
    nmos = [fields for fields in merged if fields[5] == "sg13_lv_nmos"]
    assert len(nmos) == 1
    fields = nmos[0]
    assert fields[1:5] == ["a", "g", "b", "vss"]
    params = dict(item.split("=") for item in fields[6:])
    assert params["m"] == "3"
    assert params["w"] == "0.3u" and params["l"] == "0.5u"
    # areas on net a: 0.1p, 0.4p (the reversed finger's source) and 0.5p;
    # on net b: 0.2p, 0.3p and 0.6p; each finger's share is a third
    assert float(params["ad"]) == pytest.approx(1.0e-12 / 3, rel=1e-6, abs=0)
    assert float(params["as"]) == pytest.approx(1.1e-12 / 3, rel=1e-6, abs=0)
    assert float(params["pd"]) == pytest.approx(10e-6 / 3, rel=1e-6, abs=0)
    assert float(params["ps"]) == pytest.approx(11e-6 / 3, rel=1e-6, abs=0)


def test_other_lines_are_kept():
    lines = merge_fingers.merge(open(CASES / "fingers.spice").readlines())
    text = "".join(lines)
    assert "X3 a g vdd vdd sg13_lv_pmos" in text and " m=" not in text.split("X3")[1].split("\n")[0]
    assert "X4 a vss cap_cmim l=10u w=10u" in text
    assert "C0 a vss 1.5f" in text
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_garbled_area_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(CASES / "fingers_garbled.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
