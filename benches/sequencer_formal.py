#!/usr/bin/env python3
# ==============================================================================
# sequencer_formal.py   SymbiYosys proof of citar_seq
# ==============================================================================
import os
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DESIGN     = ROOT / "rtl" / "citar_seq.sv"
HARNESS    = ROOT / "benches" / "citar_seq_formal.sv"
CONFIG     = ROOT / "benches" / "citar_seq.sby"
WORK       = "formal"
PROPERTIES = ["ch_row_stable", "pin_nesting", "read_votes", "test_order", "reach"]
STATUSES   = ["PASS", "FAIL", "UNKNOWN", "ERROR", "TIMEOUT"]
MINUTES    = 10


# ==============================================================================
# Status of one task
# ==============================================================================

def task_status(path):
    """Status word of one sby task, or a short reason why there is none."""
    if not path.is_file():
        return "missing status"
    words = path.read_text().split()
    if not words:
        return "empty status"
    if words[0] not in STATUSES:
        return f"unparsed status '{words[0]}'"
    return words[0]


def summary(statuses, cpu_s=0.0):
    """Counts and report lines. Only a PASS passes a property."""
    lines = [f"{name:<14} {statuses.get(name, 'missing status')}" for name in PROPERTIES]
    failed = sum(1 for name in PROPERTIES if statuses.get(name) != "PASS")
    return {"properties": len(PROPERTIES), "failed": failed, "lines": lines, "cpu_s": cpu_s}


# ==============================================================================
# Proof run
# ==============================================================================

def run_folder(folder, design):
    """Copy of the sources in the layout the sby file expects."""
    work = folder.resolve() / WORK
    shutil.rmtree(work, ignore_errors=True)
    (work / "rtl").mkdir(parents=True)
    (work / "benches").mkdir()
    shutil.copyfile(design, work / "rtl" / "citar_seq.sv")
    shutil.copyfile(HARNESS, work / "benches" / HARNESS.name)
    shutil.copyfile(CONFIG, work / "benches" / CONFIG.name)
    return work / "benches"


def prove(folder: Path, design: Path = DESIGN, minutes: float = MINUTES) -> dict:
    """Runs every task of the sby file in the folder and reads back its status."""
    sby = shutil.which("sby")
    if sby is None:
        return summary({name: "sby is not installed" for name in PROPERTIES})
    benches = run_folder(Path(folder), Path(design))

    # sby puts every tool it starts into a process group of its own and ends
    # them on SIGTERM, so a time-out stops sby that way and kills its own group
    # only if it does not exit.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(benches / "sby.log", "w") as log:
        process = subprocess.Popen([sby, "-f", CONFIG.name] + PROPERTIES, cwd=benches, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=minutes * 60)
            timed_out = False
        except subprocess.TimeoutExpired:
            timed_out = True
            process.terminate()
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    statuses = {}
    for name in PROPERTIES:
        status = task_status(benches / f"{CONFIG.stem}_{name}" / "status")
        statuses[name] = "time-out" if timed_out and status != "PASS" else status
    return summary(statuses, cpu_s)


# ==============================================================================
# Command
# ==============================================================================

def main():
    given = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not given or not Path(given).is_dir():
        print("sequencer_formal.py needs SIGNOFF_DIR or a work folder", file=sys.stderr)
        return 2

    result = prove(Path(given))
    for line in result["lines"]:
        print(line)
    print(f"formal_properties = {result['properties']}")
    print(f"formal_failed = {result['failed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
