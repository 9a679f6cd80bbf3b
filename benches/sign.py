#!/usr/bin/env python3
# ==============================================================================
# sign.py   Sign, footer and history bench of puf_cell, mismatch off
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citar.finder import find_cell, flatten
from citar.sign import SIGN_CASES, history_ratio, measure_footer, measure_history, measure_signs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    cell = find_cell(text)

    # known signs, challenge A
    signs = measure_signs(folder, header, netlist, cell, vdd)
    for case in SIGN_CASES:
        print(f"{case.name} = {signs[case.name]:.0f}")
        print(f"{case.name}_split_mv = {signs[f'{case.name}_split_mv']:.1f}")

    # footer, every branch on
    print(f"vg_fraction = {measure_footer(folder, header, netlist, vdd):.5f}")

    # history shift of B, in MF
    history = measure_history(folder, header, netlist, cell, flatten(text), vdd)
    noise = history.noise * history.per_ampere
    print(f"history_trip_b_na = {history.trips['b'] * 1e9:.4f}")
    print(f"history_mv_per_na = {history.per_ampere * 1e-6:.5f}")
    print(f"history_wf = {-history.pmos / (history.nmos - history.pmos):.5f}")
    print(f"history_race_ns = {history.window * 1e9:.4f}")
    print(f"history_shift_a_mv = {history.shifts['a'] * 1e3:.4f}")
    print(f"history_shift_t0_mv = {history.shifts['t0'] * 1e3:.4f}")

    # noise_mv is an estimate from .noise at the balanced point, since the
    # devices are silent in a transient
    print(f"noise_bandwidth_ghz = {history.bandwidth * 1e-9:.4f}")
    print(f"noise_mv = {noise * 1e3:.4f}")
    print(f"history_ratio = {history_ratio(history.shifts, noise):.6f}")


if __name__ == "__main__":
    main()
