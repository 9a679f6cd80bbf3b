#!/usr/bin/env python3
# ==============================================================================
# model_attack.py   CRPs a logistic regression needs, from the model
# ==============================================================================
"""Runs the cell model over random balanced challenges and fits a logistic
regression to each cell's responses, for a learning curve.

    python3 doc/model_attack.py PARAMETER_FILE [--cells 100] [--seed 1]
"""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citar.attack import learning_curve, pairs_needed
from citar.challenges import balanced_challenges

SIZES = [10, 20, 50, 100, 200, 500, 1000, 2000]
TEST_COUNT = 1000


def challenge_pool(seed):
    """Every balanced challenge of every side weight, shuffled."""
    words = np.concatenate([balanced_challenges(weight) for weight in range(1, 8)])
    return np.random.default_rng(seed).permutation(words)[:TEST_COUNT + SIZES[-1]]


def run_model(parameters, challenges, cells, seed, folder):
    challenge_file = folder / "challenges.txt"
    challenge_file.write_text("".join(f"{word:04x}\n" for word in challenges))
    image = folder / "model_run.vvp"
    out = folder / "responses.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/citar_model.sv"),
                    str(ROOT / "benches/model_run.sv")], check=True)
    subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+challenges={challenge_file}",
                    f"+out={out}", f"+cells={cells}", f"+seed={seed}"], check=True, capture_output=True)
    index = {int(word): position for position, word in enumerate(challenges)}
    table = np.full((cells, len(challenges)), -1, dtype=np.int64)
    for line in out.read_text().splitlines():
        cell, word, read, response, _ = line.split()
        if int(read) == 0:
            table[int(cell), index[int(word, 16)]] = int(response)
    if (table < 0).any():
        raise ValueError("the model left some cell and challenge without a response")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--cells", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()
    if not options.parameters.is_file():
        sys.exit(f"no parameter file {options.parameters}")

    challenges = challenge_pool(options.seed)
    with tempfile.TemporaryDirectory() as folder:
        table = run_model(options.parameters.resolve(), challenges, options.cells, options.seed, Path(folder))
    curve = learning_curve(challenges, table, SIZES, TEST_COUNT)
    print(f"{options.cells} model cells, {TEST_COUNT} held-out balanced challenges")
    for size, value in zip(SIZES, curve):
        print(f"  {size:5d} training pairs: {value:.3f} of responses predicted")
    needed = pairs_needed(SIZES, curve)
    print(f"pairs for 95%: {needed if needed else 'more than ' + str(SIZES[-1])}")


if __name__ == "__main__":
    main()
