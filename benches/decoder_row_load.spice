* ==============================================================================
* decoder_row_load.spice   Word line, RSEL and PRE_IN loads of one decoder row
* ==============================================================================

* Figures of the wire
*   WL tile          0.594 fF    extraction of the drawn cell
*   Metal5 WL line   0.10 fF/um  Magic extraction of three 0.21 um lines at
*                                1.0 um pitch, 100 um long (the WL pair and PRE)
*   Metal5           0.49 ohm/um 103 mohm/sq (wcs) over 0.21 um, 0.245 for the pair
*   Metal4 RSEL      0.48 fF/um  Magic extraction of a 0.21 um line between two
*                                neighbours 0.21 um away
*   PRE_IN route     spice/wire.spice, 0.1 fF/um and 0.5 ohm/um

* ------------------------------------------------------------------------------
* Word line: climb of 20 um, then 16 tiles of 7.2 um, both lines of the pair
* ------------------------------------------------------------------------------
* four tiles: 28.8 um of the pair (5.8 fF) and the cells' own WL wire (2.4 fF)
.subckt wl_tiles A B VDD VSS
XCA   A    VSS  cparasitic  C=4.07f
R1    A    B    7.06
XCB   B    VSS  cparasitic  C=4.07f
XMA   VDD  B    VDD  VSS  sg13_lv_nmos  w=0.15u  l=1.0u  ng=1  m=8   $ access gates of 4 cells
.ends wl_tiles

.subckt wl_line A FAR VDD VSS
XCA   A    VSS  cparasitic  C=2f
R0    A    s0   4.9
XCB   s0   VSS  cparasitic  C=2f
XT0   s0   s1   VDD VSS  wl_tiles
XT1   s1   s2   VDD VSS  wl_tiles
XT2   s2   s3   VDD VSS  wl_tiles
XT3   s3   FAR  VDD VSS  wl_tiles
.ends wl_line

* ------------------------------------------------------------------------------
* Loads of one decoder row
* ------------------------------------------------------------------------------
.subckt decoder_load PRE_IN WL RSEL WL_FAR VDD VSS
XWL    WL    WL_FAR  VDD VSS  wl_line

XMRP   VDD   RSEL  VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=16   $ nand2 inputs of the row gate
XMRN   VSS   RSEL  VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=16   $ nand2 inputs of the row gate
XLRSEL RSEL  VSS   cparasitic  C=14.4f   $ 30 um of Metal4

XROUTE PRE_IN  root  VSS  wire  length=160
XMPP   VDD   root  VDD  VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ pre_tree root input
XMPN   VSS   root  VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ pre_tree root input
.ends decoder_load
