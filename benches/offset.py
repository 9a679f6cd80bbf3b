#!/usr/bin/env python3
# ==============================================================================
# offset.py   Offset bench of puf_cell, mismatch off
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from citar.challenges import CHALLENGE_A, CHALLENGE_B
from citar.finder import find_cell
from citar.offset import PRE_AT, measure_challenge, offset_sigma, worst_ratio
from citar.spice import kit_mismatch

CHALLENGES = {"a": CHALLENGE_A, "b": CHALLENGE_B}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cell = find_cell(netlist.read_text())
    table = kit_mismatch()

    # trip current and sigma, each challenge
    trips, sigmas = {}, {}
    for name, challenge in CHALLENGES.items():
        trip, probe_list, sensitivities, figures = measure_challenge(folder, header, netlist, cell, challenge, vdd)
        trips[name] = trip
        sigmas[name] = offset_sigma(sensitivities, probe_list, table)
        print(f"trip_{name}_na = {trip * 1e9:.4f}")
        print(f"sigma_{name}_na = {sigmas[name] * 1e9:.4f}")
        print(f"ratio_{name} = {abs(trip) / sigmas[name]:.5f}")
        print(f"probe_{name}_ns = {(figures['t_probe'] - PRE_AT) * 1e9:.4f}")
        for probe in probe_list:
            per_threshold, per_factor = sensitivities[probe.name]
            print(f"weight_{name}_{probe.role}_{probe.side}_na_per_mv = {per_threshold * 1e9 * 1e-3:.5f}")
            print(f"weight_{name}_{probe.role}_{probe.side}_na_per_pct = {per_factor * 1e9 * 1e-2:.5f}")
    print(f"ratio = {worst_ratio(trips, sigmas):.5f}")


if __name__ == "__main__":
    main()
