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
XCHAL0    CH0   CEN  CG0   CB0   VDD VSS  chal_driver
XCHAL1    CH1   CEN  CG1   CB1   VDD VSS  chal_driver
XCHAL2    CH2   CEN  CG2   CB2   VDD VSS  chal_driver
XCHAL3    CH3   CEN  CG3   CB3   VDD VSS  chal_driver
XCHAL4    CH4   CEN  CG4   CB4   VDD VSS  chal_driver
XCHAL5    CH5   CEN  CG5   CB5   VDD VSS  chal_driver
XCHAL6    CH6   CEN  CG6   CB6   VDD VSS  chal_driver
XCHAL7    CH7   CEN  CG7   CB7   VDD VSS  chal_driver
XCHAL8    CH8   CEN  CG8   CB8   VDD VSS  chal_driver
XCHAL9    CH9   CEN  CG9   CB9   VDD VSS  chal_driver
XCHAL10   CH10  CEN  CG10  CB10  VDD VSS  chal_driver
XCHAL11   CH11  CEN  CG11  CB11  VDD VSS  chal_driver
XCHAL12   CH12  CEN  CG12  CB12  VDD VSS  chal_driver
XCHAL13   CH13  CEN  CG13  CB13  VDD VSS  chal_driver
XCHAL14   CH14  CEN  CG14  CB14  VDD VSS  chal_driver
XCHAL15   CH15  CEN  CG15  CB15  VDD VSS  chal_driver

XCCEN       CEN       VSS  cparasitic  C=32f    $ 320 um along the drivers

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
XDEC      A0 A1 A2 EVAL READ
+         PRE_IN0 PRE_IN1 PRE_IN2 PRE_IN3 PRE_IN4 PRE_IN5 PRE_IN6 PRE_IN7
+         WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+         RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+         BLPRE_B VDD VSS row_decoder

* unselected rows
XCPRE_IN1   PRE_IN1   VSS  cparasitic  C=18f    $ pre_tree root gate and route
XCPRE_IN2   PRE_IN2   VSS  cparasitic  C=18f
XCPRE_IN3   PRE_IN3   VSS  cparasitic  C=18f
XCPRE_IN4   PRE_IN4   VSS  cparasitic  C=18f
XCPRE_IN5   PRE_IN5   VSS  cparasitic  C=18f
XCPRE_IN6   PRE_IN6   VSS  cparasitic  C=18f
XCPRE_IN7   PRE_IN7   VSS  cparasitic  C=18f

XCWL1       WL1       VSS  cparasitic  C=120f   $ 32 access gates and wire
XCWL2       WL2       VSS  cparasitic  C=120f
XCWL3       WL3       VSS  cparasitic  C=120f
XCWL4       WL4       VSS  cparasitic  C=120f
XCWL5       WL5       VSS  cparasitic  C=120f
XCWL6       WL6       VSS  cparasitic  C=120f
XCWL7       WL7       VSS  cparasitic  C=120f

XCRSEL1     RSEL1     VSS  cparasitic  C=50f    $ 16 row-gate inputs and wire
XCRSEL2     RSEL2     VSS  cparasitic  C=50f
XCRSEL3     RSEL3     VSS  cparasitic  C=50f
XCRSEL4     RSEL4     VSS  cparasitic  C=50f
XCRSEL5     RSEL5     VSS  cparasitic  C=50f
XCRSEL6     RSEL6     VSS  cparasitic  C=50f
XCRSEL7     RSEL7     VSS  cparasitic  C=50f

* control wires of row 0
XCWL0       WL0       VSS  cparasitic  C=27f    $ Metal5 pair along the stack and its climb, 270 um at 0.1 fF/um
XCBLPRE_B   BLPRE_B   VSS  cparasitic  C=40f    $ wire, 60 fF with the pre-charge gates
XCOE        OE        VSS  cparasitic  C=32f    $ 320 um across the columns

* ------------------------------------------------------------------------------
* PRE tree of row 0
* ------------------------------------------------------------------------------
* The decoder sits at the row end and the tree root at the row centre.
XROUTE    PRE_IN0 pre_root VSS  wire  length=160

XPRE0     pre_root
+         PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7 PRE8 PRE9 PRE10 PRE11 PRE12 PRE13 PRE14 PRE15
+         VDD VSS pre_tree

* ------------------------------------------------------------------------------
* Challenge gate of row 0
* ------------------------------------------------------------------------------
XGATE0    CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 CG8 CG9 CG10 CG11 CG12 CG13 CG14 CG15
+         RSEL0
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         VDD VSS row_gate

* The row gate abuts the stack, so each true line is the Metal3 of its 16
* tiles, which the extracted cells hold, and RSEL runs inside the drawn row
* gate. Only the climb past the PRE tree root is added.
XCRSEL0     RSEL0     VSS  cparasitic  C=14f    $ 30 um of Metal4 at 0.48 fF/um, as in the decoder row bench

* ------------------------------------------------------------------------------
* Cells of row 0
* ------------------------------------------------------------------------------
XCELL0    BL0 BLB0 WL0 PRE0
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL1    BL1 BLB1 WL0 PRE1
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL2    BL2 BLB2 WL0 PRE2
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL3    BL3 BLB3 WL0 PRE3
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL4    BL4 BLB4 WL0 PRE4
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL5    BL5 BLB5 WL0 PRE5
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL6    BL6 BLB6 WL0 PRE6
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL7    BL7 BLB7 WL0 PRE7
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL8    BL8 BLB8 WL0 PRE8
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL9    BL9 BLB9 WL0 PRE9
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL10   BL10 BLB10 WL0 PRE10
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL11   BL11 BLB11 WL0 PRE11
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL12   BL12 BLB12 WL0 PRE12
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL13   BL13 BLB13 WL0 PRE13
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL14   BL14 BLB14 WL0 PRE14
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell
XCELL15   BL15 BLB15 WL0 PRE15
+         C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS puf_cell

* ------------------------------------------------------------------------------
* Column read buffers
* ------------------------------------------------------------------------------
XRB0      BL0   BLB0   BLPRE_B OE RESP0   VDD VSS  read_buffer
XRB1      BL1   BLB1   BLPRE_B OE RESP1   VDD VSS  read_buffer
XRB2      BL2   BLB2   BLPRE_B OE RESP2   VDD VSS  read_buffer
XRB3      BL3   BLB3   BLPRE_B OE RESP3   VDD VSS  read_buffer
XRB4      BL4   BLB4   BLPRE_B OE RESP4   VDD VSS  read_buffer
XRB5      BL5   BLB5   BLPRE_B OE RESP5   VDD VSS  read_buffer
XRB6      BL6   BLB6   BLPRE_B OE RESP6   VDD VSS  read_buffer
XRB7      BL7   BLB7   BLPRE_B OE RESP7   VDD VSS  read_buffer
XRB8      BL8   BLB8   BLPRE_B OE RESP8   VDD VSS  read_buffer
XRB9      BL9   BLB9   BLPRE_B OE RESP9   VDD VSS  read_buffer
XRB10     BL10  BLB10  BLPRE_B OE RESP10  VDD VSS  read_buffer
XRB11     BL11  BLB11  BLPRE_B OE RESP11  VDD VSS  read_buffer
XRB12     BL12  BLB12  BLPRE_B OE RESP12  VDD VSS  read_buffer
XRB13     BL13  BLB13  BLPRE_B OE RESP13  VDD VSS  read_buffer
XRB14     BL14  BLB14  BLPRE_B OE RESP14  VDD VSS  read_buffer
XRB15     BL15  BLB15  BLPRE_B OE RESP15  VDD VSS  read_buffer

* ------------------------------------------------------------------------------
* Rows 1 to 7
* ------------------------------------------------------------------------------
XLOAD     BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+         BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+         CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 CG8 CG9 CG10 CG11 CG12 CG13 CG14 CG15
+         CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+         VDD VSS row_load

.ends citar_row
