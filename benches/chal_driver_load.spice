* ==============================================================================
* chal_driver_load.spice   Array lines on one challenge driver
* ==============================================================================

* Figures of the wire
*   CB tile           2.45 fF   extraction of the drawn cell, 7.2 um of Metal3
*   C tile            2.58 fF   extraction of the drawn cell, 7.2 um of Metal3
*   Metal3 climb      0.34 fF/um  the CB tile's figure, same tracks and spacing
*   Metal3 climb (C)  0.36 fF/um  the C tile's figure
*   Metal4 bus        0.48 fF/um  Magic extraction of a 0.21 um line between two
*                                 neighbours 0.21 um away, 100 um long
*   Metal3, Metal4    0.49 ohm/um 103 mohm/sq (wcs) over 0.21 um

* ------------------------------------------------------------------------------
* Wire sections
* ------------------------------------------------------------------------------
* Sections of spice/wire.spice, which the deck includes first
.subckt bus A B VSS length=27
XW    A  B  VSS  wire  length={length}  cap=0.48e-15  ohms=0.49
.ends bus

.subckt climb A B VSS length=30 cap=0.34e-15
XW    A  B  VSS  wire  length={length}  cap={cap}  ohms=0.49
.ends climb

* four tiles of one CB line, 28.8 um at 3.5 ohm a tile
.subckt cb_tiles A B VDD VSS
XCA   A    VSS  cparasitic  C=4.9f
R1    A    B    14
XCB   B    VSS  cparasitic  C=4.9f
XMS   VDD  B    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=4   $ challenge switch of 4 tiles
.ends cb_tiles

* ------------------------------------------------------------------------------
* CB line: bus below the array, 8 climbs, 16 tiles a stack
* ------------------------------------------------------------------------------
.subckt cb_stack A TOP VDD VSS
XCLIMB  A   s0   VSS  climb  length=30  cap=0.34e-15
XT0     s0  s1   VDD VSS  cb_tiles
XT1     s1  s2   VDD VSS  cb_tiles
XT2     s2  s3   VDD VSS  cb_tiles
XT3     s3  TOP  VDD VSS  cb_tiles
.ends cb_stack

* The driver stands at one end of the bus, the worst case.
.subckt cb_line DRV FAR VDD VSS
XB0   DRV  b0   VSS  bus  length=13.5
XB1   b0   b1   VSS  bus  length=27
XB2   b1   b2   VSS  bus  length=27
XB3   b2   b3   VSS  bus  length=27
XB4   b3   b4   VSS  bus  length=27
XB5   b4   b5   VSS  bus  length=27
XB6   b5   b6   VSS  bus  length=27
XB7   b6   b7   VSS  bus  length=27
XB8   b7   end  VSS  bus  length=13.5

XS0   b0   t0   VDD VSS  cb_stack
XS1   b1   t1   VDD VSS  cb_stack
XS2   b2   t2   VDD VSS  cb_stack
XS3   b3   t3   VDD VSS  cb_stack
XS4   b4   t4   VDD VSS  cb_stack
XS5   b5   t5   VDD VSS  cb_stack
XS6   b6   t6   VDD VSS  cb_stack
XS7   b7   FAR  VDD VSS  cb_stack
.ends cb_line

* ------------------------------------------------------------------------------
* CG bus: 8 climbs to the row gates
* ------------------------------------------------------------------------------
.subckt cg_input A GATE VDD VSS
XCLIMB  A    GATE  VSS  climb  length=30  cap=0.36e-15
XMP     VDD  GATE  VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ nand2 input of the row gate
XMN     VSS  GATE  VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ nand2 input of the row gate
.ends cg_input

.subckt cg_line DRV FAR VDD VSS
XB0   DRV  b0   VSS  bus  length=13.5
XB1   b0   b1   VSS  bus  length=27
XB2   b1   b2   VSS  bus  length=27
XB3   b2   b3   VSS  bus  length=27
XB4   b3   b4   VSS  bus  length=27
XB5   b4   b5   VSS  bus  length=27
XB6   b5   b6   VSS  bus  length=27
XB7   b6   b7   VSS  bus  length=27
XB8   b7   end  VSS  bus  length=13.5

XG0   b0   g0   VDD VSS  cg_input
XG1   b1   g1   VDD VSS  cg_input
XG2   b2   g2   VDD VSS  cg_input
XG3   b3   g3   VDD VSS  cg_input
XG4   b4   g4   VDD VSS  cg_input
XG5   b5   g5   VDD VSS  cg_input
XG6   b6   g6   VDD VSS  cg_input
XG7   b7   FAR  VDD VSS  cg_input
.ends cg_line
