"""ngspice runs and the parsing of what they print."""

import math
import os
import re
import subprocess
import sys

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class SimulationError(RuntimeError):
    pass


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite: {line.strip()!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing from the run: " + ", ".join(missing))
    return found


def read_sweep(path, least_points=5):
    """Level and current columns of a wrdata file, in rising level."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.shape[0] < least_points or table.shape[1] < 2:
        raise SimulationError(f"{path}: {table.shape[0]} points, {least_points} needed")
    if not np.all(np.isfinite(table[:, :2])):
        raise SimulationError(f"{path}: values that are not finite")

    order = np.argsort(table[:, 0])
    levels, currents = table[order, 0], table[order, 1]
    if np.any(np.diff(levels) <= 0):
        raise SimulationError(f"{path}: repeated levels")
    if np.any(currents <= 0):
        raise SimulationError(f"{path}: a current that does not flow out of the node")
    return levels, currents


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_0-9]+@", text)
    if leftover:
        raise ValueError("unfilled fields: " + ", ".join(sorted(set(leftover))))
    return text


def run(deck_path, work_dir, timeout=1200):
    """Run one deck in batch mode and return what it printed."""
    log_path = os.path.splitext(deck_path)[0] + ".log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=work_dir, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck_path}: no end after {timeout} s") from None
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exit {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return text


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def bench_main(name, main):
    """Run a command bench, turning any simulation or parse failure into exit 1."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
