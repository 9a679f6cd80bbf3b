* ==============================================================================
* column_load.spice   Unselected rows on one column, lumped per line
* ==============================================================================

.subckt column_load BL BLB CG CB VDD VSS

* The 7 unselected rows sit pre-charged (Q = QB = VDD, PRE and WL low), so their
* storage nodes are tied to VDD here. Each line keeps one kit device per row
* group, with m set to the number of cells on it. Device sizes follow puf_cell.

* bit lines
XMA_BL   BL        VSS  VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7     $ 7 access devices, off
XMA_BLB  BLB       VSS  VDD       VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=7
XCW_BL   BL        VSS  cparasitic  C=17.5f   $ 7 tiles at 0.651 fF, 216 um of Metal4 at 0.06 fF/um
XCW_BLB  BLB       VSS  cparasitic  C=17.5f

* gated challenge trunk
* The row gates of the unselected rows see RSEL low, so only their input gates
* load the trunk on its way down the row ends.
XMGP_CG  VDD       CG   VDD       VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=7     $ 7 row-gate PMOS inputs
XMGN_CG  VDD       CG   cg_stack  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=7     $ 7 row-gate NMOS inputs
XCW_CG   CG        VSS  cparasitic  C=190f    $ 216 um bus at 0.48 fF/um, 8 climbs of 30 um at 0.36 fF/um

* complement challenge line
XMS_CB   VDD       CB   cb_stack  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ 112 challenge switches
XMI_CB   cb_stack  VDD  VDD       VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  m=112   $ inverter PMOS, input high
XCW_CB   CB        VSS  cparasitic  C=460f    $ 112 tiles at 2.45 fF, 8 climbs of 30 um, 216 um bus

.ends column_load
