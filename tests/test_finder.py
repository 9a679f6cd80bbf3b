# ==============================================================================
# test_finder.py   Cell devices found by their nets in a flat netlist
# ==============================================================================

import os
import random
import shutil
from pathlib import Path

import pytest

from citar.finder import NetlistError, find_cell, find_stacks, flatten, stack_devices
from citar.sign import SIGN_CASES, measure_signs

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build/netlist/puf_cell.spice"
PORTS = ("BL BLB WL PRE " + " ".join(f"C{bit}" for bit in range(16)) + " "
         + " ".join(f"CB{bit}" for bit in range(16)) + " VDD VSS")


def schematic_text():
    assert SCHEMATIC.exists(), "build/netlist/puf_cell.spice is missing; run make netlist first"
    return SCHEMATIC.read_text()


def flat_netlist(seed=7, drop=None, duplicate=None):
    """The schematic cell as an extractor writes it: one level, devices
    renumbered in a shuffled order, inner nets anonymous. Returns the text and
    the map from new device name to schematic path."""
    devices = flatten(schematic_text())
    random.Random(seed).shuffle(devices)
    anonymous = {}

    def net(name):
        if "." not in name:
            return name.upper()
        return anonymous.setdefault(name, f"a_{len(anonymous) * 37 + 11}_{len(anonymous) * 53 + 5}#")

    lines = [f".subckt puf_cell {PORTS}"]
    names = {}
    for index, device in enumerate(devices):
        if device.path == drop:
            continue
        name = f"X{index}"
        names[name.lower()] = device.path
        model = f"sg13_lv_{device.kind}"
        terminals = " ".join(net(n) for n in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"{name} {terminals} {model} w={device.width * 1e6:.2f}u l={device.length * 1e6:.2f}u")
        if device.path == duplicate:
            lines.append(f"X{index}b {terminals} {model} w={device.width * 1e6:.2f}u l={device.length * 1e6:.2f}u")
    lines += ["C0 Q VSS 0.3f", "C1 QB VSS 0.3f", ".ends puf_cell", ""]
    return "\n".join(lines), names


# ------------------------------------------------------------------------------
# finder
# ------------------------------------------------------------------------------
def test_schematic_roles_by_path():
    columns, singles, footers = find_cell(schematic_text())
    assert columns[("left", 3)]["switch_nmos"].path == "xl3.xmns"
    assert columns[("right", 5)]["inverter_pmos"].path == "xr5.xmpi"
    assert singles["precharge_right"].path == "xmpqb"
    assert singles["access_left"].path == "xmaq"
    assert len(footers) == 16


@pytest.mark.parametrize("seed", [1, 7])
def test_flat_renumbered_netlist_gives_the_same_devices(seed):
    text, names = flat_netlist(seed)
    columns, singles, footers = find_cell(text)
    for side, prefix in (("left", "xl"), ("right", "xr")):
        for column in range(8):
            found = columns[(side, column)]
            assert names[found["inverter_nmos"].path] == f"{prefix}{column}.xmni"
            assert names[found["switch_nmos"].path] == f"{prefix}{column}.xmns"
            assert names[found["inverter_pmos"].path] == f"{prefix}{column}.xmpi"
            assert names[found["switch_pmos"].path] == f"{prefix}{column}.xmps"
    assert names[singles["precharge_left"].path] == "xmpq"
    assert names[singles["precharge_right"].path] == "xmpqb"
    assert names[singles["access_right"].path] == "xmaqb"
    assert sorted(names[footer.path] for footer in footers) == sorted(
        [f"xl{column}.xmf" for column in range(8)] + [f"xr{column}.xmf" for column in range(8)])


def test_probe_names_the_kit_device_inside_xdut():
    text, _ = flat_netlist()
    columns, _, _ = find_cell(text)
    probe = columns[("left", 0)]["inverter_nmos"].probe()
    assert probe.startswith("@n.xdut.x") and probe.endswith(".nsg13_lv_nmos")


def test_missing_device_fails():
    text, _ = flat_netlist(drop="xr2.xmni")
    with pytest.raises(NetlistError, match="inverter NMOS of the C10 stack"):
        find_cell(text)


def test_duplicated_device_fails():
    text, _ = flat_netlist(duplicate="xl6.xmns")
    with pytest.raises(NetlistError, match="2 devices found for the NMOS switch on C6"):
        find_cell(text)


def test_missing_footer_fails():
    text, _ = flat_netlist(drop="xl4.xmf")
    with pytest.raises(NetlistError, match="15 footer fingers"):
        find_cell(text)


def test_netlist_without_cell_fails():
    with pytest.raises(NetlistError, match="puf_cell"):
        find_cell(".subckt other A B\nR1 A B 1k\n.ends\n")


def test_garbled_width_fails():
    text, _ = flat_netlist()
    with pytest.raises(NetlistError, match="not a SPICE number"):
        find_cell(text.replace("w=0.15u", "w=0.1.5u", 1))


# ------------------------------------------------------------------------------
# sign deck on the flat netlist
# ------------------------------------------------------------------------------
def kit_header(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ",
                                 ".temp 27", ".param vdd=1.2", ""]))
    return header


def test_sign_deck_on_the_flat_netlist(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the sign deck"
    text, _ = flat_netlist(seed=3)
    netlist = tmp_path / "flat.spice"
    netlist.write_text(text)
    signs = measure_signs(tmp_path, kit_header(tmp_path), netlist, find_cell(text), 1.2)
    assert {name: signs[name] for name in ("sign_nmos", "sign_pmos", "sign_nmos_factuo", "sign_nmos_width")} == {
        "sign_nmos": 1.0, "sign_pmos": 0.0, "sign_nmos_factuo": 0.0, "sign_nmos_width": 1.0}
    # every case resolves fully, with its split on the side of its bit
    for case in SIGN_CASES:
        assert abs(signs[f"{case.name}_split_mv"]) > 0.9 * 1200
        assert (signs[f"{case.name}_split_mv"] > 0) == (signs[case.name] == 1)


# ------------------------------------------------------------------------------
# stacks by challenge bit
# ------------------------------------------------------------------------------
CASES = ROOT / "tests/cases"


def swap_bits(text, first, second):
    """The netlist with the challenge lines of two bits exchanged, as in a cell
    whose columns were wired to the wrong lines."""
    names = {f"C{first}": f"C{second}", f"C{second}": f"C{first}",
             f"CB{first}": f"CB{second}", f"CB{second}": f"CB{first}"}
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            words[2] = names.get(words[2], words[2])
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_small_netlist_with_swapped_stacks():
    devices = flatten((CASES / "swapped_stacks.spice").read_text())
    side, stack = stack_devices(devices, 3)
    assert side == "right"
    assert {role: device.path for role, device in stack.items()} == {
        "inverter_pmos": "x7", "switch_pmos": "x2", "switch_nmos": "x5", "inverter_nmos": "x0"}
    side, stack = stack_devices(devices, 11)
    assert side == "left"
    assert {role: device.path for role, device in stack.items()} == {
        "inverter_pmos": "x3", "switch_pmos": "x6", "switch_nmos": "x1", "inverter_nmos": "x4"}


def test_missing_stack_fails():
    devices = flatten((CASES / "swapped_stacks.spice").read_text())
    with pytest.raises(NetlistError, match="NMOS switch on C5"):
        stack_devices(devices, 5)


@pytest.mark.parametrize("seed", [2, 9])
def test_stacks_follow_their_bits_on_a_flat_netlist(seed):
    text, names = flat_netlist(seed)
    stacks, singles, footers, devices = find_stacks(text)
    columns, _, _ = find_cell(text)
    assert len(devices) == 104 and len(footers) == 16
    for bit in range(16):
        side, column = ("left", bit) if bit < 8 else ("right", bit - 8)
        assert stacks[bit][0] == side
        assert stacks[bit][1] == columns[(side, column)]
    assert names[singles["precharge_left"].path] == "xmpq"


def test_swapped_bits_move_their_stacks_across():
    text, names = flat_netlist(seed=4)
    stacks, _, _, _ = find_stacks(swap_bits(text, 3, 11))
    assert stacks[3][0] == "right" and stacks[11][0] == "left"
    assert names[stacks[3][1]["inverter_nmos"].path] == "xr3.xmni"
    assert names[stacks[11][1]["switch_pmos"].path] == "xl3.xmps"
    assert all(stacks[bit][0] == ("left" if bit < 8 else "right") for bit in range(16) if bit not in (3, 11))
    # the column finder of the offset bench keeps its own rule and refuses such a cell
    with pytest.raises(NetlistError, match="the stack on C3 drives the right node, not column left 3"):
        find_cell(swap_bits(text, 3, 11))
