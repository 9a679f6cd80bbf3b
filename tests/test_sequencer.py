# ==============================================================================
# test_sequencer.py   Sequencer bench, reset test and flow figures
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))

from flow import FlowError, corner_figures, route_violations, worst_slacks  # noqa: E402
from sequencer import (BENCH_SOURCES, BENCH_TOP, RESET_SOURCES, RESET_TOP, BenchError,  # noqa: E402
                       bench_result, flop_outputs, reset_counts, simulate, synthesise)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------
def test_bench_passes(tmp_path):
    passed, failed = bench_result(*simulate(BENCH_TOP, BENCH_SOURCES, tmp_path))
    assert failed == 0
    assert passed > 800


def test_reset_leaves_no_unknown_output(tmp_path):
    figures = reset_counts(*simulate(RESET_TOP, RESET_SOURCES, tmp_path))
    assert figures["unknown_before_reset"] == figures["output_bits"] == 60
    assert figures["samples"] == 17
    assert figures["unknown_in_reset"] == 0
    assert figures["unknown_outputs"] == 0


def test_macro_controls_come_from_flops(tmp_path):
    bits, faults = flop_outputs(synthesise(tmp_path))
    assert bits == 23
    assert faults == []


# ------------------------------------------------------------------------------
# macro controls in the synthesised netlist
# ------------------------------------------------------------------------------
def netlist(name):
    return json.loads(case(name))


def test_flop_outputs_known_answer():
    assert flop_outputs(netlist("sequencer_synth_flops.json"), ["CEN", "CH"]) == (3, [])


def test_flop_outputs_gate_fails():
    bits, faults = flop_outputs(netlist("sequencer_synth_gate.json"), ["CEN", "CH"])
    assert bits == 3
    assert len(faults) == 1 and faults[0].startswith("CEN[0] comes from $_OR_")


def test_flop_outputs_constant_fails():
    bits, faults = flop_outputs(netlist("sequencer_synth_constant.json"), ["CEN", "CH"])
    assert len(faults) == 1 and "no driving cell" in faults[0]


def test_flop_outputs_other_clock_fails():
    bits, faults = flop_outputs(netlist("sequencer_synth_other_clock.json"), ["CEN", "CH"])
    assert len(faults) == 2 and all("does not clock" in fault for fault in faults)


def test_flop_outputs_missing_port_fails():
    with pytest.raises(BenchError, match="lacks"):
        flop_outputs(netlist("sequencer_synth_flops.json"), ["CEN", "EVAL"])


# ------------------------------------------------------------------------------
# closing line of the bench
# ------------------------------------------------------------------------------
def test_bench_counts_known_answer():
    assert bench_result(1, case("sequencer_bench_failing.log")) == (893, 2)


def test_bench_failures_need_the_fatal_exit():
    with pytest.raises(BenchError, match="exited with 0"):
        bench_result(0, case("sequencer_bench_failing.log"))


def test_bench_without_closing_line_fails():
    with pytest.raises(BenchError, match="0 closing lines"):
        bench_result(1, case("sequencer_bench_cut.log"))


def test_bench_garbled_closing_line_fails():
    with pytest.raises(BenchError, match="0 closing lines"):
        bench_result(1, case("sequencer_bench_garbled.log"))


# ------------------------------------------------------------------------------
# reset figures
# ------------------------------------------------------------------------------
def test_reset_counts_known_answer():
    figures = reset_counts(0, case("sequencer_reset_known.log"))
    assert (figures["unknown_in_reset"], figures["unknown_outputs"]) == (8, 17)


def test_reset_missing_figure_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        reset_counts(0, case("sequencer_reset_cut.log"))


def test_reset_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a count"):
        reset_counts(0, case("sequencer_reset_garbled.log"))


def test_reset_count_blind_to_x_fails():
    with pytest.raises(BenchError, match="0 of 59"):
        reset_counts(0, case("sequencer_reset_blind.log"))


def test_reset_failed_run_fails():
    with pytest.raises(BenchError, match="exited with 1"):
        reset_counts(1, case("sequencer_reset_known.log"))


# ------------------------------------------------------------------------------
# flow figures
# ------------------------------------------------------------------------------
def test_corner_figures_known_answer():
    assert corner_figures(case("flow_timing_known.log")) == {
        "setup_slack_ns": 14.0974, "hold_slack_ns": -0.0915, "electrical_violations": 2}


def test_corner_figures_missing_hold_fails():
    with pytest.raises(FlowError, match="once each"):
        corner_figures(case("flow_timing_cut.log"))


def test_corner_figures_garbled_value_fails():
    with pytest.raises(FlowError, match="once each"):
        corner_figures(case("flow_timing_garbled.log"))


def test_worst_slacks_either_corner():
    corners = {"slow": {"setup_slack_ns": 13.17, "hold_slack_ns": 0.29},
               "fast": {"setup_slack_ns": 14.10, "hold_slack_ns": 0.09}}
    assert worst_slacks(corners) == {"setup_slack_ns": (13.17, "slow"), "hold_slack_ns": (0.09, "fast")}
    corners = {"slow": {"setup_slack_ns": 14.10, "hold_slack_ns": 0.09},
               "fast": {"setup_slack_ns": 13.17, "hold_slack_ns": 0.29}}
    assert worst_slacks(corners) == {"setup_slack_ns": (13.17, "fast"), "hold_slack_ns": (0.09, "slow")}


def test_worst_slacks_without_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        worst_slacks({})


def test_route_violations_known_answer():
    assert route_violations(CASES / "flow_route_known.json") == 3


def test_route_violations_missing_count_fails():
    with pytest.raises(FlowError, match="is None"):
        route_violations(CASES / "flow_route_cut.json")


def test_route_violations_garbled_file_fails():
    with pytest.raises(FlowError, match="unreadable"):
        route_violations(CASES / "flow_route_garbled.json")


def test_route_violations_missing_file_fails(tmp_path):
    with pytest.raises(FlowError, match="unreadable"):
        route_violations(tmp_path / "5_2_route.json")
