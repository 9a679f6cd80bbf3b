* ==============================================================================
* chal_driver.spice   Challenge line driver, gated true and complement
* ==============================================================================

.subckt chal_driver CH CEN CG CB VDD VSS

* CG = CH and CEN, CB = not CH and CEN. CEN is low in PRECHARGE, so every
* PMOS switch is on and pulls its stack node to Q or QB, and every enabled
* NMOS switch of the addressed row turns on afresh in CONFIGURE, when VG is
* charged from below and forgets where it started. CG feeds the row gates,
* which pass it to the true lines of the addressed row only.

* ------------------------------------------------------------------------------
* Gated trunk to the row gates
* ------------------------------------------------------------------------------
XMP_NA   cn    CH   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMP_NB   cn    CEN  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMN_NA   cn    CH   cs    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMN_NB   cs    CEN  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMP_C    CG    cn   VDD   VDD  sg13_lv_pmos  w=1.80u  l=0.13u  ng=1  m=1   $ 8 row gates and 190 fF of bus, 1.3 ns at ss_cold
XMN_C    CG    cn   VSS   VSS  sg13_lv_nmos  w=0.90u  l=0.13u  ng=1  m=1   $ 8 row gates and 190 fF of bus, 1.3 ns at ss_cold

* ------------------------------------------------------------------------------
* Complement line, whole array
* ------------------------------------------------------------------------------
XMP_IN   chb   CH   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ min load on CH
XMN_IN   chb   CH   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ min load on CH
XMP_NC   cbn   chb  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMP_ND   cbn   CEN  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMN_NC   cbn   chb  cbs   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMN_ND   cbs   CEN  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMP_CB   CB    cbn  VDD   VDD  sg13_lv_pmos  w=4.80u  l=0.13u  ng=1  m=1   $ 128 switch gates and 500 fF of line, 1.3 ns at ss_cold
XMN_CB   CB    cbn  VSS   VSS  sg13_lv_nmos  w=2.40u  l=0.13u  ng=1  m=1   $ 128 switch gates and 500 fF of line, 1.3 ns at ss_cold

.ends chal_driver
