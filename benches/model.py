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
from citar.reliability import false_accept_rate, false_reject_rate, majority, masked_error_rate, stable_bits

CELLS     = 1000
SEED      = 1
DISTANCES = (2, 4, 6)

# Reads of every cell and challenge
READS     = 26
CLEAN     = 0         # noise-free
ENROLMENT = range(1, 16)
CHECKED   = range(16, 26)
MAJORITY  = 5

# Authentication on one challenge over all 8 rows, passed at 32 differing bits or fewer
AUTHENTICATION_BITS  = 128
AUTHENTICATION_LIMIT = 32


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

    # Typed fields parse several times faster than text fields over the
    # million lines of a run, and each distinct word is parsed once.
    fields = np.dtype([("cell", np.int64), ("word", "U16"), ("read", np.int64),
                       ("response", np.int64), ("mf", np.float64)])
    try:
        table = np.loadtxt(path, dtype=fields, ndmin=1)
        if table.size == 0:
            raise RuntimeError(f"{path} holds no line")
        texts, word_index = np.unique(table["word"], return_inverse=True)
        words = [int(text, 16) for text in texts]
    except (ValueError, IndexError) as error:
        raise RuntimeError(f"{path} is not 'cell challenge read response mf' on every line: {error}") from error
    cell, read, response, margin = table["cell"], table["read"], table["response"], table["mf"]

    column = {int(value): index for index, value in enumerate(challenges)}
    if not set(words) <= set(column):
        raise RuntimeError(f"{path} answers a challenge that was not asked")
    cells = cell.max() + 1
    if len(table) != cells * len(column) * reads or not 0 <= read.min() <= read.max() < reads \
            or cell.min() < 0:
        raise RuntimeError(f"{path} holds {len(table)} lines, expected {cells * len(column) * reads}")
    if np.any((response != 0) & (response != 1)) or np.any((margin > 0) != (response == 1)):
        raise RuntimeError(f"{path} gives a response that is not 0 or 1, or that disagrees with its MF")
    responses = np.full((cells, len(column), reads), -1, dtype=np.int8)
    margins = np.zeros((cells, len(column), reads))
    place = (cell, np.array([column[value] for value in words])[word_index], read)
    responses[place] = response
    margins[place] = margin
    if np.any(responses < 0):
        raise RuntimeError(f"{path} leaves a response out")
    return responses, margins


def read_stack(responses, reads):
    """The given reads of every cell and challenge as a reads x bits array."""
    return responses[:, :, list(reads)].transpose(2, 0, 1).reshape(len(reads), -1)


def majorities(responses, reads):
    """Majorities of consecutive groups of MAJORITY reads, as a majorities x bits array."""
    return np.array([majority(read_stack(responses, reads[start:start + MAJORITY]))
                     for start in range(0, len(reads) - MAJORITY + 1, MAJORITY)])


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
    clean = responses[:, :, CLEAN]

    hd_mean = pair_hd(clean, far_pairs(challenges)).mean
    enrolment = read_stack(responses, ENROLMENT[:1])[0]
    checked = read_stack(responses, CHECKED)
    single_hd = intra_hd(enrolment, checked).mean
    inter_hd = mean_inter_hd(clean)
    print(f"hd_mean = {hd_mean:.5f}")
    print(f"intra_hd = {single_hd:.5f}")
    print(f"intra_hd_noise_free_enrolment = {intra_hd(clean.reshape(-1), checked).mean:.5f}")
    print(f"ratio = {hamming_weight(clean.reshape(-1)).fraction:.5f}")
    for distance in DISTANCES:
        print(f"hd_distance_{distance} = {hd_by_distance(clean, challenges, distance):.5f}")
    print(f"inter_hd = {inter_hd:.5f}")

    # model with the noise estimate, five-read majorities
    majority_enrolment = majority(read_stack(responses, ENROLMENT[:MAJORITY]))
    majority_checked = majorities(responses, CHECKED)
    majority_hd = intra_hd(majority_enrolment, majority_checked).mean
    print(f"intra_hd_majority = {majority_hd:.5f}")
    print(f"intra_hd_majority_single_enrolment = {intra_hd(enrolment, majority_checked).mean:.5f}")

    # model with the noise estimate, bits stable over 15 enrolment reads
    stable = stable_bits(read_stack(responses, ENROLMENT))
    print(f"kept_share = {stable.mean():.5f}")
    print(f"kept_error_rate = {masked_error_rate(enrolment, checked, stable):.4e}")

    # model with the noise estimate, 128-bit authentication
    print(f"false_accept_rate = "
          f"{false_accept_rate(inter_hd, AUTHENTICATION_BITS, AUTHENTICATION_LIMIT):.4e}")
    print(f"false_reject_rate = "
          f"{false_reject_rate(single_hd, AUTHENTICATION_BITS, AUTHENTICATION_LIMIT):.4e}")
    print(f"false_reject_rate_majority = "
          f"{false_reject_rate(majority_hd, AUTHENTICATION_BITS, AUTHENTICATION_LIMIT):.4e}")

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
