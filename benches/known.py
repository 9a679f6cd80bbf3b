#!/usr/bin/env python3
# ==============================================================================
# known.py   Known answers of the model against the transistors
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
from agree import PARAMETERS, model_devices
from model import run_model

CHALLENGES = (("a", CHALLENGE_A), ("b", CHALLENGE_B))

# One device of the first enabled left column is moved in each case. The
# PMOS cases must clear the largest systematic offset of the model bench
# (2.4 mV of MF, B at ff_hot) by a factor of three where WF is smallest
# (0.020 at ss_cold). They make the PMOS stronger, because a PMOS shifted
# up to clear that much is off at ss_cold and its share saturates near
# 1 mV, below the offset at B. A delvto of -0.4 V and a factuo of 12 give
# 8.2 mV and 7.4 mV of MF there by the model, where the NMOS cases give 12 mV
# and more.
CASES = (("nmos_delvto",  "inverter_nmos", "delvto", 0.030),
         ("pmos_delvto",  "inverter_pmos", "delvto", -0.400),
         ("nmos_factuo",  "inverter_nmos", "factuo", 1.10),
         ("pmos_factuo",  "inverter_pmos", "factuo", 12.0),
         ("nmos_width",   "inverter_nmos", "w",      10e-9))

# The block run is taken at A, where a swap of bits 3 and 11 changes
# nothing, so the model is not fitted to such a fault. Its offset at A
# stands for every challenge, and every case clears it by far.
GEOMETRY = ("inverter_nmos", "inverter_pmos")

READ_END = blockrun.PRE_AT + blockrun.FIND_SPAN

# A read whose split stays below this share of VDD counts as unresolved.
RESOLVED = 0.8


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------
def case_device(stacks, challenge, role):
    """The device of a role in the first enabled left column of a challenge."""
    bits = [bit for bit in range(8) if challenge >> bit & 1]
    if not bits:
        raise ValueError(f"challenge 0x{challenge:04X} enables no left column")
    return stacks[bits[0]][1][role]


def case_value(device, parameter, value):
    """The drawn value of a case; the width case adds to the drawn width."""
    return device.width + value if parameter == "w" else value


def case_lines(stacks, vdd):
    lines = [f"save v({blockrun.COPY}.q) v({blockrun.COPY}.qb)"]
    for label, word in CHALLENGES:
        lines += blockrun.challenge_lines(word, vdd)
        for name, role, parameter, value in CASES:
            device = case_device(stacks, word, role)
            kit = blockrun.kit_name(device)
            lines += [f"alter {kit}[{parameter}] = {case_value(device, parameter, value):.6e}",
                      f"tran {blockrun.PRINT_STEP} {READ_END:.4e} 0 {blockrun.MAX_STEP}",
                      *blockrun.measured_split("s_low", READ_END - blockrun.PROBE_MARGIN),
                      f'echo "known_{label}_{name} = $&s_low"',
                      f"alter {kit}[{parameter}] = {blockrun.nominal(device, parameter):.6e}"]
    return lines


def case_names():
    return [f"known_{label}_{name}" for label, _ in CHALLENGES for name, *_ in CASES]


def device_file(entries, stacks):
    """One model cell a case, every device at its drawn value but the case's own."""
    lines = ["# cell side column role delvto factuo w l, drawn values, one cell a case and challenge"]
    cell = 0
    for _, word in CHALLENGES:
        for _, role, parameter, value in CASES:
            moved = case_device(stacks, word, role)
            for _, side, column, entry_role, device in entries:
                drawn = {"delvto": 0.0, "factuo": 1.0, "w": device.width, "l": device.length}
                if device == moved:
                    drawn[parameter] = case_value(device, parameter, value)
                lines.append(f"{cell} {side} {column} {entry_role} "
                             + " ".join(f"{drawn[name]:.8e}" for name in PARAMETERS))
            cell += 1
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block run at A, then every case read at A and at B on the same copy
    stacks, singles, _, devices = find_stacks(netlist.read_text())
    roles = blockrun.role_devices(stacks, singles, CHALLENGE_A)
    control = [*blockrun.control(devices, roles, vdd, CHALLENGE_A, GEOMETRY, with_unbalance=False),
               *case_lines(stacks, vdd)]
    text = "\n".join([blockrun.circuit(header, netlist, CHALLENGE_A, vdd).rstrip(), ".control",
                      "set num_threads=1", *control, "quit 0", ".endc", ".end", ""])
    figures = run_deck(text, folder, "known", blockrun.run_names(GEOMETRY) + case_names())

    # model prediction from the block run
    block = blockrun.printed((folder / "known.log").read_text(), GEOMETRY)
    parameters = blockrun.assemble(folder, header, netlist, roles, block, vdd, geometry=GEOMETRY,
                                   with_unbalance=False)
    parameter_file = folder / "model_params.txt"
    parameter_file.write_text(blockrun.parameter_text(
        parameters, "block run of a mismatch-free copy at A, its offset for every challenge, noise left out"))
    devices_path = folder / "model_devices.txt"
    devices_path.write_text(device_file(model_devices(stacks, singles), stacks))
    responses, margins = run_model(folder, parameter_file, [word for _, word in CHALLENGES], reads=1,
                                   devices=devices_path)

    # the model reads each case cell at the case's own challenge
    agreeing = 0
    cell = 0
    for index, (label, _) in enumerate(CHALLENGES):
        for name, *_ in CASES:
            split = figures[f"known_{label}_{name}"]
            resolved = abs(split) > RESOLVED * vdd
            model_response = int(responses[cell, index, 0])
            agreeing += int(resolved and model_response == int(split > 0))
            print(f"{label}_{name}_cell = {int(split > 0) if resolved else -1}")
            print(f"{label}_{name}_model = {model_response}")
            print(f"{label}_{name}_mf_mv = {margins[cell, index, 0] * 1e3:.4f}")
            print(f"{label}_{name}_split_mv = {split * 1e3:.2f}")
            cell += 1
    print(f"cases = {cell}")
    print(f"agreeing = {agreeing}")
    print(f"disagreeing = {cell - agreeing}")
    print(f"wf = {parameters.wf:.5f}")
    print(f"offset_a_mv = {parameters.offset * 1e3:.4f}")


if __name__ == "__main__":
    main()
