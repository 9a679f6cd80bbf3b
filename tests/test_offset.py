# ==============================================================================
# test_offset.py   Known answers for the offset bench arithmetic
# ==============================================================================

import math
import shutil

import pytest

from citar.finder import Device
from citar.offset import (OFFSET_RACE, Probe, Search, cell_capacitors, coupling_difference, inject, matching,
                          moved_lines, offset_sigma, probes, search_lines, sensitivities, side_columns, stimulus,
                          worst_ratio)
from citar.spice import SimulationError, device_sigmas, kit_mismatch, parse_figures, run_deck

TABLE = {("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 4e-9, ("nmos", "dl"): 2e-9,
         ("pmos", "delvto"): 0.0022, ("pmos", "factuo"): 0.0033, ("pmos", "dw"): 4e-9, ("pmos", "dl"): 2e-9}


# ------------------------------------------------------------------------------
# figures printed by ngspice
# ------------------------------------------------------------------------------
def test_parse_figures_reads_named_values():
    text = "noise\ntrip = -1.25E-09\nbase = 0.5\nother = 7\n"
    assert parse_figures(text, ["trip", "base"]) == {"trip": -1.25e-09, "base": 0.5}


def test_parse_figures_missing_value_fails():
    with pytest.raises(SimulationError, match="known"):
        parse_figures("trip = 1\nknown = \n", ["trip", "known"])


def test_parse_figures_garbled_value_fails():
    with pytest.raises(SimulationError, match="not a number"):
        parse_figures("trip = 1.2.3\n", ["trip"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_run_deck_divider_known_answer(tmp_path):
    deck = "\n".join(["* divider", "V1 a 0 1.2", "R1 a b 3k", "R2 b 0 1k", ".control", "op",
                      "let tap = v(b)", 'echo "tap = $&tap"', ".endc", ".end", ""])
    assert run_deck(deck, tmp_path, "divider", ["tap"])["tap"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_run_deck_broken_deck_fails(tmp_path):
    deck = "* broken\nV1 a 0 1.2\nR1 a nowhere\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path, "broken", ["tap"])


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed by every bench"


# ------------------------------------------------------------------------------
# kit mismatch
# ------------------------------------------------------------------------------
def test_minimum_nmos_sigmas():
    threshold, factor = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    assert threshold == pytest.approx(0.0039 / math.sqrt(0.0195), rel=1e-9)
    assert threshold == pytest.approx(0.02793, rel=1e-3)
    expected = math.sqrt((0.005 / math.sqrt(0.0195)) ** 2 + (4e-9 / 0.15e-6) ** 2 + (2e-9 / 0.13e-6) ** 2)
    assert factor == pytest.approx(expected, rel=1e-9)
    assert factor == pytest.approx(0.0472, rel=1e-2)


def test_pmos_is_better_matched_than_nmos():
    nmos = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    pmos = device_sigmas(TABLE, "pmos", 0.15e-6, 0.13e-6)
    assert pmos[0] == pytest.approx(nmos[0] * 0.0022 / 0.0039)
    assert pmos[0] < nmos[0]


def test_kit_mismatch_reads_file(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text("".join(f".param sg13g2_lv_{kind}_{name}_mm = {value}\n"
                            for (kind, name), value in TABLE.items()))
    assert kit_mismatch(path) == TABLE


def test_kit_mismatch_incomplete_file_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(ValueError, match="lacks"):
        kit_mismatch(path)


def test_kit_mismatch_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_mismatch(tmp_path / "absent.lib")


# ------------------------------------------------------------------------------
# challenges and probes
# ------------------------------------------------------------------------------
def nmos(path):
    return Device(path, "nmos", "d", "g", "s", "vss", 0.15e-6, 0.13e-6)


def fake_cell():
    columns = {(side, column): {role: nmos(f"{side}{column}.{role}")
                                for role in ("inverter_pmos", "switch_pmos", "switch_nmos", "inverter_nmos")}
               for side in ("left", "right") for column in range(8)}
    singles = {name: nmos(name) for name in ("precharge_left", "precharge_right", "access_left", "access_right")}
    return columns, singles, [nmos(f"footer{k}") for k in range(16)]


def test_side_columns_of_a_and_b():
    assert side_columns(0x0F0F) == {"left": ([0, 1, 2, 3], [4, 5, 6, 7]), "right": ([0, 1, 2, 3], [4, 5, 6, 7])}
    assert side_columns(0x0FF0) == {"left": ([4, 5, 6, 7], [0, 1, 2, 3]), "right": ([0, 1, 2, 3], [4, 5, 6, 7])}


def test_unbalanced_challenge_fails():
    with pytest.raises(ValueError, match="balanced"):
        side_columns(0xFF01)
    with pytest.raises(ValueError, match="balanced"):
        side_columns(0x0000)


def test_probes_group_every_enabled_column_by_role_and_side():
    found = {probe.name: probe for probe in probes(fake_cell(), 0x0FF0)}
    assert sorted(device.path for device in found["inverter_nmos_left"].devices) == [
        f"left{column}.inverter_nmos" for column in (4, 5, 6, 7)]
    assert sorted(device.path for device in found["switch_pmos_right"].devices) == [
        f"right{column}.switch_pmos" for column in (0, 1, 2, 3)]
    assert sorted(device.path for device in found["disabled_inverter_nmos_left"].devices) == [
        f"left{column}.inverter_nmos" for column in (0, 1, 2, 3)]
    assert [device.path for device in found["precharge_right"].devices] == ["precharge_right"]
    assert len(found["footer"].devices) == 16
    assert len(found) == 15


def test_probes_read_every_device_of_the_cell_once_except_off_switches_and_access():
    found = probes(fake_cell(), 0x0F0F)
    paths = [device.path for probe in found for device in probe.devices]
    assert len(paths) == len(set(paths)) == 8 * 4 + 8 * 2 + 2 + 16
    assert not any(path.startswith("access") or path.endswith(("left5.switch_nmos", "right7.switch_pmos"))
                   for path in paths)


def test_offset_sigma_known_answer():
    probe_list = [Probe("one", "inverter_nmos", "left", (nmos("x"),)),
                  Probe("eight", "inverter_nmos", "right", tuple(nmos(f"y{k}") for k in range(8)))]
    sigma = offset_sigma({"one": (1e-6, 0.0), "eight": (2e-6, 0.0)}, probe_list, TABLE)
    threshold, _ = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    assert sigma == pytest.approx(math.sqrt(1 + 8 * 4) * 1e-6 * threshold, rel=1e-9)


def test_offset_sigma_adds_the_factor_term():
    probe_list = [Probe("one", "inverter_nmos", "left", (nmos("x"),))]
    threshold, factor = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    sigma = offset_sigma({"one": (1e-6, 2e-6)}, probe_list, TABLE)
    assert sigma == pytest.approx(math.hypot(1e-6 * threshold, 2e-6 * factor), rel=1e-9)


def test_offset_sigma_takes_each_device_at_its_own_size():
    wide = Device("wide", "nmos", "d", "g", "s", "vss", 0.6e-6, 0.13e-6)
    probe_list = [Probe("pair", "footer", "both", (nmos("x"), wide))]
    narrow_sigma, _ = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    sigma = offset_sigma({"pair": (1e-6, 0.0)}, probe_list, TABLE)
    assert sigma == pytest.approx(1e-6 * narrow_sigma * math.sqrt(1 + 0.25), rel=1e-9)


def test_offset_sigma_without_sensitivity_fails():
    with pytest.raises(ValueError, match="zero"):
        offset_sigma({"one": (0.0, 0.0)}, [Probe("one", "footer", "both", (nmos("x"),))], TABLE)


def test_sensitivities_per_device_known_answer():
    group = Probe("inverter_nmos_left", "inverter_nmos", "left", tuple(nmos(f"x{k}") for k in range(4)))
    # gain 0.2 mV per nA; a 2 mV group step reads 5.44 mV, a 0.01 factor step -9.6 mV
    figures = {"base": 0.1e-3, "known": 4.1e-3, "inverter_nmos_left_delvto": 5.54e-3,
               "inverter_nmos_left_factuo": -9.5e-3}
    per_threshold, per_factor = sensitivities(figures, [group], 20e-9, 2e-3, 0.01)["inverter_nmos_left"]
    assert per_threshold == pytest.approx(13.6e-6, rel=1e-9)
    assert per_factor == pytest.approx(-4.8e-6, rel=1e-9)


def test_sensitivities_with_a_falling_known_reading_fail():
    figures = {"base": 4.1e-3, "known": 0.1e-3, "footer_delvto": 0.0, "footer_factuo": 0.0}
    with pytest.raises(ValueError, match="did not raise"):
        sensitivities(figures, [Probe("footer", "footer", "both", (nmos("x"),))], 20e-9, 2e-3, 0.01)


def test_moved_lines_share_the_step_among_the_group():
    devices = tuple(nmos(f"x{k}") for k in range(4))
    text = "\n".join(moved_lines(OFFSET_RACE, "group", devices, "delvto", 0, 2e-3))
    assert text.count("[delvto] = 5.000000e-04") == 4
    assert text.count("[delvto] = 0") == 4
    assert 'echo "group_delvto = $&reading"' in text
    text = "\n".join(moved_lines(OFFSET_RACE, "group", devices[:2], "factuo", 1, 0.01))
    assert text.count("[factuo] = 1.005000e+00") == 2


def test_stimulus_injects_from_qb_into_q_at_pre():
    lines = stimulus(0x0F0F, 1.2).splitlines()
    assert "IINJ xdut.qb xdut.q PWL(0 0 2.0000e-08 0 2.0010e-08 0)" in lines
    assert inject(OFFSET_RACE, "trip") == "alter @iinj[pwl] = [ 0 0 2.0000e-08 0 2.0010e-08 $&trip ]"


# ------------------------------------------------------------------------------
# wiring capacitance
# ------------------------------------------------------------------------------
def test_matching_known_answer_in_both_orders():
    netlist = "\n".join([".subckt puf_cell Q QB PRE", "C1 Q PRE 0.05f", "C2 PRE QB 40a", "C3 Q VSS 1.2f",
                         "C4 VSS QB 1.1e-15", "C5 QB Q 0.3f", ".ends"])
    pre, total, q, qb = matching(cell_capacitors(netlist))
    assert pre == pytest.approx(10e-18, abs=1e-21)
    assert total == pytest.approx(110e-18, abs=1e-21)
    assert q == pytest.approx(1.55e-15) and qb == pytest.approx(1.44e-15)
    swapped = netlist.replace("Q ", "X ").replace("QB", "Q").replace("X ", "QB ")
    pre, total, _, _ = matching(cell_capacitors(swapped))
    assert pre == pytest.approx(-10e-18, abs=1e-21)
    assert total == pytest.approx(-110e-18, abs=1e-21)


def test_capacitor_without_value_fails():
    with pytest.raises(ValueError, match="without a value"):
        cell_capacitors(".subckt puf_cell Q QB\nC1 Q QB\n.ends\n")


def test_garbled_capacitor_value_fails():
    with pytest.raises(ValueError, match="not a SPICE number"):
        cell_capacitors(".subckt puf_cell Q QB\nC1 Q QB 0.x5f\n.ends\n")


def test_worst_ratio_picks_the_larger_in_both_orders():
    assert worst_ratio({"a": 1.0, "b": -3.0}, {"a": 10.0, "b": 10.0}) == pytest.approx(0.3)
    assert worst_ratio({"a": -3.0, "b": 1.0}, {"a": 10.0, "b": 10.0}) == pytest.approx(0.3)
    assert worst_ratio({"a": 2.0, "b": 2.0}, {"a": 4.0, "b": 40.0}) == pytest.approx(0.5)


def test_worst_ratio_mismatched_keys_fail():
    with pytest.raises(ValueError):
        worst_ratio({"a": 1.0}, {"b": 1.0})


def test_vg_coupling_difference_in_both_orders():
    netlist = ".subckt puf_cell Q QB VG\nC1 VG Q 30a\nC2 QB VG 10a\nC3 Q QB 1f\n.ends\n"
    assert coupling_difference(cell_capacitors(netlist), "vg") == pytest.approx(20e-18)
    swapped = netlist.replace("VG Q 30a", "VG QB 30a").replace("QB VG 10a", "Q VG 10a")
    assert coupling_difference(cell_capacitors(swapped), "vg") == pytest.approx(-20e-18)
    with pytest.raises(ValueError):
        coupling_difference(cell_capacitors(netlist), "pre")


# ------------------------------------------------------------------------------
# trip search, run in ngspice on known functions
# ------------------------------------------------------------------------------
def search(tmp_path, function, settings=Search()):
    """Runs the search on a reading given as a function of the vector current."""
    evaluate = [f"let reading = {function}"]
    deck = "\n".join(["* search on a known function", "V1 a 0 1", "R1 a 0 1k", ".control", "set num_threads=1",
                      *search_lines(evaluate, evaluate, "search test", settings), 'echo "trip = $&trip"',
                      "quit 0", ".endc", ".end", ""])
    return run_deck(deck, tmp_path, "search", ["trip", "trip_runs"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_finds_the_root_of_a_line_in_three_runs(tmp_path):
    found = search(tmp_path, "(current - 37e-9)*1e5")
    assert found["trip"] == pytest.approx(37e-9, abs=1e-12)
    assert found["trip_runs"] == 3


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_finds_the_root_of_a_saturating_reading(tmp_path):
    found = search(tmp_path, "tanh((current - 37e-9)*1e8)")
    assert found["trip"] == pytest.approx(37e-9, abs=Search().tolerance)
    assert 4 <= found["trip_runs"] <= Search().runs


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_widens_its_step_to_a_distant_negative_root(tmp_path):
    found = search(tmp_path, "tanh((current + 2.5e-6)*1e6)")
    assert found["trip"] == pytest.approx(-2.5e-6, abs=Search().tolerance)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_from_a_start_next_to_the_root_takes_two_runs(tmp_path):
    found = search(tmp_path, "(current + 28.70e-9)*1e5", Search(start=-28.69e-9, first_step=2e-9))
    assert found["trip"] == pytest.approx(-28.70e-9, abs=1e-12)
    assert found["trip_runs"] == 2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_without_a_bracket_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        search(tmp_path, "1 + abs(current)*1e3")
    assert "keeps its sign up to" in (tmp_path / "search.log").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_that_does_not_converge_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        search(tmp_path, "(current gt 37e-9) - 0.5", Search(runs=8))
    assert "no convergence in 8 runs" in (tmp_path / "search.log").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_search_with_an_unread_reading_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        search(tmp_path, "99")
    assert "was not measured" in (tmp_path / "search.log").read_text()
