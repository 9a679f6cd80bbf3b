#!/usr/bin/env python3
# ==============================================================================
# model.py   Model bench: block runs, then the SystemVerilog model
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citar import blockrun
from citar.challenges import CHALLENGE_A, CHALLENGE_B, choose_challenges, far_pairs
from citar.finder import find_stacks
from citar.metrics import hamming_weight, hd_by_distance, intra_hd, mean_inter_hd, pair_hd

CELLS     = 1000
READS     = 12        # read 0 is noise-free, read 1 is the noisy enrolment, reads 2 to 11 are checked
SEED      = 1
DISTANCES = (2, 4, 6)


# ------------------------------------------------------------------------------
# model runner
# ------------------------------------------------------------------------------
def run_model(folder, parameters, challenges, cells=CELLS, reads=READS, seed=SEED, devices=None):
    """Runs rtl/citar_model.sv through benches/model_run.sv and returns its lines."""
    folder = Path(folder)
    image = folder / "model_run.vvp"
    challenge_file = folder / "challenges.txt"
    challenge_file.write_text("".join(f"{word:04X}\n" for word in challenges))
    out = folder / "model_out.txt"
    out.unlink(missing_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/citar_model.sv"),
                    str(ROOT / "benches/model_run.sv")], check=True)
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+challenges={challenge_file}",
               f"+out={out}", f"+reads={reads}", f"+seed={seed}"]
    command += [f"+devices={devices}"] if devices else [f"+cells={cells}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"model runner failed with {result.returncode}, see {folder / 'model_run.log'}")
    return read_model_output(out, challenges, reads)


def read_model_output(path, challenges, reads):
    """Responses and MF as cells x challenges x reads arrays."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"the model runner wrote no {path}")
    try:
        table = np.loadtxt(path, dtype=str, ndmin=2)
        cell = table[:, 0].astype(int)
        word = np.array([int(text, 16) for text in table[:, 1]])
        read = table[:, 2].astype(int)
        response = table[:, 3].astype(int)
        margin = table[:, 4].astype(float)
    except (ValueError, IndexError) as error:
        raise RuntimeError(f"{path} is not 'cell challenge read response mf' on every line: {error}") from error
    if table.shape[1] != 5:
        raise RuntimeError(f"{path} has {table.shape[1]} fields a line, expected 5")
    column = {int(value): index for index, value in enumerate(challenges)}
    if not set(np.unique(word)) <= set(column):
        raise RuntimeError(f"{path} answers a challenge that was not asked")
    cells = cell.max() + 1
    if len(table) != cells * len(column) * reads or read.max() >= reads or cell.min() < 0:
        raise RuntimeError(f"{path} holds {len(table)} lines, expected {cells * len(column) * reads}")
    if np.any((response != 0) & (response != 1)) or np.any((margin > 0) != (response == 1)):
        raise RuntimeError(f"{path} gives a response that is not 0 or 1, or that disagrees with its MF")
    responses = np.full((cells, len(column), reads), -1, dtype=np.int8)
    margins = np.zeros((cells, len(column), reads))
    place = (cell, np.array([column[value] for value in word]), read)
    responses[place] = response
    margins[place] = margin
    if np.any(responses < 0):
        raise RuntimeError(f"{path} leaves a response out")
    return responses, margins


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # block runs, offsets of one column a side, and noise estimate
    stacks, singles, _, devices = find_stacks(netlist.read_text())
    offsets = blockrun.one_column_pairs() + [("a", CHALLENGE_A)]
    parameters = blockrun.measure(folder, header, netlist, stacks, singles, devices, vdd,
                                   geometry=blockrun.ROLES, offsets=offsets)
    measured = {word: parameters.extra["offsets"][name] for name, word in offsets}
    measured[CHALLENGE_B] = parameters.offset
    parameters.offset, parameters.columns, residuals = blockrun.column_offsets(measured)
    parameter_file = folder / "model_params.txt"
    parameter_file.write_text(blockrun.parameter_text(
        parameters, f"block runs of the extracted cell at {corner}, noise from .noise (an estimate)"))

    # model over the challenge set
    challenges = choose_challenges(64, weight=2, seed=0)
    responses, margins = run_model(folder, parameter_file, challenges)
    clean = responses[:, :, 0]

    hd_mean = pair_hd(clean, far_pairs(challenges)).mean
    enrolment = responses[:, :, 1].reshape(-1)
    checked = responses[:, :, 2:].transpose(2, 0, 1).reshape(READS - 2, -1)
    print(f"hd_mean = {hd_mean:.5f}")
    print(f"intra_hd = {intra_hd(enrolment, checked).mean:.5f}")
    print(f"intra_hd_noise_free_enrolment = {intra_hd(clean.reshape(-1), checked).mean:.5f}")
    print(f"ratio = {hamming_weight(clean.reshape(-1)).fraction:.5f}")
    for distance in DISTANCES:
        print(f"hd_distance_{distance} = {hd_by_distance(clean, challenges, distance):.5f}")
    print(f"inter_hd = {mean_inter_hd(clean):.5f}")

    # analog quantities of the block runs
    print(f"wf = {parameters.wf:.5f}")
    print(f"offset_constant_mv = {parameters.offset * 1e3:.4f}")
    print(f"offset_a_mv = {measured[CHALLENGE_A] * 1e3:.4f}")
    print(f"offset_b_mv = {measured[CHALLENGE_B] * 1e3:.4f}")
    for bit, term in enumerate(parameters.columns):
        print(f"offset_{'left' if bit < 8 else 'right'}_{bit % 8}_mv = {term * 1e3:.4f}")
    print(f"offset_fit_error_mv = {max(abs(value) for value in residuals.values()) * 1e3:.4f}")
    print(f"noise_estimate_mv = {parameters.noise * 1e3:.4f}")
    print(f"unbalance_mv = {parameters.unbalance * 1e3:.3f}")
    for role in blockrun.ROLES:
        print(f"weight_{role} = {parameters.weight[role]:.5f}")
    for role in blockrun.ROLES:
        print(f"idgm_{role}_mv = {parameters.idgm[role] * 1e3:.3f}")
    for role in blockrun.ROLES:
        print(f"kw_{role}_mv_per_nm = {parameters.kw[role] * 1e-6:.4f}")
    for role in blockrun.ROLES:
        print(f"kl_{role}_mv_per_nm = {parameters.kl[role] * 1e-6:.4f}")
    print(f"probe_ns = {(parameters.extra['t_probe'] - blockrun.PRE_AT) * 1e9:.4f}")
    print(f"mf_sigma_mv = {margins[:, :, 0].std() * 1e3:.3f}")


if __name__ == "__main__":
    main()
