# ==============================================================================
# test_netlists.py   Node names of the hand-written subcircuits
# ==============================================================================

from pathlib import Path

import pytest

from citar.finder import logical_lines

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case_clashes(text):
    """Nodes that SPICE takes for a port of their subcircuit, written in another case."""
    clashes = []
    ports = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            ports = {word.lower(): word for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            ports = None
        elif ports is not None and keyword[0] in "xmrcdlqv":
            for node in words[1:]:
                if "=" in node:
                    break
                port = ports.get(node.lower())
                if port is not None and port != node:
                    clashes.append(f"{name} {words[0]}: {node} is port {port}")
    return clashes


# ------------------------------------------------------------------------------
# subcircuits of the project
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.spice")), ids=lambda path: path.name)
def test_no_node_shadows_a_port(path):
    assert case_clashes(path.read_text()) == []


# ------------------------------------------------------------------------------
# the check itself
# ------------------------------------------------------------------------------
def test_case_clash_is_found():
    clashes = case_clashes((CASES / "netlist_case_clash.spice").read_text())
    assert clashes == ["buffer_pair XOUT: eval is port EVAL", "buffer_pair XLOAD: eval is port EVAL"]


def test_same_case_port_is_not_a_clash():
    text = (CASES / "netlist_case_clash.spice").read_text().replace(" eval ", " EVAL_BUF ")
    assert case_clashes(text) == []
