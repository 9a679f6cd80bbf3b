* ==============================================================================
* pre_tree.spice   PRE buffer tree, one root to 16 leaves
* ==============================================================================

.subckt pre_tree IN P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 VDD VSS

* Every path from IN to a leaf has the same buffers and the same 150 um of
* thin metal, so the 16 PRE edges arrive together. The wire estimates assume
* 0.5 ohm/um and 0.1 fF/um, with half of each segment's capacitance at either end.

* ------------------------------------------------------------------------------
* Root buffer at the row centre
* ------------------------------------------------------------------------------
XMP_ROOTA    root_b   IN       VDD  VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ small load on PRE_IN
XMN_ROOTA    root_b   IN       VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ small load on PRE_IN
XMP_ROOTB    trunk    root_b   VDD  VDD  sg13_lv_pmos  w=4.00u  l=0.13u  ng=1  m=1   $ 4 branch gates and 320 um
XMN_ROOTB    trunk    root_b   VSS  VSS  sg13_lv_nmos  w=2.00u  l=0.13u  ng=1  m=1   $ 4 branch gates and 320 um

* ------------------------------------------------------------------------------
* Trunk wire, levels 1 and 2
* ------------------------------------------------------------------------------
* level 1, 80 um
XCW1A_0      trunk    VSS      cparasitic  C=4f
RW1_0        trunk    n1_0     40    $ wire estimate
XCW1B_0      n1_0     VSS      cparasitic  C=4f
XCW1A_1      trunk    VSS      cparasitic  C=4f
RW1_1        trunk    n1_1     40    $ wire estimate
XCW1B_1      n1_1     VSS      cparasitic  C=4f

* level 2, 40 um
XCW2A_0      n1_0     VSS      cparasitic  C=2f
RW2_0        n1_0     n2_0     20    $ wire estimate
XCW2B_0      n2_0     VSS      cparasitic  C=2f
XCW2A_1      n1_0     VSS      cparasitic  C=2f
RW2_1        n1_0     n2_1     20    $ wire estimate
XCW2B_1      n2_1     VSS      cparasitic  C=2f
XCW2A_2      n1_1     VSS      cparasitic  C=2f
RW2_2        n1_1     n2_2     20    $ wire estimate
XCW2B_2      n2_2     VSS      cparasitic  C=2f
XCW2A_3      n1_1     VSS      cparasitic  C=2f
RW2_3        n1_1     n2_3     20    $ wire estimate
XCW2B_3      n2_3     VSS      cparasitic  C=2f

* ------------------------------------------------------------------------------
* Branch inverters
* ------------------------------------------------------------------------------
XMP_BRANCH0  branch0  n2_0     VDD  VDD  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMN_BRANCH0  branch0  n2_0     VSS  VSS  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMP_BRANCH1  branch1  n2_1     VDD  VDD  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMN_BRANCH1  branch1  n2_1     VSS  VSS  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMP_BRANCH2  branch2  n2_2     VDD  VDD  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMN_BRANCH2  branch2  n2_2     VSS  VSS  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMP_BRANCH3  branch3  n2_3     VDD  VDD  sg13_lv_pmos  w=2.40u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um
XMN_BRANCH3  branch3  n2_3     VSS  VSS  sg13_lv_nmos  w=1.20u  l=0.13u  ng=1  m=1   $ 4 leaf gates and 80 um

* ------------------------------------------------------------------------------
* Branch wire, levels 3 and 4
* ------------------------------------------------------------------------------
* level 3, 20 um
XCW3A_0      branch0  VSS      cparasitic  C=1f
RW3_0        branch0  n3_0     10    $ wire estimate
XCW3B_0      n3_0     VSS      cparasitic  C=1f
XCW3A_1      branch0  VSS      cparasitic  C=1f
RW3_1        branch0  n3_1     10    $ wire estimate
XCW3B_1      n3_1     VSS      cparasitic  C=1f
XCW3A_2      branch1  VSS      cparasitic  C=1f
RW3_2        branch1  n3_2     10    $ wire estimate
XCW3B_2      n3_2     VSS      cparasitic  C=1f
XCW3A_3      branch1  VSS      cparasitic  C=1f
RW3_3        branch1  n3_3     10    $ wire estimate
XCW3B_3      n3_3     VSS      cparasitic  C=1f
XCW3A_4      branch2  VSS      cparasitic  C=1f
RW3_4        branch2  n3_4     10    $ wire estimate
XCW3B_4      n3_4     VSS      cparasitic  C=1f
XCW3A_5      branch2  VSS      cparasitic  C=1f
RW3_5        branch2  n3_5     10    $ wire estimate
XCW3B_5      n3_5     VSS      cparasitic  C=1f
XCW3A_6      branch3  VSS      cparasitic  C=1f
RW3_6        branch3  n3_6     10    $ wire estimate
XCW3B_6      n3_6     VSS      cparasitic  C=1f
XCW3A_7      branch3  VSS      cparasitic  C=1f
RW3_7        branch3  n3_7     10    $ wire estimate
XCW3B_7      n3_7     VSS      cparasitic  C=1f

* level 4, 10 um
XCW4A_0      n3_0     VSS      cparasitic  C=0.5f
RW4_0        n3_0     leaf0    5     $ wire estimate
XCW4B_0      leaf0    VSS      cparasitic  C=0.5f
XCW4A_1      n3_0     VSS      cparasitic  C=0.5f
RW4_1        n3_0     leaf1    5     $ wire estimate
XCW4B_1      leaf1    VSS      cparasitic  C=0.5f
XCW4A_2      n3_1     VSS      cparasitic  C=0.5f
RW4_2        n3_1     leaf2    5     $ wire estimate
XCW4B_2      leaf2    VSS      cparasitic  C=0.5f
XCW4A_3      n3_1     VSS      cparasitic  C=0.5f
RW4_3        n3_1     leaf3    5     $ wire estimate
XCW4B_3      leaf3    VSS      cparasitic  C=0.5f
XCW4A_4      n3_2     VSS      cparasitic  C=0.5f
RW4_4        n3_2     leaf4    5     $ wire estimate
XCW4B_4      leaf4    VSS      cparasitic  C=0.5f
XCW4A_5      n3_2     VSS      cparasitic  C=0.5f
RW4_5        n3_2     leaf5    5     $ wire estimate
XCW4B_5      leaf5    VSS      cparasitic  C=0.5f
XCW4A_6      n3_3     VSS      cparasitic  C=0.5f
RW4_6        n3_3     leaf6    5     $ wire estimate
XCW4B_6      leaf6    VSS      cparasitic  C=0.5f
XCW4A_7      n3_3     VSS      cparasitic  C=0.5f
RW4_7        n3_3     leaf7    5     $ wire estimate
XCW4B_7      leaf7    VSS      cparasitic  C=0.5f
XCW4A_8      n3_4     VSS      cparasitic  C=0.5f
RW4_8        n3_4     leaf8    5     $ wire estimate
XCW4B_8      leaf8    VSS      cparasitic  C=0.5f
XCW4A_9      n3_4     VSS      cparasitic  C=0.5f
RW4_9        n3_4     leaf9    5     $ wire estimate
XCW4B_9      leaf9    VSS      cparasitic  C=0.5f
XCW4A_10     n3_5     VSS      cparasitic  C=0.5f
RW4_10       n3_5     leaf10   5     $ wire estimate
XCW4B_10     leaf10   VSS      cparasitic  C=0.5f
XCW4A_11     n3_5     VSS      cparasitic  C=0.5f
RW4_11       n3_5     leaf11   5     $ wire estimate
XCW4B_11     leaf11   VSS      cparasitic  C=0.5f
XCW4A_12     n3_6     VSS      cparasitic  C=0.5f
RW4_12       n3_6     leaf12   5     $ wire estimate
XCW4B_12     leaf12   VSS      cparasitic  C=0.5f
XCW4A_13     n3_6     VSS      cparasitic  C=0.5f
RW4_13       n3_6     leaf13   5     $ wire estimate
XCW4B_13     leaf13   VSS      cparasitic  C=0.5f
XCW4A_14     n3_7     VSS      cparasitic  C=0.5f
RW4_14       n3_7     leaf14   5     $ wire estimate
XCW4B_14     leaf14   VSS      cparasitic  C=0.5f
XCW4A_15     n3_7     VSS      cparasitic  C=0.5f
RW4_15       n3_7     leaf15   5     $ wire estimate
XCW4B_15     leaf15   VSS      cparasitic  C=0.5f

* ------------------------------------------------------------------------------
* Leaf inverters, one per cell
* ------------------------------------------------------------------------------
XMP_LEAF0    P0       leaf0    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF0    P0       leaf0    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF1    P1       leaf1    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF1    P1       leaf1    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF2    P2       leaf2    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF2    P2       leaf2    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF3    P3       leaf3    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF3    P3       leaf3    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF4    P4       leaf4    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF4    P4       leaf4    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF5    P5       leaf5    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF5    P5       leaf5    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF6    P6       leaf6    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF6    P6       leaf6    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF7    P7       leaf7    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF7    P7       leaf7    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF8    P8       leaf8    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF8    P8       leaf8    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF9    P9       leaf9    VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF9    P9       leaf9    VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF10   P10      leaf10   VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF10   P10      leaf10   VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF11   P11      leaf11   VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF11   P11      leaf11   VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF12   P12      leaf12   VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF12   P12      leaf12   VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF13   P13      leaf13   VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF13   P13      leaf13   VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF14   P14      leaf14   VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF14   P14      leaf14   VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMP_LEAF15   P15      leaf15   VDD  VDD  sg13_lv_pmos  w=2.20u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold
XMN_LEAF15   P15      leaf15   VSS  VSS  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1  m=1   $ 150 ps on 20 fF at ss_cold

.ends pre_tree
