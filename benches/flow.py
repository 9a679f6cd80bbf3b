#!/usr/bin/env python3
# ==============================================================================
# flow.py   ORFS flow and routed timing of citar_seq
# ==============================================================================
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow" / "config.mk"
TIMING  = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
CORES   = 2
MINUTES = 20

ROUTE_METRICS = "logs/ihp-sg13g2/citar_seq/base/5_2_route.json"
ROUTE_ERRORS  = "detailedroute__route__drc_errors"
FIGURE        = re.compile(r"^(setup_slack_ns|hold_slack_ns|electrical_violations) = (-?\d+(?:\.\d+)?)$", re.M)
FIGURES       = ["electrical_violations", "hold_slack_ns", "setup_slack_ns"]


class FlowError(Exception):
    pass


# ==============================================================================
# ORFS runs
# ==============================================================================

def orfs(work, log, *arguments, environment=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *arguments]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=MINUTES * 60,
                              env=os.environ | (environment or {}))
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} exited with {done.returncode}, see {log}")
    return log.read_text()


# ==============================================================================
# Figures
# ==============================================================================

def corner_figures(text):
    """Setup and hold slack in ns and the electrical violations, from the timing script."""
    found = FIGURE.findall(text)
    names = sorted(name for name, _ in found)
    if names != FIGURES:
        raise FlowError(f"the timing script printed {names or 'nothing'}, expected {', '.join(FIGURES)} once each")
    figures = {name: float(value) for name, value in found}
    if not figures["electrical_violations"].is_integer():
        raise FlowError(f"electrical_violations is {figures['electrical_violations']}, not a count")
    return figures


def worst_slacks(corners):
    """Worst setup and worst hold slack over the corners, each with its corner."""
    if not corners:
        raise FlowError("no corner was timed")
    return {name: min((figures[name], corner) for corner, figures in corners.items())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def electrical_total(corners):
    """Max slew, capacitance and fanout violations, summed over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    counts = {corner: figures["electrical_violations"] for corner, figures in corners.items()}
    for corner, count in counts.items():
        if count < 0 or not float(count).is_integer():
            raise FlowError(f"electrical_violations at the {corner} corner is {count}, not a count")
    return sum(int(count) for count in counts.values())


def route_violations(metrics_path):
    """Violations left after detailed routing, from the metrics of the route step."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    value = metrics.get(ROUTE_ERRORS)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{ROUTE_ERRORS} is {value!r} in {metrics_path}")
    return value


def summary(corners, violations):
    """The lines the bench prints: each corner, then the worst and total over the corners."""
    lines = []
    for corner, figures in corners.items():
        lines.append(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        lines.append(f"electrical_violations_{corner} = {figures['electrical_violations']:.0f}")
    worst = worst_slacks(corners)
    lines.append(f"setup_slack_ns = {worst['setup_slack_ns'][0]:.4f}")
    lines.append(f"hold_slack_ns = {worst['hold_slack_ns'][0]:.4f}")
    lines.append(f"electrical_violations = {electrical_total(corners)}")
    lines.append(f"route_violations = {violations}")
    return lines


# ==============================================================================
# Command
# ==============================================================================

def main():
    given = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not given or not Path(given).is_dir():
        print("flow.py needs SIGNOFF_DIR or a work folder", file=sys.stderr)
        return 2
    folder = Path(given).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    try:
        orfs(work, folder / "flow.log", "route")
        corners = {}
        for corner in CORNERS:
            text = orfs(work, folder / f"timing_{corner}.log", "run", f"RUN_SCRIPT={TIMING}",
                        f"RUN_LOG_NAME_STEM=timing_{corner}", environment={"TIMING_CORNER": corner})
            corners[corner] = corner_figures(text)
        lines = summary(corners, route_violations(work / ROUTE_METRICS))
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow stopped: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
