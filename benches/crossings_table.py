#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py   Rows of the crossing runs, one table
# ==============================================================================
import csv
import sys
from pathlib import Path

BENCHES = ("cell", "offset", "sign", "row")


def rows(folder):
    """(row, worst, status) of one signoff sim run; table.md lists the rows in
    the order of their first value in values.csv."""
    with open(folder / "values.csv", newline="") as handle:
        names = list(dict.fromkeys(value["row"] for value in csv.DictReader(handle)))
    table = [line.strip().strip("|").split("|") for line in (folder / "table.md").read_text().splitlines()
             if line.startswith("|") and not line.startswith(("| Row", "|---"))]
    if len(table) != len(names) or any(len(cells) != 8 for cells in table):
        raise ValueError(f"{folder}: {len(names)} rows in values.csv against {len(table)} table lines")
    return [(name, f"{cells[2].strip()} {cells[3].strip()}".strip(), cells[7].strip())
            for name, cells in zip(names, table)]


def main(folder, corners):
    folder = Path(folder)
    print("| crossing | bench | row | worst | status |")
    print("|---|---|---|---|---|")
    missed = 0
    for corner in corners:
        for bench in BENCHES:
            run = folder / f"{corner}.{bench}" / "spec"
            if not run.is_dir():
                raise SystemExit(f"no run of {bench} at {corner} in {folder}")
            for row, value, status in rows(run):
                print(f"| {corner} | {bench} | {row} | {value} | {status} |")
                missed += status.startswith(("missed", "not measured"))
    print(f"\n{missed} rows missed or not measured")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: crossings_table.py FOLDER CORNER ...")
    main(sys.argv[1], sys.argv[2:])
