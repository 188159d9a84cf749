"""Command bench: the logic's calibration in Icarus on the model's code-1 widths at one corner."""

import math
import os
import resource
import subprocess

import numpy as np

from model import bench, spice, width

TRIMS = range(64)
FIT_TRIMS = (0, 1, 2, 4, 8, 16, 32, 31, 47, 55, 59, 61, 62, 63)
CHECK_TRIMS = (21, 42)
FIT_LIMIT_PCT = 0.2
TESTBENCH = ["rtl/dertic_logic.sv", "tb/dertic_calibration_tb.sv"]
LOGIC_FIGURES = ["done_us", "error_pct", "landed_trim", "width_ns", "nearest_trim",
                 "nearest_width_ns", "failures"]


def trim_curves(bit0):
    """Bit-0 current against the node level at every trim, fitted level by level."""
    levels = bit0[FIT_TRIMS[0]][0]
    for trim, (trim_levels, _) in bit0.items():
        if trim_levels.shape != levels.shape or not np.allclose(trim_levels, levels):
            raise ValueError(f"trim {trim} was swept over other levels")
    currents = np.empty((len(TRIMS), levels.size))
    worst = 0.0
    for index in range(levels.size):
        coefficients = width.fit_trim(FIT_TRIMS, [bit0[trim][1][index] for trim in FIT_TRIMS])
        currents[:, index] = width.trim_current(coefficients, TRIMS)
        for trim in CHECK_TRIMS:
            worst = max(worst, abs(currents[trim, index] / bit0[trim][1][index] - 1) * 100)
    return levels, currents, worst


def write_table(path, widths):
    """One code-1 width a line, in whole ps, trims 0 to 63 in order."""
    if len(widths) != len(TRIMS):
        raise ValueError(f"{len(widths)} widths, {len(TRIMS)} trims")
    lines = []
    for trim, seconds in enumerate(widths):
        if not math.isfinite(seconds) or not seconds > 0:
            raise ValueError(f"trim {trim}: width {seconds}")
        lines.append(f"{round(seconds * 1e12)}\n")
    with open(path, "w") as table:
        table.writelines(lines)


def parse_logic(text):
    figures = spice.parse_figures(text, LOGIC_FIGURES)
    if figures["failures"] != 0:
        raise spice.SimulationError(f"calibration testbench: {figures['failures']:g} failures")
    return figures


def run_logic(work_dir, table_path, timeout=300):
    vvp = os.path.join(work_dir, "calibration.vvp")
    log_path = os.path.join(work_dir, "calibration_tb.log")
    commands = [
        ["iverilog", "-g2012", "-Wall", "-I", os.path.join(bench.ROOT, "tb"), "-o", vvp]
        + [os.path.join(bench.ROOT, name) for name in TESTBENCH],
        ["vvp", "-n", vvp, f"+w1_model={table_path}"],
    ]
    text = ""
    with open(log_path, "w") as log:
        for command in commands:
            try:
                result = subprocess.run(command, cwd=work_dir, capture_output=True, text=True,
                                        timeout=timeout)
            except subprocess.TimeoutExpired:
                raise spice.SimulationError(f"{command[0]}: no end after {timeout} s") from None
            log.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise spice.SimulationError(f"{command[0]} exit {result.returncode}, see {log_path}")
            text = result.stdout
    return parse_logic(text)


def main():
    env = bench.environment()
    bench.write_spiceinit(env["dir"])

    levels, bits, bit0 = bench.run_currents(env, FIT_TRIMS + CHECK_TRIMS)
    node_levels, currents, fit_check = trim_curves(bit0)
    # The table is only as good as the fit, so a fit that misses a trim it was not given fails.
    if fit_check > FIT_LIMIT_PCT:
        raise spice.SimulationError(f"trim fit {fit_check:.3f}% off at trims {CHECK_TRIMS}")
    pulses = bench.run_timing(env, levels, bits)
    terms = bench.fit_terms(env["vdd"], pulses)
    widths = [bench.terms_width(terms, levels["vth_v"], node_levels, currents[trim])
              for trim in TRIMS]

    table_path = os.path.join(env["dir"], "w1_model.txt")
    write_table(table_path, widths)
    logic = run_logic(env["dir"], table_path)

    middle = (env["vdd"] + levels["vth_v"]) / 2
    current = {trim: float(np.interp(middle, node_levels, currents[trim])) for trim in (0, 32, 63)}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [(name, logic[name]) for name in LOGIC_FIGURES if name != "failures"]
    figures += [
        ("width_trim0_ns", widths[0] * 1e9),
        ("width_trim32_ns", widths[32] * 1e9),
        ("width_trim63_ns", widths[63] * 1e9),
        ("i_bit0_trim0_ua", current[0] * 1e6),
        ("i_bit0_trim32_ua", current[32] * 1e6),
        ("i_bit0_trim63_ua", current[63] * 1e6),
        ("trim_fit_check_pct", fit_check),
        ("c_node_pf", terms["capacitance"] * 1e12),
        ("v_start_v", terms["v_start"]),
        ("v_th_v", levels["vth_v"]),
        ("cpu_s", cpu.ru_utime + cpu.ru_stime),
    ]
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main("calibration", main)
