* ==============================================================================
* citar_row.spice   Row 0 of the CITAR array with its periphery
* ==============================================================================

.subckt citar_row
+ CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 CH8 CH9 CH10 CH11 CH12 CH13 CH14 CH15
+ CEN A0 A1 A2 EVAL READ OE
+ RESP0 RESP1 RESP2 RESP3 RESP4 RESP5 RESP6 RESP7 RESP8 RESP9 RESP10 RESP11 RESP12 RESP13 RESP14 RESP15
+ VDD VSS

* ------------------------------------------------------------------------------
* Challenge drivers
* ------------------------------------------------------------------------------
XCHAL0   CH0   CEN  C0   CB0   VDD VSS chal_driver
XCHAL1   CH1   CEN  C1   CB1   VDD VSS chal_driver
XCHAL2   CH2   CEN  C2   CB2   VDD VSS chal_driver
XCHAL3   CH3   CEN  C3   CB3   VDD VSS chal_driver
XCHAL4   CH4   CEN  C4   CB4   VDD VSS chal_driver
XCHAL5   CH5   CEN  C5   CB5   VDD VSS chal_driver
XCHAL6   CH6   CEN  C6   CB6   VDD VSS chal_driver
XCHAL7   CH7   CEN  C7   CB7   VDD VSS chal_driver
XCHAL8   CH8   CEN  C8   CB8   VDD VSS chal_driver
XCHAL9   CH9   CEN  C9   CB9   VDD VSS chal_driver
XCHAL10  CH10  CEN  C10  CB10  VDD VSS chal_driver
XCHAL11  CH11  CEN  C11  CB11  VDD VSS chal_driver
XCHAL12  CH12  CEN  C12  CB12  VDD VSS chal_driver
XCHAL13  CH13  CEN  C13  CB13  VDD VSS chal_driver
XCHAL14  CH14  CEN  C14  CB14  VDD VSS chal_driver
XCHAL15  CH15  CEN  C15  CB15  VDD VSS chal_driver

XCCEN        CEN       VSS  cparasitic  C=32f    $ 320 um along the drivers

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
XDEC     A0 A1 A2 EVAL READ
+        PRE_IN0 PRE_IN1 PRE_IN2 PRE_IN3 PRE_IN4 PRE_IN5 PRE_IN6 PRE_IN7
+        WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+        BLPRE_B VDD VSS row_decoder

* unselected rows
XCPRE_IN1    PRE_IN1   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN2    PRE_IN2   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN3    PRE_IN3   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN4    PRE_IN4   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN5    PRE_IN5   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN6    PRE_IN6   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN7    PRE_IN7   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCWL1        WL1       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL2        WL2       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL3        WL3       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL4        WL4       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL5        WL5       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL6        WL6       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL7        WL7       VSS  cparasitic  C=120f   $ 32 access gates and wire

* control wires of row 0
XCWL0        WL0       VSS  cparasitic  C=85f    $ wire, 120 fF with the cells' access gates
XCBLPRE_B    BLPRE_B   VSS  cparasitic  C=40f    $ wire, 60 fF with the pre-charge gates
XCOE         OE        VSS  cparasitic  C=32f    $ 320 um across the columns

* ------------------------------------------------------------------------------
* PRE tree of row 0
* ------------------------------------------------------------------------------
* The decoder sits at the row end and the tree root at the row centre.
XCPRE_A      PRE_IN0   VSS  cparasitic  C=8f     $ 160 um route, first half
RPRE         PRE_IN0   pre_root  80              $ wire estimate, 160 um
XCPRE_B      pre_root  VSS  cparasitic  C=8f     $ 160 um route, second half
XPRE0    pre_root
+        PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7 PRE8 PRE9 PRE10 PRE11 PRE12 PRE13 PRE14 PRE15
+        VDD VSS pre_tree

* ------------------------------------------------------------------------------
* Cells of row 0
* ------------------------------------------------------------------------------
XCELL0   BL0 BLB0 WL0 PRE0
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL1   BL1 BLB1 WL0 PRE1
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL2   BL2 BLB2 WL0 PRE2
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL3   BL3 BLB3 WL0 PRE3
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL4   BL4 BLB4 WL0 PRE4
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL5   BL5 BLB5 WL0 PRE5
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL6   BL6 BLB6 WL0 PRE6
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL7   BL7 BLB7 WL0 PRE7
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL8   BL8 BLB8 WL0 PRE8
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL9   BL9 BLB9 WL0 PRE9
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL10  BL10 BLB10 WL0 PRE10
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL11  BL11 BLB11 WL0 PRE11
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL12  BL12 BLB12 WL0 PRE12
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL13  BL13 BLB13 WL0 PRE13
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL14  BL14 BLB14 WL0 PRE14
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell
XCELL15  BL15 BLB15 WL0 PRE15
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS puf_cell

* ------------------------------------------------------------------------------
* Column read buffers
* ------------------------------------------------------------------------------
XRB0     BL0   BLB0   BLPRE_B OE RESP0   VDD VSS read_buffer
XRB1     BL1   BLB1   BLPRE_B OE RESP1   VDD VSS read_buffer
XRB2     BL2   BLB2   BLPRE_B OE RESP2   VDD VSS read_buffer
XRB3     BL3   BLB3   BLPRE_B OE RESP3   VDD VSS read_buffer
XRB4     BL4   BLB4   BLPRE_B OE RESP4   VDD VSS read_buffer
XRB5     BL5   BLB5   BLPRE_B OE RESP5   VDD VSS read_buffer
XRB6     BL6   BLB6   BLPRE_B OE RESP6   VDD VSS read_buffer
XRB7     BL7   BLB7   BLPRE_B OE RESP7   VDD VSS read_buffer
XRB8     BL8   BLB8   BLPRE_B OE RESP8   VDD VSS read_buffer
XRB9     BL9   BLB9   BLPRE_B OE RESP9   VDD VSS read_buffer
XRB10    BL10  BLB10  BLPRE_B OE RESP10  VDD VSS read_buffer
XRB11    BL11  BLB11  BLPRE_B OE RESP11  VDD VSS read_buffer
XRB12    BL12  BLB12  BLPRE_B OE RESP12  VDD VSS read_buffer
XRB13    BL13  BLB13  BLPRE_B OE RESP13  VDD VSS read_buffer
XRB14    BL14  BLB14  BLPRE_B OE RESP14  VDD VSS read_buffer
XRB15    BL15  BLB15  BLPRE_B OE RESP15  VDD VSS read_buffer

* ------------------------------------------------------------------------------
* Rows 1 to 7
* ------------------------------------------------------------------------------
XLOAD    BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+        BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+        C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+        CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+        VDD VSS row_load

.ends citar_row
