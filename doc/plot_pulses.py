#!/usr/bin/env python3
"""Plots the demonstration run's Set, timing node and output pulse (wrdata columns)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target, start_us=None):
    data = np.loadtxt(source)
    time_us = data[:, 0] * 1e6
    columns = {"set": data[:, 1], "node": data[:, 3], "vth": data[:, 5], "pulse": data[:, 7]}
    if start_us is None:
        start_us = time_us[-1] - 0.95
    shown = time_us >= start_us
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    axes[0].plot(time_us[shown], columns["node"][shown], label="timing node")
    axes[0].plot(time_us[shown], columns["vth"][shown], "--", label="threshold")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].plot(time_us[shown], columns["set"][shown], label="set")
    axes[1].plot(time_us[shown], columns["pulse"][shown], label="pulse")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) > 3 else None)
