# ==============================================================================
# test_sign.py   Known answers for the sign bench arithmetic
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from citar.finder import Device
from citar.sign import (PRECEDING_READS, SIGN_CASES, HistorySettings, control_history, control_signs, history_deck,
                        history_ratio, left_inverters, left_sensitivities, mf_per_ampere, race_bandwidth,
                        sign_names)
from citar.spice import SimulationError, parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def device(path, kind="nmos"):
    return Device(path, kind, "d", "g", "s", "vss", 0.15e-6, 0.13e-6)


def fake_cell():
    columns = {(side, column): {role: device(f"{side}{column}.{role}", "pmos" if "pmos" in role else "nmos")
                                for role in ("inverter_pmos", "switch_pmos", "switch_nmos", "inverter_nmos")}
               for side in ("left", "right") for column in range(8)}
    return columns, {}, []


# ------------------------------------------------------------------------------
# conversion to MF
# ------------------------------------------------------------------------------
def test_mf_per_ampere_known_answer():
    nmos, pmos = 14e-6, -0.6e-6
    per_ampere = mf_per_ampere(nmos, pmos)
    assert per_ampere == pytest.approx(1 / 14.6e-6, rel=1e-12)

    # a left NMOS step of dV moves MF by (1 - WF) dV, a left PMOS step by -WF dV
    wf = -pmos / (nmos - pmos)
    assert nmos * 1e-3 * per_ampere == pytest.approx((1 - wf) * 1e-3, rel=1e-12)
    assert pmos * 1e-3 * per_ampere == pytest.approx(-wf * 1e-3, rel=1e-12)


def test_mf_per_ampere_with_swapped_sensitivities_fails():
    with pytest.raises(ValueError, match="no positive gain"):
        mf_per_ampere(-0.6e-6, 14e-6)


def test_mf_per_ampere_of_a_garbled_sensitivity_fails():
    with pytest.raises(ValueError, match="not numbers"):
        mf_per_ampere(float("nan"), -0.6e-6)


def test_left_sensitivities_known_answer():
    # gain 0.2 mV per nA; 2 mV shared by the group reads 5.44 mV on the NMOS
    # and -0.24 mV on the PMOS
    figures = {"base": 0.1e-3, "known": 4.1e-3, "inverter_nmos_delvto": 5.54e-3, "inverter_pmos_delvto": -0.14e-3}
    nmos, pmos = left_sensitivities(figures, 20e-9, 2e-3)
    assert nmos == pytest.approx(13.6e-6, rel=1e-9)
    assert pmos == pytest.approx(-0.6e-6, rel=1e-9)


def test_left_sensitivities_without_gain_fail():
    figures = {"base": 0.1e-3, "known": 0.1e-3, "inverter_nmos_delvto": 1e-3, "inverter_pmos_delvto": 0.0}
    with pytest.raises(ValueError, match="did not raise"):
        left_sensitivities(figures, 20e-9, 2e-3)


def test_left_inverters_of_b_are_l4_to_l7():
    found = left_inverters(fake_cell(), "inverter_pmos")
    assert [item.path for item in found] == [f"left{column}.inverter_pmos" for column in (4, 5, 6, 7)]


# ------------------------------------------------------------------------------
# worst shift over noise
# ------------------------------------------------------------------------------
def test_history_ratio_picks_the_larger_shift_in_both_orders():
    assert history_ratio({"a": 0.2e-3, "t0": -0.5e-3}, 5e-3) == pytest.approx(0.1)
    assert history_ratio({"a": -0.5e-3, "t0": 0.2e-3}, 5e-3) == pytest.approx(0.1)
    assert history_ratio({"a": 0.3e-3, "t0": 0.1e-3}, 6e-3) == pytest.approx(0.05)


def test_history_ratio_without_shifts_fails():
    with pytest.raises(ValueError, match="no history shift"):
        history_ratio({}, 5e-3)


@pytest.mark.parametrize("noise", [0.0, -5e-3, float("nan")])
def test_history_ratio_without_a_noise_figure_fails(noise):
    with pytest.raises(ValueError, match="noise-equivalent offset"):
        history_ratio({"a": 0.2e-3}, noise)


def test_history_ratio_of_a_garbled_shift_fails():
    with pytest.raises(ValueError, match="not all numbers"):
        history_ratio({"a": float("nan"), "t0": 0.1e-3}, 5e-3)


def test_race_bandwidth_known_answer():
    assert race_bandwidth(0.5e-9) == pytest.approx(1e9, rel=1e-9)
    assert race_bandwidth(0.2e-9) == pytest.approx(2.5e9, rel=1e-9)
    with pytest.raises(ValueError):
        race_bandwidth(-1e-12)


# ------------------------------------------------------------------------------
# figures of the sign deck
# ------------------------------------------------------------------------------
def sign_log(skip=None, garble=None):
    lines = []
    for case in SIGN_CASES:
        for name, value in ((case.name, "1"), (f"{case.name}_split_mv", "1199.8")):
            if name != skip:
                lines.append(f"{name} = {'1.2.3' if name == garble else value}")
    return "\n".join(lines) + "\n"


def test_sign_figures_are_read():
    figures = parse_figures(sign_log(), sign_names())
    assert len(figures) == 12
    assert figures["sign_nmos_width"] == 1.0 and figures["sign_pmos_factuo_split_mv"] == 1199.8


def test_missing_sign_figure_fails():
    with pytest.raises(SimulationError, match="sign_nmos_width_split_mv"):
        parse_figures(sign_log(skip="sign_nmos_width_split_mv"), sign_names())


def test_garbled_sign_figure_fails():
    with pytest.raises(SimulationError, match="not a number"):
        parse_figures(sign_log(garble="sign_pmos_factuo"), sign_names())


def test_sign_cases_move_their_own_device_and_restore_it():
    text = control_signs(fake_cell())
    expected = [("left0.inverter_nmos", "delvto", "3.000000e-02", "0.000000e+00"),
                ("left0.inverter_pmos", "delvto", "3.000000e-02", "0.000000e+00"),
                ("left0.inverter_nmos", "factuo", "1.100000e+00", "1.000000e+00"),
                ("left0.inverter_pmos", "factuo", "1.200000e+01", "1.000000e+00"),
                ("left0.inverter_pmos", "factuo", "1.100000e+00", "1.000000e+00"),
                ("left0.inverter_nmos", "w", "1.600000e-07", "1.500000e-07")]
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert len(alters) == 2 * len(expected)
    for (path, parameter, moved, drawn), (first, second) in zip(expected, zip(alters[::2], alters[1::2])):
        kind = "pmos" if "pmos" in path else "nmos"
        name = f"@n.xdut.{path}.nsg13_lv_{kind}[{parameter}]"
        assert first == f"alter {name} = {moved}"
        assert second == f"alter {name} = {drawn}"


# ------------------------------------------------------------------------------
# history decks and line files
# ------------------------------------------------------------------------------
def stimulus_module():
    spec = importlib.util.spec_from_file_location("make_stimulus", ROOT / "benches/make_stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_history_line_files_are_those_of_the_generator():
    module = stimulus_module()
    for name, reads in module.HISTORY_READS.items():
        committed = (CASES / f"history_after_{name}.spice").read_text()
        assert committed == module.sources(reads, f"sign bench reads, B after {name.upper()}")
        assert "generated by benches/make_stimulus.py" in committed.splitlines()[0]


def test_history_line_files_read_b_second_with_its_own_eval_edge():
    module = stimulus_module()
    for name, reads in module.HISTORY_READS.items():
        assert [challenge for _, challenge, _ in reads][1] == 0x0FF0
        assert reads[0][0].upper() == PRECEDING_READS[name].upper()
        text = (CASES / f"history_after_{name}.spice").read_text()
        assert "VSEVAL seval 0 PWL(0 {vdd*0} 100n {vdd*0} 100.1n {vdd*1} 200n {vdd*1} 200.1n {vdd*0} 300n" in text


def test_history_deck_injects_in_the_b_read():
    deck = history_deck("header.spice", "cell.spice", "t0", control_history(1.2, "test", HistorySettings()))
    assert deck.splitlines()[0] == "* CITAR sign bench, B read after T0"
    assert "IINJ xdut.qb xdut.q PWL(0 0 3.0000e-07 0 3.0001e-07 0)" in deck
    assert str(CASES / "history_after_t0.spice") in deck


def test_history_search_after_a_starts_from_the_reference_trip():
    text = control_history(1.2, "test", HistorySettings(), start=-28.7e-9)
    assert "let current = -2.870000e-08" in text
    assert "let search_step = 2.000000e-09" in text
    assert "inverter_nmos_delvto" not in text

