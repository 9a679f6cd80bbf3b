#!/usr/bin/env python3
# ==============================================================================
# agree.py   Model against transistors, one sampled cell
# ==============================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from citar import blockrun
from citar.challenges import CHALLENGE_A, CHALLENGE_B
from citar.finder import find_stacks
from citar.spice import run_deck
from model import run_model

PARAMETERS = ("delvto", "factuo", "w", "l")
CELL_FIGURES = ["response_a_cell", "response_b_cell", "split_a_mv", "split_b_mv"]

# The three minor roles take KW and KL of zero. On the drawn cell at tt their
# W and L terms come to about 2.3 mV rms of MF against an MF sigma of about
# 75 mV, near 1% of agreement (Design review, section 8).
GEOMETRY = blockrun.ENABLED_ROLES

# The offsets of A and B are measured on the copy itself. Sixteen one-column
# runs would cost more than the reads, and the unbalance term plays no part
# in two balanced challenges.
OFFSETS = (("a", CHALLENGE_A),)

# With CITAR_AGREE_THRESHOLD_ONLY=1 the model is given the drawn threshold
# shifts alone (factuo 1, W and L at their netlist values), to separate the
# model's own error from that of the current-factor terms. CI never sets it.
THRESHOLD_ONLY = os.environ.get("CITAR_AGREE_THRESHOLD_ONLY", "0") == "1"


# ------------------------------------------------------------------------------
# devices of the model
# ------------------------------------------------------------------------------
def model_devices(stacks, singles):
    """(name, side, column, role, device) of every device the model takes.

    A stack is reported by the challenge bit of its switches, left for bits
    0 to 7 and right for 8 to 15, whichever node it drives in the netlist.
    """
    out = []
    for bit, (_, devices) in sorted(stacks.items()):
        side = "left" if bit < 8 else "right"
        for role in ("inverter_nmos", "inverter_pmos", "switch_nmos", "switch_pmos"):
            out.append((f"drawn_{bit}_{role}", side, bit % 8, role, devices[role]))
    for side in ("left", "right"):
        out.append((f"drawn_precharge_{side}", side, 0, "precharge", singles[f"precharge_{side}"]))
    return out


def drawn_lines(entries):
    lines = []
    for name, _, _, _, device in entries:
        for parameter in PARAMETERS:
            lines.append(f"let {name}_{parameter} = {device.probe()}[{parameter}]")
            lines.append(f'echo "{name}_{parameter} = $&{name}_{parameter}"')
    return "\n".join(lines)


def device_file(entries, figures, threshold_only=False):
    lines = ["# cell side column role delvto factuo w l, drawn values of the sampled instance"]
    for name, side, column, role, device in entries:
        delvto, factuo, width, length = (figures[f"{name}_{parameter}"] for parameter in PARAMETERS)
        if threshold_only:
            factuo, width, length = 1.0, device.width, device.length
        lines.append(f"0 {side} {column} {role} {delvto:.6e} {factuo:.8f} {width:.6e} {length:.6e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    stacks, singles, _, devices = find_stacks(netlist.read_text())
    entries = model_devices(stacks, singles)
    roles = blockrun.role_devices(stacks, singles)

    # one deck: the sampled cell's reads and drawn values, then the block run
    # on a copy that it loads as a second circuit
    circuit_file = folder / "blockrun_circuit.cir"
    circuit_file.write_text(blockrun.circuit(header, netlist, blockrun.CHALLENGE, vdd) + ".end\n")
    block = "\n".join([f"source {circuit_file.name}",
                       *blockrun.control(devices, roles, vdd, geometry=GEOMETRY, with_unbalance=False,
                                         offsets=OFFSETS)])
    title, body = (ROOT / "benches/agree.sp").read_text().split("\n", 1)
    fill = {"DRAWN_VALUES": drawn_lines(entries), "BLOCK_RUN": block}
    lines = body.replace("$ROOT", str(ROOT)).splitlines()
    for marker, text in fill.items():
        if lines.count(marker) != 1:
            raise ValueError(f"benches/agree.sp must hold {marker} once, on a line of its own")
        lines[lines.index(marker)] = text
    deck = "\n".join([title, f".include {header}", f".include {netlist}",
                      *lines, ""])
    drawn = [f"{entry[0]}_{parameter}" for entry in entries for parameter in PARAMETERS]
    figures = run_deck(deck, folder, "agree",
                       CELL_FIGURES + drawn + blockrun.run_names(geometry=GEOMETRY, offsets=OFFSETS), timeout=1800)

    # model parameters from the block run, noise-free, with the offsets of A and B
    block_figures = blockrun.printed((folder / "agree.log").read_text(), geometry=GEOMETRY, offsets=OFFSETS)
    parameters = blockrun.assemble(folder, header, netlist, roles, block_figures, vdd, geometry=GEOMETRY,
                                   with_unbalance=False, offsets=OFFSETS)
    offset_a, offset_b = parameters.extra["offsets"]["a"], parameters.offset
    parameters.columns = blockrun.two_challenge_offsets(CHALLENGE_A, offset_a, CHALLENGE_B, offset_b)
    parameters.offset = 0.0
    parameter_file = folder / "model_params.txt"
    parameter_file.write_text(blockrun.parameter_text(parameters, "block run of a mismatch-free copy with the offsets of A and B, noise and unbalance left out"))
    devices_path = folder / "model_devices.txt"
    devices_path.write_text(device_file(entries, figures, THRESHOLD_ONLY))

    # model responses to A and B
    responses, margins = run_model(folder, parameter_file, [CHALLENGE_A, CHALLENGE_B], reads=1,
                                   devices=devices_path)
    model_a, model_b = int(responses[0, 0, 0]), int(responses[0, 1, 0])
    cell_a, cell_b = int(figures["response_a_cell"]), int(figures["response_b_cell"])

    print(f"match = {((model_a == cell_a) + (model_b == cell_b)) / 2:g}")
    print(f"ab_hd_model_less_cell = {int(model_a != model_b) - int(cell_a != cell_b)}")
    print(f"response_a_cell = {cell_a}")
    print(f"response_b_cell = {cell_b}")
    print(f"response_a_model = {model_a}")
    print(f"response_b_model = {model_b}")
    print(f"mf_a_mv = {abs(margins[0, 0, 0]) * 1e3:.4f}")
    print(f"mf_b_mv = {abs(margins[0, 1, 0]) * 1e3:.4f}")
    print(f"split_a_mv = {figures['split_a_mv']:.3f}")
    print(f"split_b_mv = {figures['split_b_mv']:.3f}")
    print(f"wf = {parameters.wf:.5f}")
    print(f"offset_a_mv = {offset_a * 1e3:.4f}")
    print(f"offset_b_mv = {offset_b * 1e3:.4f}")
    print(f"threshold_only = {int(THRESHOLD_ONLY)}")


if __name__ == "__main__":
    main()
