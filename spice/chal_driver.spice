* ==============================================================================
* chal_driver.spice   Challenge line driver, gated true and complement
* ==============================================================================

.subckt chal_driver CH CEN C CB VDD VSS

* C = CH and CEN, CB = not CH and CEN. CEN is low in PRECHARGE, so every
* NMOS switch of the array is off and every PMOS switch on, and the stack
* nodes of all columns start each read from the same state.

* ------------------------------------------------------------------------------
* True line
* ------------------------------------------------------------------------------
XMP_NA   cn    CH   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMP_NB   cn    CEN  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMN_NA   cn    CH   cs    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMN_NB   cs    CEN  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMP_C    C     cn   VDD   VDD  sg13_lv_pmos  w=1.60u  l=0.13u  ng=1  m=1   $ 2 ns on 300 fF at ss_cold
XMN_C    C     cn   VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ 2 ns on 300 fF at ss_cold

* ------------------------------------------------------------------------------
* Complement line
* ------------------------------------------------------------------------------
XMP_IN   chb   CH   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ min load on CH
XMN_IN   chb   CH   VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ min load on CH
XMP_NC   cbn   chb  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMP_ND   cbn   CEN  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one output gate
XMN_NC   cbn   chb  cbs   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMN_ND   cbs   CEN  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ two in series
XMP_CB   CB    cbn  VDD   VDD  sg13_lv_pmos  w=1.60u  l=0.13u  ng=1  m=1   $ matches the true line
XMN_CB   CB    cbn  VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ matches the true line

.ends chal_driver
