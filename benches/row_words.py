#!/usr/bin/env python3
# ==============================================================================
# row_words.py   Responses captured by the row bench, as words
# ==============================================================================
import re
import sys
from pathlib import Path

READS = [("response_a_word", "A", 0x0F0F), ("response_b_word", "B", 0x0FF0),
         ("response_0180_word", "0x0180", 0x0180), ("response_0101_word", "0x0101", 0x0101)]


def words(log_text):
    found = {}
    for name, _, _ in READS:
        match = re.search(rf"^{name} = (\d+)\s*$", log_text, re.MULTILINE)
        if not match:
            raise ValueError(f"the row bench printed no {name}")
        value = int(match.group(1))
        if not 0 <= value <= 0xFFFF:
            raise ValueError(f"{name} = {value} is not a 16-bit word")
        found[name] = value
    return found


def main(folder):
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"no row bench runs in {folder}")
    for run in runs:
        found = words((run / "run.log").read_text())
        corner, sample = run.name.rsplit("_sample_", 1)
        for name, label, challenge in READS:
            print(f"{corner} instance {sample}  response to {label:<6s} (0x{challenge:04X}) = 0x{found[name]:04X}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: row_words.py FOLDER")
    main(sys.argv[1])
