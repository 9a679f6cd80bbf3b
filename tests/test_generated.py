# ==============================================================================
# test_generated.py   Committed generated files match their generators
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_cell_schematics_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells/puf_cell/make_schematic.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == ["puf_cell.sch", "puf_cell.sym", "puf_column.sch", "puf_column.sym",
                    "puf_dummy.sch", "puf_dummy.sym"]
    for name in made:
        assert (tmp_path / name).read_text() == (ROOT / "cells/puf_cell" / name).read_text(), name


def test_stimulus_vectors_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/make_stimulus.py")], cwd=tmp_path, check=True)
    for name in ("cell_lines.spice", "flip_lines.spice"):
        assert (tmp_path / "tests/cases" / name).read_text() == (ROOT / "tests/cases" / name).read_text(), name


def test_cell_has_104_devices():
    text = (ROOT / "cells/puf_cell/puf_cell.sch").read_text()
    column = (ROOT / "cells/puf_cell/puf_column.sch").read_text()
    dummy = (ROOT / "cells/puf_cell/puf_dummy.sch").read_text()
    devices = lambda sheet: sheet.count("{sg13g2_pr/sg13_lv_")
    columns = text.count("{puf_cell/puf_column.sym}")
    dummies = text.count("{puf_cell/puf_dummy.sym}")
    assert (columns, dummies) == (16, 4)
    assert devices(text) + columns * devices(column) + dummies * devices(dummy) == 104


def test_spice_netlists_match_generators(tmp_path):
    blocks = {"make_pre_tree.py": "pre_tree.spice", "make_row_decoder.py": "row_decoder.spice",
              "make_row_gate.py": "row_gate.spice", "make_row_load.py": "row_load.spice",
              "make_citar_row.py": "citar_row.spice"}
    for generator, netlist in blocks.items():
        subprocess.run([sys.executable, str(ROOT / "spice/generators" / generator), str(tmp_path)], check=True)
        assert (tmp_path / netlist).read_text() == (ROOT / "spice" / netlist).read_text(), netlist
