# ==============================================================================
# test_sequencer.py   Icarus run of the sequencer testbench
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "citar_seq.sv", ROOT / "benches" / "citar_seq_tb.sv"]
TOP     = "citar_seq_tb"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed", pytrace=False)
    return path


def test_sequencer_bench(tmp_path):
    image = tmp_path / f"{TOP}.vvp"

    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
        + [str(source) for source in SOURCES],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    bench_run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        cwd=tmp_path, capture_output=True, text=True, timeout=300,
    )
    output = bench_run.stdout + bench_run.stderr
    assert bench_run.returncode == 0, output

    closing = [match for match in map(CLOSING.match, bench_run.stdout.splitlines()) if match]
    assert len(closing) == 1, "closing line missing\n" + output
    passed, failed = (int(count) for count in closing[0].groups())
    assert failed == 0, output
    assert passed > 0, output
