#!/usr/bin/env python3
# ==============================================================================
# plot_ratio.py   '1' ratio by corner from the cell bench runs
# ==============================================================================
"""Plots the '1' ratio of challenges A and B at each corner, with the band
in which 95% of unbiased sets of the same size would fall.

    python3 doc/plot_ratio.py build/signoff/citar/spec doc/ratio_by_corner.png
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
FIGURE = re.compile(r"^(response_a|response_b)\s*=\s*([01])\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
LIMITS = (0.40, 0.60)


def ratios(spec_folder):
    """{corner: (ratio_a, ratio_b, samples)} from every cell-bench run log."""
    found = {}
    for run in sorted((Path(spec_folder) / "cell").iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        text = (run / "run.log").read_text()
        values = dict(FIGURE.findall(text))
        if set(values) != {"response_a", "response_b"}:
            raise ValueError(f"{run}: response_a or response_b missing")
        found.setdefault(match.group(1), []).append((int(values["response_a"]), int(values["response_b"])))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"no cell-bench runs for {', '.join(missing)}")
    out = {}
    for corner in CORNERS:
        bits = np.array(found[corner])
        out[corner] = (bits[:, 0].mean(), bits[:, 1].mean(), len(bits))
    return out


def main(spec_folder, target):
    table = ratios(spec_folder)
    samples = min(count for _, _, count in table.values())
    band = 1.96 * np.sqrt(0.25 / samples)
    position = np.arange(len(CORNERS))

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.axhspan(0.5 - band, 0.5 + band, color="tab:green", alpha=0.15,
                 label=f"95% band of an unbiased set of {samples}")
    for limit in LIMITS:
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.plot(position - 0.08, [table[c][0] for c in CORNERS], "o", label="challenge A (0x0F0F)")
    axis.plot(position + 0.08, [table[c][1] for c in CORNERS], "s", label="challenge B (0x0FF0)")
    axis.set_xticks(position, CORNERS)
    axis.set_ylim(0.3, 0.7)
    axis.set_ylabel("'1' ratio")
    axis.set_title("'1' ratio of the extracted cell, 200 mismatch instances a corner", fontsize=9)
    axis.legend(fontsize=7, loc="lower right", frameon=False)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    for corner in CORNERS:
        print(f"{corner:8s} A {table[corner][0]:.3f}  B {table[corner][1]:.3f}  ({table[corner][2]} samples)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ratio.py SPEC_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
