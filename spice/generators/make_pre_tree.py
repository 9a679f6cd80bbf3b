#!/usr/bin/env python3
# ==============================================================================
# make_pre_tree.py   Writes spice/pre_tree.spice
# ==============================================================================
"""Generator of the pre_tree netlist, which is regular enough to be written
by a script. Run it from anywhere; an optional argument names another output
folder (default: spice/ of this repository).

    python3 spice/generators/make_pre_tree.py [folder]
"""

from netlist import Netlist


# widths in um: leaf N, leaf P, branch N, branch P, root N, root P, root input N and P
wln, wlp, wbn, wbp, wrn, wrp = 1.1, 2.2, 1.2, 2.4, 2.0, 4.0
RAN, RAP = 0.3, 0.6
N = Netlist(__file__, "pre_tree", "PRE buffer tree, one root to 16 leaves")
a, title, dev = N.add, N.title, N.mos
a("")
a(".subckt pre_tree IN " + " ".join(f"P{k}" for k in range(16)) + " VDD VSS")
a("")
a("* Every path from IN to a leaf has the same buffers and the same 150 um of")
a("* thin metal, so the 16 PRE edges arrive together. The wire estimates assume")
a("* 0.5 ohm/um and 0.1 fF/um, with half of each segment's capacitance at either end.")
a("")
title("Root buffer at the row centre")
dev("XMP_ROOTA", "root_b", "IN", "VDD", "p", RAP, "small load on PRE_IN")
dev("XMN_ROOTA", "root_b", "IN", "VSS", "n", RAN, "small load on PRE_IN")
dev("XMP_ROOTB", "trunk", "root_b", "VDD", "p", wrp, "4 branch gates and 320 um")
dev("XMN_ROOTB", "trunk", "root_b", "VSS", "n", wrn, "4 branch gates and 320 um")
def seg(lev, i, p, q, length):
    r = length*0.5; c = length*0.1
    a(f"{'XCW%dA_%d' % (lev, i):<12s} {p:<8s} {'VSS':<8s} cparasitic  C={c/2:g}f")
    a(f"{'RW%d_%d' % (lev, i):<12s} {p:<8s} {q:<8s} {r:<4g}  $ wire estimate")
    a(f"{'XCW%dB_%d' % (lev, i):<12s} {q:<8s} {'VSS':<8s} cparasitic  C={c/2:g}f")
a("")
title("Trunk wire, levels 1 and 2")
a("* level 1, 80 um")
for i in range(2): seg(1, i, "trunk", f"n1_{i}", 80)
a("")
a("* level 2, 40 um")
for i in range(4): seg(2, i, f"n1_{i//2}", f"n2_{i}", 40)
a("")
title("Branch inverters")
for i in range(4):
    dev(f"XMP_BRANCH{i}", f"branch{i}", f"n2_{i}", "VDD", "p", wbp, "4 leaf gates and 80 um")
    dev(f"XMN_BRANCH{i}", f"branch{i}", f"n2_{i}", "VSS", "n", wbn, "4 leaf gates and 80 um")
a("")
title("Branch wire, levels 3 and 4")
a("* level 3, 20 um")
for i in range(8): seg(3, i, f"branch{i//2}", f"n3_{i}", 20)
a("")
a("* level 4, 10 um")
for i in range(16): seg(4, i, f"n3_{i//2}", f"leaf{i}", 10)
a("")
title("Leaf inverters, one per cell")
for k in range(16):
    dev(f"XMP_LEAF{k}", f"P{k}", f"leaf{k}", "VDD", "p", wlp, "150 ps on 20 fF at ss_cold")
    dev(f"XMN_LEAF{k}", f"P{k}", f"leaf{k}", "VSS", "n", wln, "150 ps on 20 fF at ss_cold")
a("")
a(".ends pre_tree")
N.write()
