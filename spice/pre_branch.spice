* ==============================================================================
* pre_branch.spice   PRE tree branch, one buffer to four leaves
* ==============================================================================

.subckt pre_branch IN P0 P1 P2 P3 VDD VSS

XBRANCH  IN      branch  VDD VSS  inverter  wp=2.40u  wn=1.20u   $ 4 leaf gates and 80 um

* level 3
XW3_0    branch  n3_0    VSS  wire  length=20
XW3_1    branch  n3_1    VSS  wire  length=20

* level 4
XW4_0    n3_0    leaf0   VSS  wire  length=10
XW4_1    n3_0    leaf1   VSS  wire  length=10
XW4_2    n3_1    leaf2   VSS  wire  length=10
XW4_3    n3_1    leaf3   VSS  wire  length=10

* leaves, one per cell
XLEAF0   leaf0   P0      VDD VSS  inverter  wp=2.20u  wn=1.10u   $ 150 ps on 20 fF at ss_cold
XLEAF1   leaf1   P1      VDD VSS  inverter  wp=2.20u  wn=1.10u
XLEAF2   leaf2   P2      VDD VSS  inverter  wp=2.20u  wn=1.10u
XLEAF3   leaf3   P3      VDD VSS  inverter  wp=2.20u  wn=1.10u

.ends pre_branch
