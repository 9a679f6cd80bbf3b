#!/usr/bin/env python3
# ==============================================================================
# plot_waveform.py   One read's waveform of the cell for the datasheet
# ==============================================================================
"""Plots the B read of the waveform bench (PRE, WL, Q, QB, BL, BLB).

    python3 doc/plot_waveform.py RUN_FOLDER/waveform.txt doc/read_waveform.png
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["PRE", "Q", "QB", "WL", "BL", "BLB"]
READ_START_NS = 200.0
READ_END_NS = 400.0
RACE_NS = (99.5, 104.0)
COLOURS = {"PRE": "tab:blue", "WL": "tab:orange", "Q": "tab:red", "QB": "tab:green",
           "BL": "tab:purple", "BLB": "tab:brown"}


def load(path):
    """Time in ns and each node in V; wrdata writes a time column before every vector."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * len(COLUMNS)}")
    time = table[:, 0] * 1e9
    keep = (time >= READ_START_NS) & (time <= READ_END_NS)
    if keep.sum() < 100:
        raise ValueError(f"{path}: the B read is missing")
    return time[keep] - READ_START_NS, {name: table[keep, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def main(source, target):
    time, nodes = load(source)
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.8))
    for axis, names in zip(axes[:3], (("PRE", "WL"), ("Q", "QB"), ("BL", "BLB"))):
        for name in names:
            axis.plot(time, nodes[name], label=name, color=COLOURS[name], linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, 1.35)
        axis.legend(loc="center left", fontsize=8, frameon=False)
        axis.grid(alpha=0.3)
        for edge in (50, 100, 150):
            axis.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
        axis.set_xlim(-5, 205)

    # the race, from PRE rising
    zoom = (time >= RACE_NS[0]) & (time <= RACE_NS[1])
    for name in ("PRE", "Q", "QB"):
        axes[3].plot(time[zoom], nodes[name][zoom], label=name, color=COLOURS[name], linewidth=1.2)
    axes[3].set_ylabel("V")
    axes[3].legend(loc="center right", fontsize=8, frameon=False)
    axes[3].grid(alpha=0.3)
    axes[3].set_xlabel("time from the PRECHARGE edge (ns)")

    axes[0].set_title("Read of challenge B at tt, 1.2 V, 27 C (extracted cell, mismatch instance 1)", fontsize=9)
    axes[2].set_xlabel("time from the PRECHARGE edge (ns)")
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_waveform.py WAVEFORM_TXT PNG")
    main(sys.argv[1], sys.argv[2])
