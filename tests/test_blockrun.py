# ==============================================================================
# test_blockrun.py   Known answers for the block-run arithmetic
# ==============================================================================

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from citar import blockrun
from citar.blockrun import (DELVTO_STEP, ENABLED_ROLES, FACTUO_STEP, FINDING_STEP, KNOWN_CURRENT, LENGTH_STEP,
                            PMOS_ROLES, ROLES, WIDTH_STEP, Parameters, column_offsets, current_gain, derive,
                            drawn_sizes, enabled_bits, first_crossing, kit_sigmas, moves, noise_bandwidth,
                            one_column_pairs, parameter_text, printed, read_waveform, readings, role_devices,
                            run_names, two_challenge_offsets, unbalance)
from citar.finder import Device, find_stacks, flatten
from citar.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TABLE = {("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 4e-9, ("nmos", "dl"): 2e-9,
         ("pmos", "delvto"): 0.0022, ("pmos", "factuo"): 0.0033, ("pmos", "dw"): 4e-9, ("pmos", "dl"): 2e-9}

COUNTS = {"inverter_nmos": 8, "inverter_pmos": 8, "switch_nmos": 8, "switch_pmos": 8,
          "disabled_inverter_nmos": 8, "disabled_inverter_pmos": 8, "precharge": 2}
WEIGHTS = {"inverter_nmos": 1.0, "inverter_pmos": 1.0, "switch_nmos": 0.4, "switch_pmos": 0.3,
           "disabled_inverter_nmos": -0.02, "disabled_inverter_pmos": 0.05, "precharge": -0.08}
IDGM = {"inverter_nmos": 0.15, "inverter_pmos": 0.09, "switch_nmos": 0.21, "switch_pmos": 0.14,
        "disabled_inverter_nmos": 0.08, "disabled_inverter_pmos": 0.06, "precharge": 0.3}
KW = {"inverter_nmos": 1.6e6, "inverter_pmos": 2.5e6, "switch_nmos": -0.8e6, "switch_pmos": 1.5e6,
      "disabled_inverter_nmos": -3.4e6, "disabled_inverter_pmos": -2.6e6, "precharge": 9.7e6}
KL = {"inverter_nmos": 0.14e6, "inverter_pmos": 1.3e6, "switch_nmos": 0.8e6, "switch_pmos": -0.7e6,
      "disabled_inverter_nmos": -2.8e6, "disabled_inverter_pmos": -3.0e6, "precharge": 9.5e6}


def device(path, kind, width=0.15e-6, length=0.13e-6):
    return Device(path, kind, "d", "g", "s", "b", width, length)


def fake_stacks(swapped=()):
    stacks = {}
    for bit in range(16):
        side = "left" if (bit < 8) != (bit in swapped) else "right"
        stacks[bit] = (side, {role: device(f"x{bit}_{role}", role[-4:])
                              for role in ("inverter_pmos", "switch_pmos", "switch_nmos", "inverter_nmos")})
    singles = {"precharge_left": device("xpq", "pmos"), "precharge_right": device("xpqb", "pmos")}
    return stacks, singles


def synthetic_readings(gain, wf, residual, weights=WEIGHTS, idgm=IDGM, counts=COUNTS, geometry=(), per_ampere=2e6):
    """Probe readings that a linear cell with these parameters would give,
    its reference balanced but for a residual MF."""
    values = {"reference": gain * residual}
    values["current"] = values["reference"] + gain * per_ampere * KNOWN_CURRENT
    for role in ROLES:
        # MF moved by one left device of the role stepped up by 1 V
        per_volt = (-wf if role in PMOS_ROLES else 1 - wf) * weights[role]
        values[f"delvto_{role}"] = values["reference"] + counts[role] * gain * per_volt * DELVTO_STEP
        values[f"factuo_{role}"] = values["reference"] - counts[role] * gain * per_volt * idgm[role] * FACTUO_STEP
        if role in geometry:
            values[f"w_{role}"] = values["reference"] + counts[role] * gain * per_volt * KW[role] * WIDTH_STEP
            values[f"l_{role}"] = values["reference"] + counts[role] * gain * per_volt * KL[role] * LENGTH_STEP
    return values


# ------------------------------------------------------------------------------
# devices of each role
# ------------------------------------------------------------------------------
def test_roles_of_challenge_b():
    roles = role_devices(*fake_stacks())
    assert {role: len(devices) for role, devices in roles.items()} == COUNTS
    enabled = {device.path: sign for device, sign in roles["inverter_nmos"]}
    assert enabled == {f"x{bit}_inverter_nmos": 1 if bit < 8 else -1 for bit in range(4, 12)}
    disabled = {device.path for device, _ in roles["disabled_inverter_pmos"]}
    assert disabled == {f"x{bit}_inverter_pmos" for bit in (0, 1, 2, 3, 12, 13, 14, 15)}
    assert [(device.path, sign) for device, sign in roles["precharge"]] == [("xpq", 1), ("xpqb", -1)]


def test_swapped_stacks_are_stepped_on_the_side_they_drive():
    roles = role_devices(*fake_stacks(swapped=(3, 11)))
    signs = {device.path: sign for device, sign in roles["switch_nmos"]}
    assert signs["x11_switch_nmos"] == 1 and "x3_switch_nmos" not in signs
    assert sum(sign > 0 for sign in signs.values()) == 5


def test_challenge_without_a_role_fails():
    with pytest.raises(ValueError, match="no device in role disabled_inverter_nmos"):
        role_devices(*fake_stacks(), challenge=0xFFFF)


def test_moves_step_the_q_side_up_and_the_qb_side_down():
    roles = role_devices(*fake_stacks())
    by_name = {move.name: move for move in moves(roles, geometry=ROLES)}
    assert len(by_name) == 4 * len(ROLES)
    lines = by_name["delvto_inverter_nmos"].lines
    assert "alter @n.xcopy.x4_inverter_nmos.nsg13_lv_nmos[delvto] = 1.000000e-04" in lines
    assert "alter @n.xcopy.x8_inverter_nmos.nsg13_lv_nmos[delvto] = -1.000000e-04" in lines
    assert "alter @n.xcopy.xpqb.nsg13_lv_pmos[factuo] = 9.995000e-01" in by_name["factuo_precharge"].lines
    assert "alter @n.xcopy.x5_switch_pmos.nsg13_lv_pmos[w] = 1.504000e-07" in by_name["w_switch_pmos"].lines
    assert all(line.endswith("= 1.300000e-07") for line in by_name["l_switch_nmos"].undo)


def test_geometry_of_the_enabled_roles_alone():
    roles = role_devices(*fake_stacks())
    names = [move.name for move in moves(roles, geometry=ENABLED_ROLES)]
    assert len(names) == 2 * len(ROLES) + 2 * len(ENABLED_ROLES)
    assert "w_switch_pmos" in names and "l_inverter_nmos" in names
    assert not any(name in names for name in ("w_precharge", "l_disabled_inverter_nmos"))
    assert [name for name in run_names(geometry=ENABLED_ROLES)[5:]] == [f"blockrun_{name}" for name in names]
    with pytest.raises(ValueError, match="no role named"):
        moves(roles, geometry="inverter_nmos")


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("wf, residual", [(0.16, -2.2e-4), (0.4, 1.5e-4)])
def test_derive_recovers_a_linear_cell(wf, residual):
    derived = derive(synthetic_readings(11.0, wf, residual), COUNTS)
    assert derived["wf"] == pytest.approx(wf, rel=1e-9)
    assert derived["gain"] == pytest.approx(11.0, rel=1e-9)
    for role in ROLES:
        assert derived["weight"][role] == pytest.approx(WEIGHTS[role], rel=1e-9)
        assert derived["idgm"][role] == pytest.approx(IDGM[role], rel=1e-9)


def test_signs_of_one_left_device():
    # a weaker left NMOS leaves Q high and reads 1, a weaker left PMOS reads 0
    derived = derive(synthetic_readings(10.0, 0.3, 0.0), COUNTS)
    assert derived["per_threshold"]["inverter_nmos"] > 0 > derived["per_threshold"]["inverter_pmos"]
    assert derived["per_factor"]["inverter_nmos"] < 0 < derived["per_factor"]["inverter_pmos"]


def test_swapped_inverter_readings_fail():
    values = synthetic_readings(10.0, 0.3, 0.0)
    values["delvto_inverter_nmos"], values["delvto_inverter_pmos"] = (values["delvto_inverter_pmos"],
                                                                      values["delvto_inverter_nmos"])
    with pytest.raises(ValueError, match="no positive gain"):
        derive(values, COUNTS)


def test_role_without_threshold_reading_fails():
    values = synthetic_readings(10.0, 0.3, 0.0)
    values["delvto_precharge"] = values["reference"]
    with pytest.raises(ValueError, match="delvto reading of precharge is zero"):
        derive(values, COUNTS)


def test_kw_and_kl_known_answer():
    # 8 left inverter NMOS: 1 mV moves the split by 60 mV, 4 nm wider by 384 mV, 2 nm longer by -16.8 mV
    values = synthetic_readings(10.0, 0.25, 0.0)
    values.update({"reference": 0.0, "delvto_inverter_nmos": 0.06, "w_inverter_nmos": 0.384,
                   "l_inverter_nmos": -0.0168})
    values.update({f"{parameter}_{role}": values[f"delvto_{role}"] for parameter in ("w", "l")
                   for role in ENABLED_ROLES if role != "inverter_nmos"})
    derived = derive(values, COUNTS, ENABLED_ROLES)
    assert derived["kw"]["inverter_nmos"] == pytest.approx(1.6e6, rel=1e-9)
    assert derived["kl"]["inverter_nmos"] == pytest.approx(-0.14e6, rel=1e-9)


@pytest.mark.parametrize("geometry", [ENABLED_ROLES, ROLES])
def test_derive_recovers_kw_and_kl_of_both_signs(geometry):
    values = synthetic_readings(10.0, 0.25, 1e-3, geometry=geometry)
    derived = derive(values, COUNTS, geometry)
    for role in ROLES:
        assert derived["kw"][role] == pytest.approx(KW[role] if role in geometry else 0.0, rel=1e-9)
        assert derived["kl"][role] == pytest.approx(KL[role] if role in geometry else 0.0, rel=1e-9)


def test_missing_geometry_reading_fails():
    values = synthetic_readings(10.0, 0.25, 0.0, geometry=ENABLED_ROLES)
    del values["l_switch_pmos"]
    with pytest.raises(KeyError, match="l_switch_pmos"):
        derive(values, COUNTS, ENABLED_ROLES)


def test_roles_of_two_sizes_fail():
    stacks, singles = fake_stacks()
    stacks[4][1]["switch_nmos"] = device("x4_switch_nmos", "nmos", width=0.3e-6)
    roles = role_devices(stacks, singles)
    with pytest.raises(ValueError, match="not all one size"):
        drawn_sizes(roles)
    singles["precharge_left"] = device("xpq", "pmos", width=0.3e-6)
    singles["precharge_right"] = device("xpqb", "pmos", width=0.3e-6)
    with pytest.raises(ValueError, match="one size per channel type"):
        drawn_sizes(role_devices(fake_stacks()[0], singles))


def test_unbalance_of_exponential_waveforms():
    time = np.linspace(0, 1e-9, 2001)
    grow = np.exp(time / 0.1e-9) * 1e-6
    reference, inverter, extra = -2 * grow, 6 * grow, 38 * grow
    column, when = unbalance((time, reference), (time, inverter), (time, extra), 8, 0.2)
    assert column == pytest.approx(40 / 8 * 8 * 0.8 * FINDING_STEP, rel=1e-6)
    assert abs(np.interp(when, time, extra)) == pytest.approx(blockrun.UNBALANCE_SPLIT, rel=1e-4)


def test_unbalance_past_the_end_of_a_waveform_fails():
    time = np.linspace(0, 1e-9, 101)
    grow = np.exp(time / 0.1e-9) * 1e-6
    short = time < 0.5e-9
    with pytest.raises(ValueError, match="reference waveform ends"):
        unbalance((time[short], -2 * grow[short]), (time, 6 * grow), (time, 38 * grow), 8, 0.2)


def test_unbalance_of_a_stronger_left_side_is_negative():
    time = np.linspace(0, 1e-9, 101)
    grow = np.exp(time / 0.1e-9) * 1e-6
    column, _ = unbalance((time, 0 * grow), (time, 4 * grow), (time, -40 * grow), 8, 0.5)
    assert column == pytest.approx(-10 * 8 * 0.5 * FINDING_STEP, rel=1e-6)


def test_first_crossing_interpolates_and_fails_when_never_reached():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert first_crossing(time, np.array([0.0, -0.02, -0.06, -0.1]), 0.05) == pytest.approx(1.75)
    with pytest.raises(ValueError, match="never reaches"):
        first_crossing(time, np.array([0.0, 0.01, 0.02, 0.03]), 0.05)


def test_current_gain_known_answer_and_sign():
    values = {"reference": 0.01, "current": 0.01 + 0.033}
    assert current_gain(values, 11.0) == pytest.approx(0.033 / KNOWN_CURRENT / 11.0)
    with pytest.raises(ValueError, match="did not raise"):
        current_gain({"reference": 0.01, "current": -0.02}, 11.0)


def test_noise_bandwidth_of_the_race():
    start = blockrun.PRE_AT + blockrun.PRE_EDGE / 2
    assert noise_bandwidth(start + 0.5e-9) == pytest.approx(1e9)
    with pytest.raises(ValueError, match="before PRE"):
        noise_bandwidth(start - 1e-12)


def test_kit_sigmas_of_a_minimum_device():
    sigmas = kit_sigmas(0.15e-6, 0.13e-6, 0.15e-6, 0.13e-6, TABLE)
    assert sigmas["sigma_delvto_nmos"] == pytest.approx(0.02793, rel=1e-3)
    assert sigmas["sigma_delvto_pmos"] == pytest.approx(0.01575, rel=1e-3)
    assert sigmas["sigma_factuo_nmos"] == pytest.approx(0.005 / math.sqrt(0.0195), rel=1e-9)
    assert sigmas["sigma_dw"] == 4e-9 and sigmas["sigma_dl"] == 2e-9
    with pytest.raises(ValueError, match="different dw"):
        kit_sigmas(0.15e-6, 0.13e-6, 0.15e-6, 0.13e-6, {**TABLE, ("pmos", "dw"): 5e-9})


# ------------------------------------------------------------------------------
# files and printed figures
# ------------------------------------------------------------------------------
def test_read_waveform_gives_the_split():
    time, split = read_waveform(CASES / "blockrun_waveform.txt")
    assert time[0] == pytest.approx(0.2e-9) and len(time) == 6
    assert split == pytest.approx(0.002 * 2.0 ** np.arange(6))


@pytest.mark.parametrize("name, message", [("blockrun_waveform_garbled.txt", "garbled"),
                                           ("blockrun_waveform_backward.txt", "forward"),
                                           ("blockrun_waveform_absent.txt", "no waveform"),
                                           ("model_params.txt", "garbled")])
def test_bad_waveforms_fail(name, message):
    with pytest.raises(SimulationError, match=message):
        read_waveform(CASES / name)


def log_text(values, drawn_error=0.0, t_probe=8e-10, balance=-1.9e-8):
    lines = ["Circuit: * CITAR block run", f"blockrun_drawn_error = {drawn_error}", f"blockrun_t_probe = {t_probe}",
             f"blockrun_balance_reference = {balance}"]
    lines += [f"blockrun_{name} = {value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_printed_figures_round_trip():
    values = synthetic_readings(11.0, 0.2, 1e-4)
    figures = printed(log_text(values))
    assert figures["t_probe"] == 8e-10 and figures["balance_reference"] == -1.9e-8
    assert readings(figures) == pytest.approx(values, rel=1e-6)


def test_unbalanced_reference_at_the_probe_fails():
    limit = blockrun.BALANCED * blockrun.PROBE_SPLIT
    for residual in (1.2 * limit / 11.0, -1.2 * limit / 11.0):
        with pytest.raises(SimulationError, match="balanced reference"):
            readings(printed(log_text(synthetic_readings(11.0, 0.2, residual))))
    assert readings(printed(log_text(synthetic_readings(11.0, 0.2, 0.8 * limit / 11.0))))


def test_balance_of_further_challenges_is_printed_and_required():
    values = synthetic_readings(11.0, 0.2, 1e-4)
    text = log_text(values) + "blockrun_balance_a = 1.0e-8\n"
    assert printed(text, offsets=(("a", 0x0F0F),))["balance_a"] == 1.0e-8
    with pytest.raises(SimulationError, match="blockrun_balance_b"):
        printed(text, offsets=(("a", 0x0F0F), ("b", 0x0FF0)))


# ------------------------------------------------------------------------------
# offsets of the columns
# ------------------------------------------------------------------------------
def test_one_column_pairs_are_balanced_and_distinct():
    pairs = one_column_pairs()
    words = [word for _, word in pairs]
    assert len(set(words)) == 15
    for word in words:
        assert bin(word & 0xFF).count("1") == 1 and bin(word >> 8).count("1") == 1
    assert dict(pairs)["l1_r0"] == 0x0102 and dict(pairs)["l7_r7"] == 0x8080


def measured_offsets(constant, terms, words):
    return {word: constant + sum(terms[bit] for bit in enabled_bits(word)) for word in words}


def test_column_offsets_recover_a_constant_and_every_balanced_sum():
    rng = np.random.default_rng(3)
    terms = list(rng.normal(0, 1e-3, 16))
    terms[7] = -2.5e-3
    words = [word for _, word in one_column_pairs()] + [0x0F0F, 0x0FF0]
    constant, fitted, residuals = column_offsets(measured_offsets(-0.6e-3, terms, words))
    assert constant == pytest.approx(-0.6e-3, abs=1e-12)
    assert max(abs(value) for value in residuals.values()) < 1e-12
    for word in (0x0F0F, 0x0FF0, 0x3C3C, 0x5AA5):
        assert constant + sum(fitted[bit] for bit in enabled_bits(word)) == pytest.approx(
            -0.6e-3 + sum(terms[bit] for bit in enabled_bits(word)), abs=1e-12)


def test_column_offsets_need_enough_challenges_that_tell_columns_apart():
    words = [word for _, word in one_column_pairs()] + [0x0F0F]
    with pytest.raises(ValueError, match="at least 17"):
        column_offsets(measured_offsets(0.0, [0.0] * 16, words))
    # Li always enabled with Ri
    paired = [0x0101 << column for column in range(8)] + [0x0303 << column for column in range(7)] + [0x0F0F, 0xF0F0]
    with pytest.raises(ValueError, match="tell the column terms apart"):
        column_offsets(measured_offsets(0.0, [0.0] * 16, paired))


def test_two_challenge_offsets_give_both_exactly():
    terms = two_challenge_offsets(0x0F0F, -1.1e-3, 0x0FF0, 2.1e-3)
    assert sum(terms[bit] for bit in enabled_bits(0x0F0F)) == pytest.approx(-1.1e-3)
    assert sum(terms[bit] for bit in enabled_bits(0x0FF0)) == pytest.approx(2.1e-3)
    assert terms[0] == pytest.approx(-1.1e-3 / 4) and terms[4] == pytest.approx(2.1e-3 / 4) and terms[8] == 0
    with pytest.raises(ValueError, match="share every column"):
        two_challenge_offsets(0x0F0F, 1e-3, 0x0F0F, 2e-3)


def test_missing_reading_fails():
    values = synthetic_readings(11.0, 0.2, 1e-4)
    del values["factuo_switch_pmos"]
    with pytest.raises(SimulationError, match="blockrun_factuo_switch_pmos"):
        printed(log_text(values))


def test_unmeasured_reading_fails():
    values = synthetic_readings(11.0, 0.2, 1e-4)
    values["delvto_switch_nmos"] = blockrun.UNREAD
    with pytest.raises(SimulationError, match="delvto_switch_nmos was not measured"):
        readings(printed(log_text(values)))


def test_copy_with_mismatch_left_fails():
    with pytest.raises(SimulationError, match="not mismatch-free"):
        readings(printed(log_text(synthetic_readings(11.0, 0.2, 0.0), drawn_error=0.0246)))


def parameters():
    return Parameters(wf=0.16, offset=-2.2e-3, noise=5e-3, unbalance=0.15, weight=dict(WEIGHTS), idgm=dict(IDGM),
                      kw=dict(KW), kl=dict(KL),
                      sizes={"width_nmos": 0.15e-6, "length_nmos": 0.13e-6, "width_pmos": 0.15e-6,
                             "length_pmos": 0.13e-6},
                      sigmas=kit_sigmas(0.15e-6, 0.13e-6, 0.15e-6, 0.13e-6, TABLE))


def names_of(text):
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


def test_parameter_file_names_every_model_parameter():
    text = parameter_text(parameters(), "test")
    assert sorted(names_of(text)) == sorted(names_of((CASES / "model_params.txt").read_text()))
    values = {line.split()[0]: float(line.split()[1]) for line in text.splitlines()[1:]}
    assert values["wf"] == 0.16 and values["weight_precharge"] == -0.08 and values["idgm_switch_nmos"] == 0.21
    assert values["kw_switch_nmos"] == -0.8e6 and values["kl_switch_pmos"] == -0.7e6


def test_parameter_file_refuses_a_value_that_is_not_finite():
    broken = parameters()
    broken.idgm["precharge"] = float("nan")
    with pytest.raises(ValueError, match="idgm_precharge"):
        parameter_text(broken, "test")


# ------------------------------------------------------------------------------
# block run on the schematic cell
# ------------------------------------------------------------------------------
def test_block_run_on_the_schematic_cell(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the block run"
    schematic = ROOT / "build/netlist/puf_cell.spice"
    assert schematic.exists(), "build/netlist/puf_cell.spice is missing; run make netlist first"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ",
                                 ".temp 27", ".param vdd=1.2", ""]))
    stacks, singles, _, devices = find_stacks(schematic.read_text())
    assert len(devices) == len(flatten(schematic.read_text()))
    result = blockrun.measure(tmp_path, header, schematic, stacks, singles, devices, 1.2, with_noise=False)

    # the schematic has no wire load, so the PMOS turn on late and carry little of the decision
    assert 0.005 < result.wf < 0.1
    assert result.weight["inverter_nmos"] == 1 and result.weight["inverter_pmos"] == 1
    assert 0.08 < result.weight["switch_nmos"] < 0.3
    assert 0.1 < result.idgm["inverter_nmos"] < 0.2
    assert 0.05 < result.unbalance < 0.3
    assert abs(result.offset) < 1e-4


# ------------------------------------------------------------------------------
# model output and device file of the benches
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def benches():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import agree
    import model
    return model, agree


def test_model_output_known_answer(benches):
    model, _ = benches
    responses, margins = model.read_model_output(CASES / "model_out.txt", [0x0F0F, 0x2221], 2)
    assert responses.shape == (2, 2, 2)
    assert responses[0, :, 0].tolist() == [1, 0] and responses[1, :, 0].tolist() == [0, 1]
    assert responses[1, 1, 1] == 0
    assert margins[0, 1, 1] == pytest.approx(-9.425014e-02)


@pytest.mark.parametrize("name, message", [("model_out_sign.txt", "disagrees with its MF"),
                                           ("model_out_short.txt", "holds 7 lines"),
                                           ("model_out_garbled.txt", "not 'cell challenge"),
                                           ("model_out_absent.txt", "wrote no")])
def test_bad_model_output_fails(benches, name, message):
    model, _ = benches
    with pytest.raises(RuntimeError, match=message):
        model.read_model_output(CASES / name, [0x0F0F, 0x2221], 2)


def test_model_output_with_a_challenge_not_asked_fails(benches):
    model, _ = benches
    with pytest.raises(RuntimeError, match="not asked"):
        model.read_model_output(CASES / "model_out.txt", [0x0F0F, 0x2222], 2)


def test_swapped_stacks_are_reported_by_their_bits(benches):
    _, agree = benches
    stacks, singles = fake_stacks(swapped=(3, 11))
    entries = {name: (side, column, role, device.path) for name, side, column, role, device
               in agree.model_devices(stacks, singles)}
    assert len(entries) == 66
    assert entries["drawn_3_switch_nmos"] == ("left", 3, "switch_nmos", "x3_switch_nmos")
    assert entries["drawn_11_inverter_pmos"] == ("right", 3, "inverter_pmos", "x11_inverter_pmos")
    assert entries["drawn_precharge_right"] == ("right", 0, "precharge", "xpqb")


def one_device_shifted(agree, name, parameter, value, threshold_only=False):
    entries = agree.model_devices(*fake_stacks())
    figures = {}
    for entry_name, _, _, _, device in entries:
        figures.update({f"{entry_name}_delvto": 0.0, f"{entry_name}_factuo": 1.0,
                        f"{entry_name}_w": device.width, f"{entry_name}_l": device.length})
    figures[f"{name}_{parameter}"] = value
    return agree.device_file(entries, figures, threshold_only)


@pytest.mark.parametrize("name, parameter, value, response", [
    ("drawn_0_inverter_nmos", "delvto", 0.03, 1),
    ("drawn_0_inverter_pmos", "delvto", 0.03, 0),
    ("drawn_0_inverter_nmos", "factuo", 1.10, 0),
    ("drawn_0_inverter_pmos", "factuo", 1.10, 1),
    ("drawn_0_inverter_nmos", "w", 0.16e-6, 1)])
def test_device_file_through_the_model_runner(benches, tmp_path, name, parameter, value, response):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the model"
    model, agree = benches
    devices = tmp_path / "devices.txt"
    devices.write_text(one_device_shifted(agree, name, parameter, value))
    params = tmp_path / "params.txt"
    quiet = parameters()
    quiet.offset, quiet.noise = 0.0, 0.0
    params.write_text(parameter_text(quiet, "known-answer parameters"))
    responses, _ = model.run_model(tmp_path, params, [0x0101], reads=1, devices=devices)
    assert responses[0, 0, 0] == response


def test_threshold_only_device_file_drops_the_current_factor(benches):
    _, agree = benches
    text = one_device_shifted(agree, "drawn_5_switch_pmos", "factuo", 1.2, threshold_only=True)
    assert "0 left 5 switch_pmos 0.000000e+00 1.00000000 1.500000e-07 1.300000e-07" in text.splitlines()
