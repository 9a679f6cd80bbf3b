#!/usr/bin/env python3
# ==============================================================================
# sequencer.py   Icarus bench and reset test of citar_seq
# ==============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sequencer_formal import prove

ROOT = Path(__file__).resolve().parents[1]

BENCH_TOP     = "citar_seq_tb"
BENCH_SOURCES = ["rtl/citar_seq.sv", "rtl/citar_model.sv", "benches/citar_seq_tb.sv"]
RESET_TOP     = "citar_seq_reset_tb"
RESET_SOURCES = ["rtl/citar_seq.sv", "benches/citar_seq_reset_tb.sv"]
RESET_FIGURES = ["output_bits", "samples", "unknown_before_reset", "unknown_in_reset", "unknown_outputs"]

DESIGN        = "rtl/citar_seq.sv"
FLOP_PORTS    = ["CEN", "EVAL", "READ", "OE", "CH", "ROW"]
FLOP_TYPE     = re.compile(r"^\$_(S?DFFE?|DFFSRE?|ALDFFE?)_[NP01]+_$")

CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")
FIGURE  = re.compile(r"^(\w+) = (\S+)$")
MINUTES = 5


class BenchError(Exception):
    pass


# ==============================================================================
# Icarus runs
# ==============================================================================

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(top, sources, folder):
    """Exit code and output of vvp for one testbench, compiled in the folder."""
    folder = folder.resolve()
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)]
        + [str(ROOT / source) for source in sources],
        cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60,
    )
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}, see {log}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True,
                         text=True, timeout=MINUTES * 60)
    output = ran.stdout + ran.stderr
    log.write_text(compiled.stdout + compiled.stderr + output)
    return ran.returncode, output


def synthesise(folder):
    """Generic gate netlist of the sequencer from Yosys, as JSON."""
    netlist = folder.resolve() / "citar_seq_synth.json"
    log = folder.resolve() / "citar_seq_synth.log"
    script = f"read_slang {ROOT / DESIGN}; synth -top citar_seq; write_json {netlist}"
    done = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script], cwd=folder,
                          capture_output=True, text=True, timeout=MINUTES * 60)
    if done.returncode != 0:
        raise BenchError(f"yosys failed on {DESIGN}, see {log}")
    try:
        return json.loads(netlist.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"the synthesised netlist is unreadable: {error}") from None


# ==============================================================================
# Figures
# ==============================================================================

def flop_outputs(design, ports=FLOP_PORTS, top="citar_seq"):
    """Port bits that a flop clocked by clk drives straight, and the rest.

    Returns the count of bits checked and one line for each bit that comes
    from anything else, a gate, a constant, a flop on another clock or an
    input.
    """
    try:
        module = design["modules"][top]
        clock = module["ports"]["clk"]["bits"]
        drivers = {}
        for name, cell in module["cells"].items():
            for pin, direction in cell["port_directions"].items():
                if direction == "output":
                    for bit in cell["connections"][pin]:
                        drivers[bit] = (name, cell, pin)
        bits = [(port, index, bit) for port in ports
                for index, bit in enumerate(module["ports"][port]["bits"])]
    except (KeyError, TypeError) as error:
        raise BenchError(f"the synthesised netlist lacks {error}") from None

    faults = []
    for port, index, bit in bits:
        name, cell, pin = drivers.get(bit, (None, None, None))
        if cell is None:
            faults.append(f"{port}[{index}] has no driving cell ({bit!r})")
        elif not FLOP_TYPE.match(cell["type"]) or pin != "Q":
            faults.append(f"{port}[{index}] comes from {cell['type']} {name}, not from a flop")
        elif cell["connections"].get("C") != clock:
            faults.append(f"{port}[{index}] comes from a flop that clk does not clock")
    return len(bits), faults


def bench_counts(output):
    """Passed and failed checks from the closing line of the self-checking bench."""
    closing = [match for match in map(CLOSING.match, output.splitlines()) if match]
    if len(closing) != 1:
        raise BenchError(f"the bench printed {len(closing)} closing lines, expected one")
    passed, failed = (int(count) for count in closing[0].groups())
    if passed + failed == 0:
        raise BenchError("the bench ran no check")
    return passed, failed


def bench_result(returncode, output):
    passed, failed = bench_counts(output)
    # The bench ends in $fatal when a check fails, so vvp exits with 1 then.
    if returncode != (1 if failed else 0):
        raise BenchError(f"vvp exited with {returncode} after {failed} failed checks")
    return passed, failed


def reset_counts(returncode, output):
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode} in the reset test")
    figures = {}
    for match in filter(None, map(FIGURE.match, output.splitlines())):
        if not match[2].isdigit():
            raise BenchError(f"{match[1]} is not a count: {match[2]}")
        figures[match[1]] = int(match[2])
    if missing := [name for name in RESET_FIGURES if name not in figures]:
        raise BenchError(f"the reset test did not print {', '.join(missing)}")

    # A count that does not see the unknown outputs before reset proves nothing.
    if figures["unknown_before_reset"] != figures["output_bits"] or figures["samples"] == 0:
        raise BenchError(f"the reset test saw {figures['unknown_before_reset']} of "
                         f"{figures['output_bits']} outputs unknown before reset")
    return figures


# ==============================================================================
# Command
# ==============================================================================

def main():
    given = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not given or not Path(given).is_dir():
        print("sequencer.py needs SIGNOFF_DIR or a work folder", file=sys.stderr)
        return 2
    folder = Path(given)

    try:
        returncode, output = simulate(BENCH_TOP, BENCH_SOURCES, folder)
        passed, failed = bench_result(returncode, output)
        first_failures = [line for line in output.splitlines() if line.startswith("FAIL ")][:5]

        # one check for each macro control bit of the synthesised netlist
        flop_bits, flop_faults = flop_outputs(synthesise(folder))
        passed += flop_bits - len(flop_faults)
        failed += len(flop_faults)
        first_failures += [f"FAIL  netlist  {fault}" for fault in flop_faults]

        returncode, output = simulate(RESET_TOP, RESET_SOURCES, folder)
        reset = reset_counts(returncode, output)
        formal = prove(folder)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"sequencer bench stopped: {error}", file=sys.stderr)
        return 1

    for line in first_failures:
        print(line)
    print(f"checks = {passed}")
    print(f"failures = {failed}")
    print(f"flop_output_bits = {flop_bits}")
    print(f"flop_output_faults = {len(flop_faults)}")
    print(f"reset_samples = {reset['samples']}")
    print(f"unknown_in_reset = {reset['unknown_in_reset']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for line in formal["lines"]:
        print(f"proof  {line}")
    print(f"formal_properties = {formal['properties']}")
    print(f"formal_failed = {formal['failed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
