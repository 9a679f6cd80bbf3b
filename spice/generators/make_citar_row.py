#!/usr/bin/env python3
# ==============================================================================
# make_citar_row.py   Writes spice/citar_row.spice
# ==============================================================================
"""Generator of the citar_row netlist, which is regular enough to be written
by a script. Run it from anywhere; an optional argument names another output
folder (default: spice/ of this repository).

    python3 spice/generators/make_citar_row.py [folder]
"""

from netlist import Netlist

R16 = range(16)
N = Netlist(__file__, "citar_row", "Row 0 of the CITAR array with its periphery")
a, title = N.add, N.title
def join(prefix): return " ".join(f"{prefix}{k}" for k in R16)
a("")
a(".subckt citar_row")
a("+ " + join("CH"))
a("+ CEN A0 A1 A2 EVAL READ OE")
a("+ " + join("RESP"))
a("+ VDD VSS")
a("")
title("Challenge drivers")
for k in R16:
    a(f"XCHAL{k:<3d} CH{k:<3d} CEN  CG{k:<3d} CB{k:<3d} VDD VSS chal_driver")
a("")
a(f"{'XCCEN':<12s} {'CEN':<9s} VSS  cparasitic  C=32f    $ 320 um along the drivers")
a("")
title("Row decoder")
a("XDEC     A0 A1 A2 EVAL READ")
a("+        " + " ".join(f"PRE_IN{r}" for r in range(8)))
a("+        " + " ".join(f"WL{r}" for r in range(8)))
a("+        " + " ".join(f"RSEL{r}" for r in range(8)))
a("+        BLPRE_B VDD VSS row_decoder")
a("")
a("* unselected rows")
for r in range(1, 8):
    a(f"{'XCPRE_IN%d' % r:<12s} PRE_IN{r:<3d} VSS  cparasitic  C=18f    $ pre_tree root gate and route")
for r in range(1, 8):
    a(f"{'XCWL%d' % r:<12s} WL{r:<7d} VSS  cparasitic  C=120f   $ 32 access gates and wire")
for r in range(1, 8):
    a(f"{'XCRSEL%d' % r:<12s} RSEL{r:<5d} VSS  cparasitic  C=50f    $ 16 row-gate inputs and wire")
a("")
a("* control wires of row 0")
a(f"{'XCWL0':<12s} {'WL0':<9s} VSS  cparasitic  C=85f    $ wire, 120 fF with the cells' access gates")
a(f"{'XCBLPRE_B':<12s} {'BLPRE_B':<9s} VSS  cparasitic  C=40f    $ wire, 60 fF with the pre-charge gates")
a(f"{'XCOE':<12s} {'OE':<9s} VSS  cparasitic  C=32f    $ 320 um across the columns")
a("")
title("PRE tree of row 0")
a("* The decoder sits at the row end and the tree root at the row centre.")
a(f"{'XCPRE_A':<12s} {'PRE_IN0':<9s} VSS  cparasitic  C=8f     $ 160 um route, first half")
a(f"{'RPRE':<12s} {'PRE_IN0':<9s} {'pre_root':<9s} 80              $ wire estimate, 160 um")
a(f"{'XCPRE_B':<12s} {'pre_root':<9s} VSS  cparasitic  C=8f     $ 160 um route, second half")
a("XPRE0    pre_root")
a("+        " + join("PRE"))
a("+        VDD VSS pre_tree")
a("")
title("Challenge gate of row 0")
a("XGATE0   " + join("CG"))
a("+        RSEL0")
a("+        " + join("C"))
a("+        VDD VSS row_gate")
a(f"{'XCRSEL0':<12s} {'RSEL0':<9s} VSS  cparasitic  C=35f    $ 320 um along the gates")
for k in R16:
    a(f"{'XCWC%d' % k:<12s} C{k:<8d} VSS  cparasitic  C=32f    $ 320 um of row line")
a("")
title("Cells of row 0")
for j in R16:
    a(f"XCELL{j:<3d} BL{j} BLB{j} WL0 PRE{j}")
    a("+        " + join("C"))
    a("+        " + join("CB"))
    a("+        VDD VSS puf_cell")
a("")
title("Column read buffers")
for j in R16:
    a(f"XRB{j:<5d} BL{j:<3d} BLB{j:<3d} BLPRE_B OE RESP{j:<3d} VDD VSS read_buffer")
a("")
title("Rows 1 to 7")
a("XLOAD    " + join("BL"))
a("+        " + join("BLB"))
a("+        " + join("CG"))
a("+        " + join("CB"))
a("+        VDD VSS row_load")
a("")
a(".ends citar_row")
N.write()
