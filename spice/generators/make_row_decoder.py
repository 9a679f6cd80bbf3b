#!/usr/bin/env python3
# ==============================================================================
# make_row_decoder.py   Writes spice/row_decoder.spice
# ==============================================================================
"""Generator of the row_decoder netlist, which is regular enough to be written
by a script. Run it from anywhere; an optional argument names another output
folder (default: spice/ of this repository).

    python3 spice/generators/make_row_decoder.py [folder]
"""

from netlist import Netlist


p = dict(wl_n=1.7, wl_p=3.4, bl_n=0.8, bl_p=1.6, dl=0.8, ndelay=4, pre_n=0.5, pre_p=1.0)
N = Netlist(__file__, "row_decoder", "Row select, word lines and bit-line pre-charge control")
a, title, dev = N.add, N.title, N.mos
def inv(tag, out_, in_, wn, wp, cmt="", l=0.13):
    dev(f"XMP_{tag}", out_, in_, "VDD", "p", wp, cmt, l)
    dev(f"XMN_{tag}", out_, in_, "VSS", "n", wn, cmt, l)
def nand2(tag, out_, a_, b_, wn, wp, cmt=""):
    dev(f"XMP_{tag}A", out_, a_, "VDD", "p", wp, cmt)
    dev(f"XMP_{tag}B", out_, b_, "VDD", "p", wp, cmt)
    dev(f"XMN_{tag}A", out_, a_, f"{tag.lower()}_s", "n", wn, cmt)
    dev(f"XMN_{tag}B", f"{tag.lower()}_s", b_, "VSS", "n", wn, cmt)

a("")
a(".subckt row_decoder A0 A1 A2 EVAL READ")
a("+ " + " ".join(f"PRE_IN{r}" for r in range(8)))
a("+ " + " ".join(f"WL{r}" for r in range(8)))
a("+ " + " ".join(f"RSEL{r}" for r in range(8)))
a("+ BLPRE_B VDD VSS")
a("")
title("Input buffers")
for k in range(3):
    inv(f"ADDR_B{k}", f"addr_b{k}", f"A{k}", 0.30, 0.60, "4 NAND3 gates")
    inv(f"ADDR{k}", f"addr{k}", f"addr_b{k}", 0.30, 0.60, "4 NAND3 gates")
inv("EVAL_B", "eval_b", "EVAL", 0.15, 0.30, "one gate")
inv("EVAL", "eval", "eval_b", 0.40, 0.80, "8 NAND2 gates")
inv("READ_B", "read_b", "READ", 0.15, 0.30, "one gate")
inv("READ", "read", "read_b", 0.30, 0.60, "3 gates")
a("")
title("Read timing")
a("* WL must not rise while the column pre-charge is still on, and the pre-charge")
a("* must not return while WL is high. A slow copy of READ is ANDed into WL and")
a("* ORed into BLPRE_B, so WL rises late and falls early, and BLPRE_B the reverse.")
n = int(p["ndelay"])
prev = "read"
for i in range(n):
    nxt = "read_late" if i == n-1 else f"delay{i+1}"
    inv(f"DELAY{i+1}", nxt, prev, 0.15, 0.30, "long L for delay", p["dl"])
    prev = nxt
a("")
a("* word line enable")
nand2("WLEN", "wl_en_b", "read", "read_late", 0.30, 0.30, "one inverter")
inv("WLEN", "wl_en", "wl_en_b", 0.40, 0.80, "8 NAND2 gates")
a("")
a("* column pre-charge release")
dev("XMP_BLPREA", "blpre_s", "read", "VDD", "p", 0.60, "series pair")
dev("XMP_BLPREB", "blpre", "read_late", "blpre_s", "p", 0.60, "series pair")
dev("XMN_BLPREA", "blpre", "read", "VSS", "n", 0.30, "releases on READ")
dev("XMN_BLPREB", "blpre", "read_late", "VSS", "n", 0.15, "holds release after READ")
inv("BLPRE_B", "BLPRE_B", "blpre", p["bl_n"], p["bl_p"], "32 pre-charge gates and wire, 60 fF")
for r in range(8):
    lits = [f"addr{k}" if (r >> k) & 1 else f"addr_b{k}" for k in range(3)]
    a("")
    title(f"Row {r}")
    for k in range(3):
        dev(f"XMP_ROW{r}_{k}", f"row_b{r}", lits[k], "VDD", "p", 0.30, "drives one inverter")
    dev(f"XMN_ROW{r}_2", f"row_b{r}", lits[2], f"row{r}_s2", "n", 0.30, "3-high stack")
    dev(f"XMN_ROW{r}_1", f"row{r}_s2", lits[1], f"row{r}_s1", "n", 0.30, "3-high stack")
    dev(f"XMN_ROW{r}_0", f"row{r}_s1", lits[0], "VSS", "n", 0.30, "3-high stack")
    inv(f"ROW{r}", f"row{r}", f"row_b{r}", 0.30, 0.60, "2 NAND2 gates")
    inv(f"RSEL{r}", f"RSEL{r}", f"row_b{r}", 0.60, 1.20, "16 row-gate inputs and 320 um")
    a("")
    nand2(f"PRE{r}", f"pre_b{r}", "eval", f"row{r}", 0.30, 0.30, "drives PRE_IN inverter")
    inv(f"PRE{r}", f"PRE_IN{r}", f"pre_b{r}", p["pre_n"], p["pre_p"], "pre_tree root and route")
    a("")
    nand2(f"WL{r}", f"wl_b{r}", "wl_en", f"row{r}", 0.80, 0.80, "drives WL inverter")
    inv(f"WL{r}", f"WL{r}", f"wl_b{r}", p["wl_n"], p["wl_p"], "0.5 ns on 120 fF at ss_cold")
a("")
a(".ends row_decoder")
N.write()
