# ==============================================================================
# test_model.py   Icarus runs of the CITAR cell and macro model
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from citar.challenges import choose_challenges, far_pairs
from citar.metrics import hd_by_distance, pair_hd

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "rtl" / "citar_model.sv"
RUNNER  = ROOT / "benches" / "model_run.sv"
CASES   = ROOT / "tests" / "cases"
REDRAW  = ROOT / "tests" / "faults" / "model_redraw.patch"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")

PARAMS        = CASES / "model_params.txt"
QUIET_PARAMS  = CASES / "model_params_quiet.txt"
SIGN_DEVICES  = CASES / "model_devices_signs.txt"
SIGN_WORDS    = CASES / "model_challenges_signs.txt"
SPREAD_WORDS  = CASES / "model_challenges_64.txt"

HD_CELLS          = 1000
REDRAW_CELLS      = 200
HD_MODEL_LIMITS   = (0.40, 0.60)
DISTANCE_MARGIN   = 0.03
DISTANCES         = (2, 4, 6)
MACRO_CHECKS      = 63
NOISE_SIGMA       = 1.0e-3

# MF in volts for A (0x0F0F) and its complement 0xF0F0, with the quiet parameters:
# WF 0.35, switch weight 0.5, disabled weight 0.03, precharge weight 0.1,
# idgm 0.2 V (0.3 V for the switches), unbalance 0.05 V, and for the inverter
# NMOS kw 2 mV/nm and kl 0.5 mV/nm (-3 and -1 mV/nm disabled). A 10 nm wider
# left inverter NMOS is weaker: 0.65 * 2e6 * 10e-9 = +13 mV in A, and
# 0.65 * 0.03 * (-3e6) * 10e-9 = -0.585 mV in 0xF0F0, where it is disabled.
SIGN_CASES = {
    #     A           0xF0F0       moved device
    0:  ( 0.0195,     0.000585),   # left inverter NMOS delvto +30 mV
    1:  (-0.0105,    -0.000315),   # left inverter PMOS delvto +30 mV
    2:  (-0.013,     -0.00039),    # left inverter NMOS factuo 1.10
    3:  ( 0.007,      0.00021),    # left inverter PMOS factuo 1.10
    4:  ( 0.013,     -0.000585),   # left inverter NMOS 10 nm wider
    5:  (-0.0195,    -0.000585),   # right inverter NMOS delvto +30 mV
    6:  ( 0.0105,     0.000315),   # right inverter PMOS delvto +30 mV
    7:  ( 0.013,      0.00039),    # right inverter NMOS factuo 1.10
    8:  (-0.007,     -0.00021),    # right inverter PMOS factuo 1.10
    9:  (-0.013,      0.000585),   # right inverter NMOS 10 nm wider
    10: ( 0.00975,    0.0),        # left switch NMOS delvto +30 mV, off in 0xF0F0
    11: (-0.00105,   -0.00105),    # pre-charge PMOS of Q delvto +30 mV
    12: ( 0.000585,   0.0195),     # L4 inverter NMOS +30 mV, named by its disabled role
    13: (-0.00325,    0.000195),   # right inverter NMOS 10 nm longer
    14: ( 0.0,        0.00525),    # L5 switch PMOS factuo 1.10, off in A
}
LEFT_CASES   = (0, 1, 2, 3, 4)
MIRROR_CASES = (5, 6, 7, 8, 9)
OTHER_CASES  = (10, 11, 12, 13, 14)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed", pytrace=False)
    return path


def build(tmp_path, sources, top):
    image = tmp_path / f"{top}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def build_runner(tmp_path, model=MODEL):
    return build(tmp_path, [model, RUNNER], "model_run")


def run_model(image, out, params, challenges, devices=None, **counts):
    arguments = [tool("vvp"), "-n", str(image), f"+params={params}", f"+challenges={challenges}", f"+out={out}"]
    if devices is not None:
        arguments.append(f"+devices={devices}")
    arguments += [f"+{name}={value}" for name, value in counts.items()]
    return subprocess.run(arguments, cwd=out.parent, capture_output=True, text=True, timeout=900)


def run_ok(image, out, params, challenges, devices=None, **counts):
    result = run_model(image, out, params, challenges, devices, **counts)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_results(out)


def read_results(path):
    """Map (cell, challenge, read) to (response, mf) from a runner output file."""
    results = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        assert len(fields) == 5, f"{path}:{number}: {line!r}"
        cell, challenge, read, response, mf = fields
        assert re.fullmatch(r"[0-9a-f]{4}", challenge), f"{path}:{number}: {line!r}"
        assert response in ("0", "1"), f"{path}:{number}: {line!r}"
        key = (int(cell), int(challenge, 16), int(read))
        assert key not in results, f"{path}:{number}: repeated {key}"
        results[key] = (int(response), float(mf))
    assert results, f"{path} is empty"
    return results


def response_matrix(results, challenges, cells):
    matrix = np.array([[results[(cell, int(challenge), 0)][0] for challenge in challenges]
                       for cell in range(cells)], dtype=np.uint8)
    assert len(results) == matrix.size
    return matrix


def spread_challenges():
    words = [int(line, 16) for line in SPREAD_WORDS.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert words == choose_challenges(64, weight=2, seed=0).tolist()
    return np.array(words)


def distance_figures(image, tmp_path, cells=HD_CELLS):
    challenges = spread_challenges()
    results = run_ok(image, tmp_path / "spread.txt", PARAMS, SPREAD_WORDS, cells=cells)
    responses = response_matrix(results, challenges, cells)
    figures = {distance: hd_by_distance(responses, challenges, distance) for distance in DISTANCES}
    figures["hd_model"] = pair_hd(responses, far_pairs(challenges)).mean
    return figures


def distance_target(distance):
    return math.acos(1 - distance / 8) / math.pi


def sign_results(tmp_path):
    image = build_runner(tmp_path)
    results = run_ok(image, tmp_path / "signs.txt", QUIET_PARAMS, SIGN_WORDS, SIGN_DEVICES)
    assert {key[0] for key in results} == set(SIGN_CASES)
    return results


def check_sign_cases(results, cells):
    for cell in cells:
        for challenge, expected_mf in zip((0x0F0F, 0xF0F0), SIGN_CASES[cell]):
            response, mf = results[(cell, challenge, 0)]
            assert mf == pytest.approx(expected_mf, rel=1e-4, abs=1e-9), (cell, hex(challenge))
            assert response == int(expected_mf > 0), (cell, hex(challenge))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answers_left(tmp_path):
    check_sign_cases(sign_results(tmp_path), LEFT_CASES)


def test_mirror_devices_read_the_opposite(tmp_path):
    results = sign_results(tmp_path)
    check_sign_cases(results, MIRROR_CASES)
    for left, right in zip(LEFT_CASES, MIRROR_CASES):
        assert results[(left, 0x0F0F, 0)][0] != results[(right, 0x0F0F, 0)][0]


def test_switch_precharge_and_disabled_devices(tmp_path):
    check_sign_cases(sign_results(tmp_path), OTHER_CASES)


def test_test_challenges_in_listed_cells(tmp_path):
    results = sign_results(tmp_path)
    for cell in SIGN_CASES:
        assert results[(cell, 0xFF01, 0)][0] == 1, cell
        assert results[(cell, 0x01FF, 0)][0] == 0, cell


def test_test_challenges_in_every_drawn_cell(tmp_path):
    image = build_runner(tmp_path)
    results = run_ok(image, tmp_path / "drawn.txt", PARAMS, SIGN_WORDS)
    cells = range(1000)
    assert all(results[(cell, 0xFF01, 0)][0] == 1 for cell in cells)
    assert all(results[(cell, 0x01FF, 0)][0] == 0 for cell in cells)

    # The drawn cells carry mismatch of the expected size and no bias.
    margins = np.array([results[(cell, 0x0F0F, 0)][1] for cell in cells])
    ones = np.mean([results[(cell, 0x0F0F, 0)][0] for cell in cells])
    assert 0.055 < margins.std() < 0.08
    assert 0.45 < ones < 0.55


# ------------------------------------------------------------------------------
# Reads and seeds
# ------------------------------------------------------------------------------

def test_reads_add_noise_of_the_given_sigma(tmp_path):
    image = build_runner(tmp_path)
    clean = run_ok(image, tmp_path / "clean.txt", PARAMS, SIGN_WORDS, cells=500)
    noisy = run_ok(image, tmp_path / "noisy.txt", PARAMS, SIGN_WORDS, cells=500, reads=3)
    assert len(noisy) == 500 * 4 * 3

    steps = []
    for (cell, challenge, read), (response, mf) in noisy.items():
        if read == 0:
            assert (response, mf) == clean[(cell, challenge, 0)]
        else:
            steps.append(mf - noisy[(cell, challenge, 0)][1])
    assert np.std(steps) == pytest.approx(NOISE_SIGMA, rel=0.05)
    assert abs(np.mean(steps)) < 0.1 * NOISE_SIGMA


def test_seed_sets_the_cells(tmp_path):
    image = build_runner(tmp_path)
    first  = run_ok(image, tmp_path / "first.txt",  PARAMS, SIGN_WORDS, cells=50, seed=3)
    again  = run_ok(image, tmp_path / "again.txt",  PARAMS, SIGN_WORDS, cells=50, seed=3)
    other  = run_ok(image, tmp_path / "other.txt",  PARAMS, SIGN_WORDS, cells=50, seed=4)
    assert first == again
    assert first != other


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params, challenges, devices, extra, message", [
    ("model_params_missing.txt",     "model_challenges_signs.txt",  None,                        {},              "parameter 'idgm_switch_pmos' is missing"),
    ("model_params_missing_kl.txt",  "model_challenges_signs.txt",  None,                        {},              "parameter 'kl_switch_pmos' is missing"),
    ("model_params_unknown.txt",     "model_challenges_signs.txt",  None,                        {},              "unknown parameter 'weight_footer'"),
    ("model_params_garbled.txt",     "model_challenges_signs.txt",  None,                        {},              "value '0.35V' of wf is not a number"),
    ("model_params.txt",             "no_such_challenges.txt",      None,                        {},              "cannot open challenge file"),
    ("no_such_params.txt",           "model_challenges_signs.txt",  None,                        {},              "cannot open parameter file"),
    ("model_params.txt",             "model_challenges_signs.txt",  "model_devices_short.txt",   {},              "found 7 fields"),
    ("model_params.txt",             "model_challenges_signs.txt",  "model_devices_column.txt",  {},              "column '8' is not in 0..7"),
    ("model_params.txt",             "model_challenges_signs.txt",  "model_devices_twice.txt",   {},              "device listed twice in cell 0"),
    ("model_params.txt",             "model_challenges_signs.txt",  "model_devices_signs.txt",   {"cells": 5},    "+cells is not taken"),
    ("model_params.txt",             "model_challenges_signs.txt",  None,                        {"reads": "2x"}, "+reads=2x is not a whole number"),
])
def test_runner_stops_on_bad_input(tmp_path, params, challenges, devices, extra, message):
    image = build_runner(tmp_path)
    out = tmp_path / "out.txt"
    result = run_model(image, out, CASES / params, CASES / challenges,
                       None if devices is None else CASES / devices, **extra)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert message in output, output
    assert not out.exists()


# ------------------------------------------------------------------------------
# HD against challenge distance, and the redraw fault
# ------------------------------------------------------------------------------

def test_clean_model_meets_distance_rows(tmp_path):
    figures = distance_figures(build_runner(tmp_path), tmp_path)
    assert HD_MODEL_LIMITS[0] <= figures["hd_model"] <= HD_MODEL_LIMITS[1], figures
    for distance in DISTANCES:
        assert abs(figures[distance] - distance_target(distance)) <= DISTANCE_MARGIN, figures


def test_redraw_fault_fails_distance_rows(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(MODEL, copy / "rtl" / MODEL.name)
    applied = subprocess.run([tool("patch"), "--batch", "-p1", "-d", str(copy), "-i", str(REDRAW)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # The copy draws every device of a cell again on each read, so it runs
    # over REDRAW_CELLS cells; its distance-2 HD comes to 0.50 against 0.23.
    figures = distance_figures(build_runner(tmp_path, copy / "rtl" / MODEL.name), tmp_path, REDRAW_CELLS)
    assert HD_MODEL_LIMITS[0] <= figures["hd_model"] <= HD_MODEL_LIMITS[1], figures
    assert abs(figures[2] - distance_target(2)) > DISTANCE_MARGIN, figures


# ------------------------------------------------------------------------------
# Macro model
# ------------------------------------------------------------------------------

def test_macro_reads(tmp_path):
    image = build(tmp_path, [MODEL, CASES / "model_macro_top.sv"], "model_macro_top")
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    closing = [match for match in map(CLOSING.match, result.stdout.splitlines()) if match]
    assert len(closing) == 1, "closing line missing\n" + output
    passed, failed = (int(count) for count in closing[0].groups())
    assert failed == 0, output
    assert passed == MACRO_CHECKS, output


def test_macro_noise_is_off_by_default(tmp_path):
    image = build(tmp_path, [MODEL, CASES / "model_macro_noise_top.sv"], "model_macro_noise_top")
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    closing = [match for match in map(CLOSING.match, result.stdout.splitlines()) if match]
    assert len(closing) == 1, "closing line missing\n" + output
    assert [int(count) for count in closing[0].groups()] == [3, 0], output
