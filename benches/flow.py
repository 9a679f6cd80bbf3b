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
SDC     = ROOT / "flow" / "constraint.sdc"
LOADS   = ROOT / "benches" / "pin_loads.sp"
CORNERS = ("slow", "fast")
CORES   = 2
MINUTES = 20

ROUTE_METRICS = "logs/ihp-sg13g2/citar_seq/base/5_2_route.json"
ROUTE_ERRORS  = "detailedroute__route__drc_errors"
FIGURE        = re.compile(r"^(setup_slack_ns|hold_slack_ns|electrical_violations) = (-?\d+(?:\.\d+)?)$", re.M)
FIGURES       = ["electrical_violations", "hold_slack_ns", "setup_slack_ns"]

# The SDC gives each macro port in pF to four places, so a copy of the deck's
# figure is within 0.05 fF of it; 0.1 fF allows that rounding and no more.
PORT_PINS     = {"CH": [f"ch{bit}" for bit in range(16)], "CEN": ["cen"], "ROW": ["a0", "a1", "a2"],
                 "EVAL": ["eval"], "READ": ["read"], "OE": ["oe"]}
LOAD_SLACK_FF = 0.1
DECK_LOAD     = re.compile(r"^load_(\w+)_ff = (\S+)$", re.M)
SDC_LOAD      = re.compile(r"^set_load (\S+) \[get_ports \{?([A-Z]+)(?:\[\*\])?\}?\]$", re.M)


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
# Macro pin loads
# ==============================================================================

def deck_loads(text):
    """Load in fF on each row pin, from the pin-load deck's output."""
    loads = {}
    for pin, value in DECK_LOAD.findall(text):
        try:
            loads[pin] = float(value)
        except ValueError:
            raise FlowError(f"the pin-load deck printed {value!r} for {pin}") from None
    wanted = sorted(pin for pins in PORT_PINS.values() for pin in pins)
    if sorted(loads) != wanted:
        raise FlowError(f"the pin-load deck printed loads for {sorted(loads) or 'no pin'}, expected {', '.join(wanted)}")
    return loads


def sdc_loads(text):
    """Load in fF that the SDC sets on each macro port, once per port."""
    found = [(port, value) for value, port in SDC_LOAD.findall(text) if port in PORT_PINS]
    ports = sorted(port for port, _ in found)
    if ports != sorted(PORT_PINS):
        raise FlowError(f"the SDC sets loads on {ports or 'no macro port'}, expected {', '.join(sorted(PORT_PINS))} once each")
    return {port: float(value) * 1e3 for port, value in found}


def load_mismatches(sdc, deck):
    """Each row pin whose load in the SDC differs from the deck's by more than the slack."""
    return [f"{port} is {sdc[port]:.3f} fF in the SDC, {pin} draws {deck[pin]:.3f} fF"
            for port, pins in PORT_PINS.items() for pin in pins
            if abs(sdc[port] - deck[pin]) > LOAD_SLACK_FF]


def measure_loads(folder):
    """Run the pin-load deck in the run folder and return its loads in fF."""
    log = folder / "pin_loads.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(LOADS)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    if done.returncode != 0:
        raise FlowError(f"the pin-load deck exited with {done.returncode}, see {log}")
    return deck_loads(log.read_text())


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
        # The flow times the macro pins on the SDC's loads, so a copy that no
        # longer matches citar_row stops the bench before the flow runs.
        mismatches = load_mismatches(sdc_loads(SDC.read_text()), measure_loads(folder))
        if mismatches:
            raise FlowError("run `make pin-loads` and copy its figures into the SDC: " + "; ".join(mismatches))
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
