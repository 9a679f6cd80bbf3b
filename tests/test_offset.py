# ==============================================================================
# test_offset.py   Known answers for the offset bench arithmetic
# ==============================================================================

import math
import shutil

import pytest

from citar.finder import Device
from citar.offset import (Probe, cell_capacitors, coupling_difference, factor_weights, inject, matching,
                          offset_sigma, probes,
                          side_columns, worst_ratio)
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


def test_probes_cover_every_enabled_column_on_both_sides():
    found = probes(fake_cell(), 0x0FF0)
    enabled = {probe.device.path for probe in found if probe.count == 1 and not probe.role.startswith(("pre", "acc"))}
    assert "left4.inverter_nmos" in enabled and "left7.switch_pmos" in enabled
    assert "right0.inverter_nmos" in enabled and "right3.switch_nmos" in enabled
    assert len(enabled) == 32
    disabled = [probe for probe in found if probe.role == "disabled_inverter_nmos"]
    assert sorted((probe.device.path, probe.count) for probe in disabled) == [
        ("left0.inverter_nmos", 4), ("right4.inverter_nmos", 4)]
    assert sum(probe.count for probe in found if probe.role == "footer") == 16


def test_factor_moved_on_the_first_enabled_column_of_each_side():
    found = probes(fake_cell(), 0x0F0F)
    moved = sorted(probe.name for probe in found if probe.factor and probe.count == 1 and probe.role != "precharge")
    assert moved == sorted(f"{role}_{side}0" for side in ("left", "right")
                           for role in ("inverter_pmos", "switch_pmos", "switch_nmos", "inverter_nmos"))
    assert not any(probe.role.startswith(("access", "disabled_switch")) for probe in found)


def test_factor_weights_carry_the_ratio_by_role_and_side():
    probe_list = [Probe("first", "inverter_nmos", "left", nmos("x"), 1, True),
                  Probe("second", "inverter_nmos", "left", nmos("y"), 1, False),
                  Probe("mirror", "inverter_nmos", "right", nmos("z"), 1, True)]
    readings = {"first": (10.0, -14.0), "second": (12.0, 0.0), "mirror": (-9.0, 18.0)}
    weights = factor_weights(readings, probe_list)
    assert weights["first"] == (10.0, -14.0)
    assert weights["second"] == pytest.approx((12.0, -16.8))
    assert weights["mirror"] == (-9.0, 18.0)


def test_factor_weights_without_a_moved_probe_fail():
    probe_list = [Probe("second", "inverter_nmos", "left", nmos("y"), 1, False)]
    with pytest.raises(ValueError, match="no factor reading"):
        factor_weights({"second": (12.0, 0.0)}, probe_list)


def test_offset_sigma_known_answer():
    probe_list = [Probe("one", "inverter_nmos", "left", nmos("x"), 1, True), Probe("eight", "inverter_nmos", "right", nmos("y"), 8, True)]
    sigma = offset_sigma({"one": (1e-6, 0.0), "eight": (2e-6, 0.0)}, probe_list, TABLE)
    threshold, _ = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    assert sigma == pytest.approx(math.sqrt(1 + 8 * 4) * 1e-6 * threshold, rel=1e-9)


def test_offset_sigma_adds_the_factor_term():
    probe_list = [Probe("one", "inverter_nmos", "left", nmos("x"), 1, True)]
    threshold, factor = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    sigma = offset_sigma({"one": (1e-6, 2e-6)}, probe_list, TABLE)
    assert sigma == pytest.approx(math.hypot(1e-6 * threshold, 2e-6 * factor), rel=1e-9)


def test_offset_sigma_without_sensitivity_fails():
    with pytest.raises(ValueError, match="zero"):
        offset_sigma({"one": (0.0, 0.0)}, [Probe("one", "footer", "both", nmos("x"), 16, True)], TABLE)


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


# ------------------------------------------------------------------------------
# netlist with the test current
# ------------------------------------------------------------------------------
def test_inject_adds_current_inside_the_cell():
    netlist = ".subckt other A\n.ends\n.subckt puf_cell BL BLB\nR1 Q QB 1\n.ends\n"
    lines = inject(netlist).splitlines()
    assert lines.index("R1 Q QB 1") < [i for i, line in enumerate(lines) if line.startswith("IINJ")][0]
    assert lines[-1] == ".ends"
    assert lines[1] == ".ends"


def test_inject_without_cell_fails():
    with pytest.raises(ValueError, match="puf_cell"):
        inject(".subckt other A\n.ends\n")


def test_vg_coupling_difference_in_both_orders():
    netlist = ".subckt puf_cell Q QB VG\nC1 VG Q 30a\nC2 QB VG 10a\nC3 Q QB 1f\n.ends\n"
    assert coupling_difference(cell_capacitors(netlist), "vg") == pytest.approx(20e-18)
    swapped = netlist.replace("VG Q 30a", "VG QB 30a").replace("QB VG 10a", "Q VG 10a")
    assert coupling_difference(cell_capacitors(swapped), "vg") == pytest.approx(-20e-18)
    with pytest.raises(ValueError):
        coupling_difference(cell_capacitors(netlist), "pre")
