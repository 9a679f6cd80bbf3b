# ==============================================================================
# test_offset.py   Known answers for the offset bench arithmetic
# ==============================================================================

import math
import shutil

import pytest

from citar.offset import ROLES, device_path, inject, left_columns, offset_sigma, worst_ratio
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
# challenges and roles
# ------------------------------------------------------------------------------
def test_left_columns_of_a_and_b():
    assert left_columns(0x0F0F) == ([0, 1, 2, 3], [4, 5, 6, 7])
    assert left_columns(0x0FF0) == ([4, 5, 6, 7], [0, 1, 2, 3])


def test_unbalanced_challenge_fails():
    with pytest.raises(ValueError, match="balanced"):
        left_columns(0xFF01)
    with pytest.raises(ValueError, match="balanced"):
        left_columns(0x0000)


def test_device_paths_follow_the_challenge():
    inverter = next(role for role in ROLES if role.name == "inverter_nmos")
    disabled = next(role for role in ROLES if role.name == "disabled_inverter_nmos")
    assert device_path(inverter, 0x0FF0) == "xdut.xl4.xmni"
    assert device_path(disabled, 0x0FF0) == "xdut.xl0.xmni"
    assert device_path(disabled, 0xFFFF) is None


def test_offset_sigma_known_answer():
    # one enabled role of 1 uA per V on a minimum NMOS, 4 devices per side
    sigma = offset_sigma({"inverter_nmos": (1e-6, 0.0)}, 0x0F0F, TABLE)
    threshold, _ = device_sigmas(TABLE, "nmos", 0.15e-6, 0.13e-6)
    assert sigma == pytest.approx(math.sqrt(8) * 1e-6 * threshold, rel=1e-9)


def test_offset_sigma_counts_disabled_columns():
    one = offset_sigma({"disabled_inverter_nmos": (1e-6, 0.0)}, 0x0101, TABLE)
    seven = offset_sigma({"disabled_inverter_nmos": (1e-6, 0.0)}, 0x7F7F, TABLE)
    assert one == pytest.approx(seven * math.sqrt(7), rel=1e-9)


def test_offset_sigma_without_sensitivity_fails():
    with pytest.raises(ValueError, match="zero"):
        offset_sigma({}, 0x0F0F, TABLE)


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
