#!/usr/bin/env python3
# ==============================================================================
# make_row_load.py   Writes spice/row_load.spice
# ==============================================================================
"""Generator of the row_load netlist, which is regular enough to be written
by a script. Run it from anywhere; an optional argument names another output
folder (default: spice/ of this repository).

    python3 spice/generators/make_row_load.py [folder]
"""

from netlist import Netlist

N = Netlist(__file__, "row_load", "Unselected rows of the array, lumped per line")
a, title = N.add, N.title
def cap(name, n, c, cmt=""):
    line = f"{name:<11s} {n:<9s} {'VSS':<5s} cparasitic  C={c}"
    if cmt: line += f"   $ {cmt}"
    a(line)
a("")
a(".subckt row_load")
a("+ " + " ".join(f"BL{k}" for k in range(16)))
a("+ " + " ".join(f"BLB{k}" for k in range(16)))
a("+ " + " ".join(f"CG{k}" for k in range(16)))
a("+ " + " ".join(f"CB{k}" for k in range(16)))
a("+ VDD VSS")
a("")
a("* The 7 unselected rows sit pre-charged (Q = QB = VDD, PRE and WL low), so their")
a("* storage nodes are tied to VDD here. Each line keeps one kit device per row")
a("* group, with m set to the number of cells on it. Device sizes follow puf_cell.")
a("")
title("Bit lines")
for side in ("BL", "BLB"):
    for k in range(16):
        n = f"{side}{k}"
        N.mos(f"XMA_{n}", n, "VSS", "VDD", "n", 0.15, "7 access devices, off", l=1.0, m=7)
        cap(f"XCW_{n}", n, "9f", "90 um of bit line")
    a("")
title("Gated challenge trunks")
a("* Each trunk runs down the row ends to the row gates. Those of the 7")
a("* unselected rows see RSEL low, so only their input gates load the trunk.")
for k in range(16):
    N.mos(f"XMGP_CG{k}", "VDD", f"CG{k}", "VDD", "p", 0.30, "7 row-gate PMOS inputs", l=0.13, m=7)
    N.mos(f"XMGN_CG{k}", "VDD", f"CG{k}", f"cg_stack{k}", "n", 0.30, "7 row-gate NMOS inputs", l=0.13, m=7)
    cap(f"XCW_CG{k}", f"CG{k}", "10f", "100 um of trunk")
a("")
title("Complement challenge lines")
for k in range(16):
    N.mos(f"XMS_CB{k}", "VDD", f"CB{k}", f"cb_stack{k}", "p", 0.15, "112 challenge switches", l=0.13, m=112)
    N.mos(f"XMI_CB{k}", f"cb_stack{k}", "VDD", "VDD", "p", 0.15, "inverter PMOS, input high", l=0.13, m=112)
    cap(f"XCW_CB{k}", f"CB{k}", "200f", "1.3 mm of challenge line")
a("")
a(".ends row_load")
N.write()
