* ==============================================================================
* pre_tree.spice   PRE buffer tree, one root to 16 leaves
* ==============================================================================

.subckt pre_tree IN P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 VDD VSS

* Every path from IN to a leaf has the same buffers and the same 150 um of
* thin metal, so the 16 PRE edges arrive together.

* ------------------------------------------------------------------------------
* Root buffer at the row centre
* ------------------------------------------------------------------------------
XROOT_B  IN      root_b  VDD VSS  inverter  wp=0.60u  wn=0.30u   $ small load on PRE_IN
XROOT    root_b  trunk   VDD VSS  inverter  wp=4.00u  wn=2.00u   $ 4 branch gates and 320 um

* ------------------------------------------------------------------------------
* Trunk wire
* ------------------------------------------------------------------------------
* level 1
XW1_0    trunk   n1_0    VSS  wire  length=80
XW1_1    trunk   n1_1    VSS  wire  length=80

* level 2
XW2_0    n1_0    n2_0    VSS  wire  length=40
XW2_1    n1_0    n2_1    VSS  wire  length=40
XW2_2    n1_1    n2_2    VSS  wire  length=40
XW2_3    n1_1    n2_3    VSS  wire  length=40

* ------------------------------------------------------------------------------
* Branches
* ------------------------------------------------------------------------------
XBRANCH0  n2_0  P0  P1  P2  P3   VDD VSS  pre_branch
XBRANCH1  n2_1  P4  P5  P6  P7   VDD VSS  pre_branch
XBRANCH2  n2_2  P8  P9  P10 P11  VDD VSS  pre_branch
XBRANCH3  n2_3  P12 P13 P14 P15  VDD VSS  pre_branch

.ends pre_tree
