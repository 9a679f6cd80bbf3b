# ==============================================================================
# test_flow.py   Electrical violation total and pin-load check of the flow bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))

from flow import (FlowError, SDC, corner_figures, deck_loads, electrical_total,  # noqa: E402
                  load_mismatches, sdc_loads, summary)

DECK_TT = (ROOT / "tests" / "cases" / "pin_loads_tt.txt").read_text()


def timing_log(folder, corner, electrical, setup="13.6571", hold="0.0365"):
    path = folder / f"timing_{corner}.log"
    path.write_text("\n".join([
        "[INFO RCX-0443] 470 nets finished",
        f"corner = {corner}",
        f"setup_slack_ns = {setup}",
        f"hold_slack_ns = {hold}",
        f"electrical_violations = {electrical}",
        "",
    ]))
    return path


def corners_from(folder, counts):
    return {corner: corner_figures(timing_log(folder, corner, count).read_text())
            for corner, count in counts.items()}


# ------------------------------------------------------------------------------
# total over the corners
# ------------------------------------------------------------------------------
def test_total_adds_both_corners(tmp_path):
    assert electrical_total(corners_from(tmp_path, {"slow": 2, "fast": 3})) == 5


def test_total_clean_flow_is_zero(tmp_path):
    assert electrical_total(corners_from(tmp_path, {"slow": 0, "fast": 0})) == 0


def test_total_without_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        electrical_total({})


def test_total_negative_count_fails(tmp_path):
    with pytest.raises(FlowError, match="slow corner is -1.0, not a count"):
        electrical_total(corners_from(tmp_path, {"slow": -1, "fast": 0}))


def test_total_fractional_count_fails():
    corners = {"slow": {"electrical_violations": 0.5}, "fast": {"electrical_violations": 0.0}}
    with pytest.raises(FlowError, match="not a count"):
        electrical_total(corners)


# ------------------------------------------------------------------------------
# corner logs that give no total
# ------------------------------------------------------------------------------
def test_fractional_corner_figure_fails(tmp_path):
    with pytest.raises(FlowError, match="not a count"):
        corner_figures(timing_log(tmp_path, "fast", "1.5").read_text())


def test_missing_corner_figure_fails(tmp_path):
    text = timing_log(tmp_path, "slow", 0).read_text().replace("electrical_violations = 0\n", "")
    with pytest.raises(FlowError, match="once each"):
        corner_figures(text)


def test_repeated_corner_figure_fails(tmp_path):
    text = timing_log(tmp_path, "slow", 0).read_text() + "electrical_violations = 0\n"
    with pytest.raises(FlowError, match="once each"):
        corner_figures(text)


def test_garbled_corner_figure_fails(tmp_path):
    with pytest.raises(FlowError, match="once each"):
        corner_figures(timing_log(tmp_path, "slow", "two").read_text())


# ------------------------------------------------------------------------------
# printed lines
# ------------------------------------------------------------------------------
def test_summary_prints_total_once(tmp_path):
    lines = summary(corners_from(tmp_path, {"slow": 1, "fast": 4}), 0)
    assert [line for line in lines if line.startswith("electrical_violations")] == [
        "electrical_violations_slow = 1", "electrical_violations_fast = 4", "electrical_violations = 5"]
    assert lines[-1] == "route_violations = 0"


# ------------------------------------------------------------------------------
# macro pin loads against the pin-load deck
# ------------------------------------------------------------------------------
def test_sdc_matches_deck_at_tt():
    assert load_mismatches(sdc_loads(SDC.read_text()), deck_loads(DECK_TT)) == []


def deck_with(line, changed):
    assert line in DECK_TT
    return deck_loads(DECK_TT.replace(line, changed))


def test_grown_load_is_a_mismatch():
    deck = deck_with("load_cen_ff = 67.25", "load_cen_ff = 80.0")
    assert load_mismatches(sdc_loads(SDC.read_text()), deck) == ["CEN is 67.300 fF in the SDC, cen draws 80.000 fF"]


def test_one_bit_of_a_bus_is_a_mismatch():
    deck = deck_with("load_ch9_ff = 1.56583", "load_ch9_ff = 1.8")
    assert load_mismatches(sdc_loads(SDC.read_text()), deck) == ["CH is 1.600 fF in the SDC, ch9 draws 1.800 fF"]


def test_rounding_of_the_sdc_is_no_mismatch():
    deck = deck_with("load_oe_ff = 48.3917", "load_oe_ff = 48.49")
    assert load_mismatches(sdc_loads(SDC.read_text()), deck) == []


def test_deck_without_a_pin_fails():
    with pytest.raises(FlowError, match="expected"):
        deck_loads(DECK_TT.replace("load_read_ff = 0.891667\n", ""))


def test_deck_with_garbled_load_fails():
    with pytest.raises(FlowError, match="printed 'nan0'"):
        deck_loads(DECK_TT.replace("load_a1_ff = 1.78917", "load_a1_ff = nan0"))


def test_sdc_without_a_port_fails():
    text = SDC.read_text().replace("set_load 0.0009 [get_ports READ]\n", "")
    with pytest.raises(FlowError, match="once each"):
        sdc_loads(text)


def test_sdc_with_a_port_twice_fails():
    with pytest.raises(FlowError, match="once each"):
        sdc_loads(SDC.read_text() + "set_load 0.0700 [get_ports CEN]\n")
