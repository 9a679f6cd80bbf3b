* ==============================================================================
* row_load.spice   Unselected rows of the array, lumped per line
* ==============================================================================

.subckt row_load
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+ VDD VSS

* The 7 unselected rows sit pre-charged (Q = QB = VDD, PRE and WL low), so their
* storage nodes are tied to VDD here. Each line keeps one kit device per row
* group, with m set to the number of cells on it. Device sizes follow puf_cell.

* ------------------------------------------------------------------------------
* Bit lines
* ------------------------------------------------------------------------------
XMA_BL0     BL0       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL0     BL0       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL1     BL1       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL1     BL1       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL2     BL2       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL2     BL2       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL3     BL3       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL3     BL3       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL4     BL4       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL4     BL4       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL5     BL5       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL5     BL5       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL6     BL6       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL6     BL6       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL7     BL7       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL7     BL7       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL8     BL8       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL8     BL8       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL9     BL9       VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL9     BL9       VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL10    BL10      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL10    BL10      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL11    BL11      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL11    BL11      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL12    BL12      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL12    BL12      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL13    BL13      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL13    BL13      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL14    BL14      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL14    BL14      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BL15    BL15      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BL15    BL15      VSS   cparasitic  C=9f   $ 90 um of bit line

XMA_BLB0    BLB0      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB0    BLB0      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB1    BLB1      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB1    BLB1      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB2    BLB2      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB2    BLB2      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB3    BLB3      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB3    BLB3      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB4    BLB4      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB4    BLB4      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB5    BLB5      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB5    BLB5      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB6    BLB6      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB6    BLB6      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB7    BLB7      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB7    BLB7      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB8    BLB8      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB8    BLB8      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB9    BLB9      VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB9    BLB9      VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB10   BLB10     VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB10   BLB10     VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB11   BLB11     VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB11   BLB11     VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB12   BLB12     VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB12   BLB12     VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB13   BLB13     VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB13   BLB13     VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB14   BLB14     VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB14   BLB14     VSS   cparasitic  C=9f   $ 90 um of bit line
XMA_BLB15   BLB15     VSS   VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7   $ 7 access devices, off
XCW_BLB15   BLB15     VSS   cparasitic  C=9f   $ 90 um of bit line

* ------------------------------------------------------------------------------
* True challenge lines
* ------------------------------------------------------------------------------
* A rising C line charges the switch-to-inverter stack nodes from Q. The
* virtual ground below them floats because the footers are off.
XMS_C0      VDD       C0    c_stack0  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C0      c_stack0  VDD   c_vg0     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C0      c_vg0     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C0      C0        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C1      VDD       C1    c_stack1  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C1      c_stack1  VDD   c_vg1     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C1      c_vg1     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C1      C1        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C2      VDD       C2    c_stack2  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C2      c_stack2  VDD   c_vg2     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C2      c_vg2     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C2      C2        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C3      VDD       C3    c_stack3  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C3      c_stack3  VDD   c_vg3     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C3      c_vg3     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C3      C3        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C4      VDD       C4    c_stack4  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C4      c_stack4  VDD   c_vg4     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C4      c_vg4     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C4      C4        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C5      VDD       C5    c_stack5  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C5      c_stack5  VDD   c_vg5     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C5      c_vg5     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C5      C5        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C6      VDD       C6    c_stack6  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C6      c_stack6  VDD   c_vg6     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C6      c_vg6     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C6      C6        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C7      VDD       C7    c_stack7  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C7      c_stack7  VDD   c_vg7     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C7      c_vg7     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C7      C7        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C8      VDD       C8    c_stack8  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C8      c_stack8  VDD   c_vg8     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C8      c_vg8     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C8      C8        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C9      VDD       C9    c_stack9  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C9      c_stack9  VDD   c_vg9     VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C9      c_vg9     VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C9      C9        VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C10     VDD       C10   c_stack10 VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C10     c_stack10 VDD   c_vg10    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C10     c_vg10    VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C10     C10       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C11     VDD       C11   c_stack11 VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C11     c_stack11 VDD   c_vg11    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C11     c_vg11    VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C11     C11       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C12     VDD       C12   c_stack12 VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C12     c_stack12 VDD   c_vg12    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C12     c_vg12    VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C12     C12       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C13     VDD       C13   c_stack13 VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C13     c_stack13 VDD   c_vg13    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C13     c_vg13    VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C13     C13       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C14     VDD       C14   c_stack14 VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C14     c_stack14 VDD   c_vg14    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C14     c_vg14    VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C14     C14       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_C15     VDD       C15   c_stack15 VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_C15     c_stack15 VDD   c_vg15    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter NMOS, input high
XMF_C15     c_vg15    VSS   VSS       VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=112   $ footers, PRE low
XCW_C15     C15       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line

* ------------------------------------------------------------------------------
* Complement challenge lines
* ------------------------------------------------------------------------------
XMS_CB0     VDD       CB0   cb_stack0 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB0     cb_stack0 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB0     CB0       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB1     VDD       CB1   cb_stack1 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB1     cb_stack1 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB1     CB1       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB2     VDD       CB2   cb_stack2 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB2     cb_stack2 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB2     CB2       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB3     VDD       CB3   cb_stack3 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB3     cb_stack3 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB3     CB3       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB4     VDD       CB4   cb_stack4 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB4     cb_stack4 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB4     CB4       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB5     VDD       CB5   cb_stack5 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB5     cb_stack5 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB5     CB5       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB6     VDD       CB6   cb_stack6 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB6     cb_stack6 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB6     CB6       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB7     VDD       CB7   cb_stack7 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB7     cb_stack7 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB7     CB7       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB8     VDD       CB8   cb_stack8 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB8     cb_stack8 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB8     CB8       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB9     VDD       CB9   cb_stack9 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB9     cb_stack9 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB9     CB9       VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB10    VDD       CB10  cb_stack10 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB10    cb_stack10 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB10    CB10      VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB11    VDD       CB11  cb_stack11 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB11    cb_stack11 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB11    CB11      VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB12    VDD       CB12  cb_stack12 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB12    cb_stack12 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB12    CB12      VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB13    VDD       CB13  cb_stack13 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB13    cb_stack13 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB13    CB13      VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB14    VDD       CB14  cb_stack14 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB14    cb_stack14 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB14    CB14      VSS   cparasitic  C=200f   $ 1.3 mm of challenge line
XMS_CB15    VDD       CB15  cb_stack15 VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB15    cb_stack15 VDD   VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB15    CB15      VSS   cparasitic  C=200f   $ 1.3 mm of challenge line

.ends row_load
