#!/usr/bin/env python3
# ==============================================================================
# plot_model.py   Model HD histogram and HD against challenge distance
# ==============================================================================
"""Reads the model bench's typical-corner output and plots the HD of each
challenge pair over the model cells.

    python3 doc/plot_model.py build/signoff/citar/spec doc/model_hd.png
"""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citar.challenges import FAR_DISTANCE, distance_matrix

RUN = Path("model") / "tt"


def responses(out_file):
    """Noise-free responses as cells x challenges, and the challenges in order."""
    cells, order, bits = set(), [], {}
    for line in Path(out_file).read_text().splitlines():
        cell, word, read, response, _ = line.split()
        if int(read) != 0:
            continue
        word = int(word, 16)
        if word not in bits:
            order.append(word)
            bits[word] = {}
        bits[word][int(cell)] = int(response)
        cells.add(int(cell))
    if not order:
        raise ValueError(f"{out_file}: no noise-free responses")
    count = max(cells) + 1
    table = np.array([[bits[word][cell] for word in order] for cell in range(count)])
    return table, np.array(order)


def main(spec_folder, target):
    table, words = responses(Path(spec_folder) / RUN / "model_out.txt")
    distances = distance_matrix(words)
    first, second = np.triu_indices(words.size, k=1)
    pair_distance = distances[first, second]
    pair_hd = (table[:, first] != table[:, second]).mean(axis=0)
    far = pair_distance >= FAR_DISTANCE

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.2))
    left.hist(pair_hd[far], bins=30, color="tab:blue")
    left.set_xlabel(f"HD over {table.shape[0]} model cells")
    left.set_ylabel("challenge pairs")
    left.set_title(f"pairs at least {FAR_DISTANCE} bits apart, mean {pair_hd[far].mean():.3f}", fontsize=9)

    shown = sorted(set(pair_distance.tolist()))
    means = [pair_hd[pair_distance == d].mean() for d in shown]
    curve = np.linspace(0, 8, 81)
    right.plot(curve, [math.acos(1 - d / 8) / math.pi for d in curve], color="grey",
               label="arccos(1 - d/8)/pi")
    right.plot(shown, means, "o", color="tab:blue", label="model")
    right.set_xlabel("challenge distance d (bits)")
    right.set_ylabel("mean HD")
    right.set_ylim(0, 0.6)
    right.legend(fontsize=8, frameon=False, loc="lower right")
    right.grid(alpha=0.3)
    right.set_title("64 challenges, two enabled inverters a side, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    for distance, value in zip(shown, means):
        print(f"d = {distance:2d}: {value:.4f} over {int(np.sum(pair_distance == distance))} pairs")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model.py SPEC_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
