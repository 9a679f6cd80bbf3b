#!/usr/bin/env python3
# ==============================================================================
# matching.py   Wiring capacitance match of the extracted cell
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citar.offset import cell_capacitors, coupling_difference, matching


def main():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    capacitors = cell_capacitors(text)
    pre_coupling, q_excess, q_total, qb_total = matching(capacitors)
    print(f"pre_q_less_pre_qb_af = {pre_coupling * 1e18:.2f}")
    print(f"q_less_qb_af = {q_excess * 1e18:.2f}")
    print(f"q_wiring_ff = {q_total * 1e15:.4f}")
    print(f"qb_wiring_ff = {qb_total * 1e15:.4f}")
    print(f"vg_q_less_vg_qb_af = {coupling_difference(capacitors, 'vg') * 1e18:.2f}")


if __name__ == "__main__":
    main()
