# ==============================================================================
# test_sequencer_formal.py   Status parsing and proof of the sequencer
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))

from sequencer_formal import PROPERTIES, main, prove, summary, task_status  # noqa: E402

# stand-in for sby, writing the status word given for each task
FAKE_SBY = """#!{python}
import sys, time
from pathlib import Path
words = {words!r}
for name in sys.argv[3:]:
    if name in words:
        Path(f"citar_seq_{{name}}").mkdir()
        Path(f"citar_seq_{{name}}/status").write_text(words[name])
time.sleep({sleep})
"""


def status_file(folder, text):
    path = folder / "status"
    path.write_text(text)
    return path


def fake_sby(folder, monkeypatch, words, sleep=0):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "sby"
    script.write_text(FAKE_SBY.format(python=sys.executable, words=words, sleep=sleep))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    work = folder / "work"
    work.mkdir()
    return work


# ------------------------------------------------------------------------------
# status of one task
# ------------------------------------------------------------------------------
def test_status_pass(tmp_path):
    assert task_status(status_file(tmp_path, "PASS 0 2\n")) == "PASS"


def test_status_fail(tmp_path):
    assert task_status(status_file(tmp_path, "FAIL 2 4\n")) == "FAIL"


def test_status_unknown(tmp_path):
    assert task_status(status_file(tmp_path, "UNKNOWN 4 600\n")) == "UNKNOWN"


def test_status_timeout(tmp_path):
    assert task_status(status_file(tmp_path, "TIMEOUT 8 600\n")) == "TIMEOUT"


def test_status_missing(tmp_path):
    assert task_status(tmp_path / "status") == "missing status"


def test_status_empty(tmp_path):
    assert task_status(status_file(tmp_path, "\n")) == "empty status"


def test_status_garbled(tmp_path):
    assert task_status(status_file(tmp_path, "passed\n")) == "unparsed status 'passed'"


# ------------------------------------------------------------------------------
# counts
# ------------------------------------------------------------------------------
def test_summary_counts_only_pass():
    statuses = dict(zip(PROPERTIES, ["PASS", "FAIL", "UNKNOWN", "ERROR"]))
    result = summary(statuses)
    assert result["properties"] == len(PROPERTIES)
    assert result["failed"] == len(PROPERTIES) - 1
    assert result["lines"][-1].split() == [PROPERTIES[-1], "missing", "status"]


def test_summary_all_pass():
    assert summary({name: "PASS" for name in PROPERTIES})["failed"] == 0


# ------------------------------------------------------------------------------
# runs with a stand-in for sby
# ------------------------------------------------------------------------------
def test_prove_reads_every_task(tmp_path, monkeypatch):
    words = {"ch_row_stable": "PASS 0 1", "pin_nesting": "FAIL 2 1", "read_votes": "UNKNOWN 4 9",
             "reach": "garbage"}
    result = prove(fake_sby(tmp_path, monkeypatch, words))
    lines = dict(line.split(None, 1) for line in result["lines"])
    assert lines == {"ch_row_stable": "PASS", "pin_nesting": "FAIL", "read_votes": "UNKNOWN",
                     "test_order": "missing status", "reach": "unparsed status 'garbage'"}
    assert result["failed"] == len(PROPERTIES) - 1


def test_prove_time_out_fails_unfinished_tasks(tmp_path, monkeypatch):
    work = fake_sby(tmp_path, monkeypatch, {"ch_row_stable": "PASS 0 1"}, sleep=60)
    result = prove(work, minutes=0.02)
    lines = dict(line.split(None, 1) for line in result["lines"])
    assert lines["ch_row_stable"] == "PASS"
    assert all(lines[name] == "time-out" for name in PROPERTIES[1:])
    assert result["failed"] == len(PROPERTIES) - 1


def test_prove_without_sby_fails_everything(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = prove(tmp_path)
    assert result["failed"] == result["properties"] == len(PROPERTIES)
    assert all(line.endswith("sby is not installed") for line in result["lines"])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    work = fake_sby(tmp_path, monkeypatch, {name: "PASS 0 1" for name in PROPERTIES})
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["sequencer_formal.py", str(work)])
    assert main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2:] == [f"formal_properties = {len(PROPERTIES)}", "formal_failed = 0"]


# ------------------------------------------------------------------------------
# real proof, about 30 CPU s
# ------------------------------------------------------------------------------
def test_sequencer_is_proved(tmp_path):
    result = prove(tmp_path)
    assert result["failed"] == 0, "\n".join(result["lines"])
    assert result["properties"] == len(PROPERTIES)
