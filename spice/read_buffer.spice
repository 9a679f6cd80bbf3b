* ==============================================================================
* read_buffer.spice   Column pre-charge and tristate bit-line buffer
* ==============================================================================

.subckt read_buffer BL BLB BLPRE_B OE RESP VDD VSS

* ------------------------------------------------------------------------------
* Bit-line pre-charge
* ------------------------------------------------------------------------------
XMP_PRE_BL   BL       BLPRE_B  VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ restores 13 fF within 1 ns
XMP_PRE_BLB  BLB      BLPRE_B  VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ same as BL side

* ------------------------------------------------------------------------------
* Schmitt input stage
* ------------------------------------------------------------------------------
* The selected cell pulls BL down slowly through its weak access device. The
* hysteresis keeps bl_b from chattering while BL passes the trip point.
XMP_SCH1     sch_p    BL       VDD      VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ falling trip above 0.35 VDD
XMP_SCH2     bl_b     BL       sch_p    VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ falling trip above 0.35 VDD
XMP_SCH_FB   sch_p    bl_b     VSS      VDD  sg13_lv_pmos  w=0.15u  l=1.00u  ng=1  m=1   $ long L, narrow hysteresis
XMN_SCH2     bl_b     BL       sch_n    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ min gate load on BL
XMN_SCH1     sch_n    BL       VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ min gate load on BL
XMN_SCH_FB   sch_n    bl_b     VDD      VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=1   $ long L, narrow hysteresis

* ------------------------------------------------------------------------------
* Dummy stage on BLB
* ------------------------------------------------------------------------------
* Copy of the input stage with its output unused, so BL and BLB see equal gates.
XMP_DUM1     dum_p    BLB      VDD      VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ copy of XMP_SCH1
XMP_DUM2     dum_b    BLB      dum_p    VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ copy of XMP_SCH2
XMP_DUM_FB   dum_p    dum_b    VSS      VDD  sg13_lv_pmos  w=0.15u  l=1.00u  ng=1  m=1   $ copy of XMP_SCH_FB
XMN_DUM2     dum_b    BLB      dum_n    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ copy of XMN_SCH2
XMN_DUM1     dum_n    BLB      VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ copy of XMN_SCH1
XMN_DUM_FB   dum_n    dum_b    VDD      VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=1   $ copy of XMN_SCH_FB

* ------------------------------------------------------------------------------
* Output enable
* ------------------------------------------------------------------------------
XMP_OE       oe_b     OE       VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one gate
XMN_OE       oe_b     OE       VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ one gate

* ------------------------------------------------------------------------------
* Tristate output
* ------------------------------------------------------------------------------
XMP_OUT      out_p    bl_b     VDD      VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ 2-high stack on 20 fF
XMP_OUT_EN   RESP     oe_b     out_p    VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ 2-high stack on 20 fF
XMN_OUT_EN   RESP     OE       out_n    VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ 2-high stack on 20 fF
XMN_OUT      out_n    bl_b     VSS      VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ 2-high stack on 20 fF

* ------------------------------------------------------------------------------
* Bus keeper
* ------------------------------------------------------------------------------
* RESP floats whenever OE is low. keep_b swings with every change of RESP, so
* the feedback devices are narrow as well as long: a small gate on keep_b
* keeps the cost of a changed response bit low, and the output stage still
* overrides them at once.
XMP_KEEP_FWD keep_b   RESP     VDD      VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ small load on RESP
XMN_KEEP_FWD keep_b   RESP     VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ small load on RESP
XMP_KEEP     RESP     keep_b   VDD      VDD  sg13_lv_pmos  w=0.15u  l=1.00u  ng=1  m=1   $ weak, 0.15 um2 of gate
XMN_KEEP     RESP     keep_b   VSS      VSS  sg13_lv_nmos  w=0.15u  l=1.00u  ng=1  m=1   $ weak, 0.15 um2 of gate

.ends read_buffer
