#!/usr/bin/env python3
# ==============================================================================
# make_row_gate.py   Writes spice/row_gate.spice
# ==============================================================================
"""Generator of the row_gate netlist, which is regular enough to be written
by a script. Run it from anywhere; an optional argument names another output
folder (default: spice/ of this repository).

    python3 spice/generators/make_row_gate.py [folder]
"""

from netlist import Netlist

N = Netlist(__file__, "row_gate", "Per-row gate of the true challenge lines")
a, title, dev = N.add, N.title, N.mos


a("")
a(".subckt row_gate")
a("+ " + " ".join(f"CG{k}" for k in range(16)))
a("+ RSEL")
a("+ " + " ".join(f"C{k}" for k in range(16)))
a("+ VDD VSS")
a("")
a("* C = CG and RSEL. The true lines of an unselected row stay low, so reads of")
a("* other rows do not pump its stack nodes and virtual ground, whose footer is off.")
for k in range(16):
    a("")
    title(f"Bit {k}")
    dev(f"XMP_NA{k}", f"cn{k}", f"CG{k}", "VDD", "p", 0.30, "one output gate")
    dev(f"XMP_NB{k}", f"cn{k}", "RSEL", "VDD", "p", 0.30, "one output gate")
    dev(f"XMN_NA{k}", f"cn{k}", f"CG{k}", f"cs{k}", "n", 0.30, "two in series")
    dev(f"XMN_NB{k}", f"cs{k}", "RSEL", "VSS", "n", 0.30, "two in series")
    dev(f"XMP_C{k}", f"C{k}", f"cn{k}", "VDD", "p", 0.80, "16 cell gates and 320 um, 0.3 ns")
    dev(f"XMN_C{k}", f"C{k}", f"cn{k}", "VSS", "n", 0.40, "16 cell gates and 320 um, 0.3 ns")
a("")
a(".ends row_gate")
N.write()
