"""Equations and parsing of the Python model, on inputs of known answer."""
import math
from pathlib import Path

import numpy as np
import pytest

from model import spice, width

CASES = Path(__file__).resolve().parent / "cases"
TIMING_NAMES = ["supply_v", "set1_s", "rise1_s", "cross1_s", "fall1_s"]


# ramp and width
def test_ramp_at_constant_current():
    levels = np.array([0.3, 0.8, 1.3])
    currents = np.full(3, 10e-6)
    assert width.ramp_time(1e-12, 1.2, 0.4, levels, currents) == pytest.approx(80e-9, rel=1e-9)


def test_ramp_follows_the_current_over_the_node():
    levels = np.linspace(0.3, 1.3, 201)
    currents = 10e-6 * (1 + 0.05 * levels)
    exact = 1e-12 / (10e-6 * 0.05) * math.log((1 + 0.05 * 1.2) / (1 + 0.05 * 0.4))
    assert width.ramp_time(1e-12, 1.2, 0.4, levels, currents) == pytest.approx(exact, rel=1e-5)


def test_ramp_outside_the_sweep_fails():
    levels = np.array([0.5, 1.3])
    with pytest.raises(ValueError):
        width.ramp_time(1e-12, 1.2, 0.4, levels, np.full(2, 10e-6))
    with pytest.raises(ValueError):
        width.ramp_time(1e-12, 0.4, 1.2, np.array([0.3, 1.3]), np.full(2, 10e-6))


def test_width_adds_delay_and_takes_off_set_path():
    levels = np.array([0.3, 1.3])
    currents = np.full(2, 16e-6)
    result = width.width(1.28e-12, 1.2, 0.4, levels, currents, (400e-12, 0.0), 300e-12)
    assert result == pytest.approx(64e-9 + 100e-12, rel=1e-9)


# fits
def test_delay_fit_recovers_fixed_part_and_overdrive():
    slopes = np.array([6e6, 12e6, 24e6])
    for overdrive in (2e-3, -2e-3):
        delays = 450e-12 + overdrive / slopes
        fixed, found = width.fit_delay(slopes, delays)
        assert fixed == pytest.approx(450e-12, rel=1e-6)
        assert found == pytest.approx(overdrive, rel=1e-6)


def test_delay_fit_needs_distinct_slopes():
    with pytest.raises(ValueError):
        width.fit_delay([1e7, 1e7], [4e-10, 5e-10])
    with pytest.raises(ValueError):
        width.fit_delay([1e7], [4e-10])


def test_start_fit_recovers_steering_and_kick():
    currents = np.array([8e-6, 16e-6, 32e-6])
    starts = 150e-12 + 1.3e-12 * 5e-3 / currents
    steer, kick = width.fit_start(currents, 1.3e-12, starts)
    assert steer == pytest.approx(150e-12, rel=1e-6)
    assert kick == pytest.approx(5e-3, rel=1e-6)


def test_node_timing_of_a_known_ramp():
    capacitance, current, kick, steer = 1.25e-12, 10e-6, 4e-3, 200e-12
    supply, upper, v_th = 1.2, 1.1, 0.4
    t_upper = steer + capacitance * (supply + kick - upper) / current
    t_cross = steer + capacitance * (supply + kick - v_th) / current
    pulse = width.node_timing(current, upper, v_th, supply, 0.0, t_upper, t_cross, 450e-12,
                              t_cross + 500e-12)
    assert pulse["capacitance"] == pytest.approx(capacitance, rel=1e-9)
    assert pulse["slope"] == pytest.approx(current / capacitance, rel=1e-9)
    assert pulse["comparator_delay"] == pytest.approx(500e-12, rel=1e-9)
    assert pulse["start_delay"] == pytest.approx(steer + capacitance * kick / current, rel=1e-9)
    with pytest.raises(ValueError):
        width.node_timing(current, upper, v_th, supply, 0.0, t_cross, t_upper, 0.0, 0.0)


# codes, errors and the worst bit
def test_code_sums_its_bits():
    levels = np.array([0.3, 1.3])
    bits = {bit: (levels, np.full(2, 2 ** bit * 2e-6)) for bit in range(6)}
    assert width.code_current(8, bits)[1] == pytest.approx([16e-6, 16e-6])
    assert width.code_current(5, bits)[1] == pytest.approx([10e-6, 10e-6])
    with pytest.raises(ValueError):
        width.code_current(64, bits)


def test_error_is_against_the_transistors_and_unsigned():
    assert width.error_pct(63e-9, 62e-9) == pytest.approx(100 / 62, rel=1e-9)
    assert width.error_pct(61e-9, 62e-9) == pytest.approx(100 / 62, rel=1e-9)
    with pytest.raises(ValueError):
        width.error_pct(62e-9, 0.0)


def test_worst_pulse_in_both_orders():
    assert width.worst_error(62e-9, [62.5e-9, 63e-9]) == (pytest.approx(100 / 63, rel=1e-9), 1)
    assert width.worst_error(62e-9, [63e-9, 62.5e-9]) == (pytest.approx(100 / 63, rel=1e-9), 0)
    with pytest.raises(ValueError):
        width.worst_error(62e-9, [])


def test_worst_ratio_in_both_orders():
    first = {0: 2.0, 1: 4.02, 2: 7.96}
    second = {2: 7.96, 1: 4.02, 0: 2.0}
    for currents in (first, second):
        error, bit = width.worst_ratio_error(currents)
        assert bit == 2
        assert error == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError):
        width.worst_ratio_error({1: 4.0, 2: 8.0})


# parsing
def test_figures_of_a_run():
    figures = spice.parse_figures((CASES / "model_timing.log").read_text(), TIMING_NAMES)
    assert figures["supply_v"] == 1.2
    assert figures["fall1_s"] - figures["rise1_s"] == pytest.approx(62.34e-9, rel=1e-6)


def test_failed_measure_fails():
    text = (CASES / "model_timing_failed.log").read_text()
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(text, TIMING_NAMES)


def test_missing_or_nan_figure_fails():
    with pytest.raises(spice.SimulationError, match="fall1_s"):
        spice.parse_figures("supply_v = 1.2\nset1_s = 1e-7\n", ["supply_v", "fall1_s"])
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("supply_v = nan\n", ["supply_v"])


def test_sweep_of_a_bit():
    levels, currents = spice.read_sweep(CASES / "model_bit3.txt")
    assert levels[0] == pytest.approx(0.4)
    assert currents[-1] == pytest.approx(16.643e-6)


def test_garbled_or_reversed_sweep_fails():
    for case in ("model_bit3_garbled.txt", "model_bit3_reversed.txt", "absent.txt"):
        with pytest.raises(spice.SimulationError):
            spice.read_sweep(CASES / case)


def test_unfilled_template_fails():
    assert spice.fill("vdd @LEVEL@", {"LEVEL": 1.2}) == "vdd 1.2"
    with pytest.raises(ValueError):
        spice.fill("vdd @LEVEL@ @OTHER@", {"LEVEL": 1.2})
