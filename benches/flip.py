#!/usr/bin/env python3
# ==============================================================================
# flip.py   Flip bench on the cell as listed, schematic or extracted
# ==============================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citar.finder import find_cell
from citar.spice import run_deck

FIGURES = ["flipped", "flip_a", "flip_b", "response_a", "response_b", "resolved", "mismatch_kept",
           "fall_cold_ps", "fall_hot_ps", "temperature_effect_ps"]


def flip_deck(body, header, netlist, device):
    if "PROBE_DEVICE" not in body:
        raise ValueError("the flip deck has no PROBE_DEVICE to fill in")
    title, rest = body.split("\n", 1)
    rest = rest.replace("$ROOT", str(ROOT)).replace("PROBE_DEVICE", device)
    return "\n".join([title, f".include {header}", f".include {netlist}", rest])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    columns, _, _ = find_cell(netlist.read_text())
    device = columns[("left", 0)]["inverter_nmos"].probe()
    text = flip_deck((ROOT / "benches/flip.sp").read_text(), os.environ["SIGNOFF_HEADER"], netlist, device)
    figures = run_deck(text, folder, "flip", FIGURES, timeout=1800)
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
