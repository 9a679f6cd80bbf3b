* ==============================================================================
* row_gate_load.spice   Challenge lines of one stack around its row gate
* ==============================================================================
* The bus and climb sections come from the challenge driver's load file, which
* the deck includes first.

* Figures of the wire, a tile being 7.2 um of Metal3 from the extraction of
* the drawn cell
*   C[i] to CB[i]      1.55 fF   0.43 um apart
*   C[i] to CB[i+1]    0.52 fF   0.77 um apart, none for bits 7 and 15
*   C[i], the rest     0.51 fF   VSS and the cell's nodes (bits 7, 15: 0.89 fF)
*   CB[i], the rest    0.38 fF   2.45 fF less both C lines (bits 0, 8: 0.90 fF)
*   Metal3 section     24 ohm    8 tiles, 57.6 um at 88 mohm/sq of the kit's
*                                Magic extraction rules
*   leaf's C track     0.65 tile 4.7 um beside the CB feed-throughs

* ------------------------------------------------------------------------------
* CG bus
* ------------------------------------------------------------------------------
* The row gate under test stands at the far end of the bus, 202.5 um from the
* driver, where the edge is slowest. The other 7 row gates load its middle.
.subckt cg_bus DRV CG VDD VSS
XB1    DRV  mid  VSS  bus  length=101.25
XCL    mid  VSS  cparasitic  C=75.6f   $ 7 climbs of 30 um at 0.36 fF/um
XMN    VSS  mid  VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=7   $ A pull-downs of 7 row gates
XMP    VDD  mid  VDD  VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=7   $ A pull-ups of 7 row gates
XB2    mid  end  VSS  bus  length=101.25
XB3    end  tail VSS  bus  length=13.5
XUP    end  CG   VSS  climb  length=30  cap=0.36e-15
.ends cg_bus

* ------------------------------------------------------------------------------
* CB feed to the stack
* ------------------------------------------------------------------------------
* The driver stands under this stack, where the CB edge is fastest. The bus
* carries the other 7 stacks in two lumps of 3.5 stacks each.
.subckt cb_feed DRV NEAR VDD VSS
XLEAD  DRV  b0   VSS  bus  length=13.5
XUP    b0   NEAR VSS  climb  length=30  cap=0.34e-15
XB1    b0   s1   VSS  bus  length=94.5
XC1    s1   VSS  cparasitic  C=172.9f   $ 3.5 climbs of 10.2 fF and 56 tiles of 2.45 fF
XM1    VDD  s1   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=56   $ challenge switches of 56 tiles
XB2    s1   s2   VSS  bus  length=108
XC2    s2   VSS  cparasitic  C=172.9f   $ 3.5 climbs of 10.2 fF and 56 tiles of 2.45 fF
XM2    VDD  s2   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=56   $ challenge switches of 56 tiles
.ends cb_feed

* ------------------------------------------------------------------------------
* Lines along the stack
* ------------------------------------------------------------------------------
* Two pi sections of 8 tiles each, nodes at tiles 0, 8 and 16. Only the part
* of each tile that does not couple to a neighbour goes to VSS.

* Q and QB are pre-charged when C switches, so the switch sources and drains
* sit at VDD.
.subckt c_run NEAR MID FAR VDD VSS rest=0.51e-15
XC0    NEAR  VSS  cparasitic  C={4*rest}
R1     NEAR  MID  24
XC1    MID   VSS  cparasitic  C={8*rest}
XM1    VDD   MID  VDD  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=8   $ switches of tiles 0 to 7
R2     MID   FAR  24
XC2    FAR   VSS  cparasitic  C={4*rest}
XM2    VDD   FAR  VDD  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=8   $ switches of tiles 8 to 15
.ends c_run

.subckt cb_run NEAR MID FAR VDD VSS rest=0.38e-15
XC0    NEAR  VSS  cparasitic  C={4*rest}
R1     NEAR  MID  24
XC1    MID   VSS  cparasitic  C={8*rest}
XM1    VDD   MID  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=8   $ switches of tiles 0 to 7
R2     MID   FAR  24
XC2    FAR   VSS  cparasitic  C={4*rest}
XM2    VDD   FAR  VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=8   $ switches of tiles 8 to 15
.ends cb_run

* Coupling of a C line to a CB line beside it. The near lump also holds the
* leaf's own C track, which the feed-through passes.
.subckt beside C_NEAR C_MID C_FAR CB_NEAR CB_MID CB_FAR tile=1.55e-15
XK0    C_NEAR  CB_NEAR  cparasitic  C={4.65*tile}
XK1    C_MID   CB_MID   cparasitic  C={8*tile}
XK2    C_FAR   CB_FAR   cparasitic  C={4*tile}
.ends beside

* ------------------------------------------------------------------------------
* One bit of the stack
* ------------------------------------------------------------------------------
* Challenge driver, its CG bus to the row gate, its CB line and the true line
* that the row gate drives. The coupling to CB[i+1] is joined in the deck.
.subckt strip CH CEN CG C MID FAR CB_NEAR CB_MID CB_FAR VDD VSS
+ c_rest=0.51e-15 cb_rest=0.38e-15
XDRV   CH      CEN  cg_drv  cb_drv  VDD VSS  chal_driver
XCG    cg_drv  CG   VDD VSS  cg_bus
XCB    cb_drv  CB_NEAR  VDD VSS  cb_feed
XCBL   CB_NEAR CB_MID CB_FAR VDD VSS  cb_run  rest={cb_rest}
XCL    C       MID    FAR    VDD VSS  c_run   rest={c_rest}
XK     C MID FAR CB_NEAR CB_MID CB_FAR  beside  tile=1.55e-15
.ends strip
