* ==============================================================================
* chal_driver.spice   Challenge line driver, true and complement
* ==============================================================================

.subckt chal_driver CH CEN C CB VDD VSS

* C = CH and CEN, CB = not C. With CEN low every switch of the column is off,
* so each read turns its enabled switches on afresh.

* ------------------------------------------------------------------------------
* Input gate
* ------------------------------------------------------------------------------
XMP_CH   chb  CH   VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ small load on CH
XMP_CEN  chb  CEN  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ small load on CEN
XMN_CH   chb  CH   chs   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2-high stack
XMN_CEN  chs  CEN  VSS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2-high stack

* ------------------------------------------------------------------------------
* True line
* ------------------------------------------------------------------------------
XMP_C    C    chb  VDD   VDD  sg13_lv_pmos  w=1.60u  l=0.13u  ng=1  m=1   $ 2 ns on 300 fF at ss_cold
XMN_C    C    chb  VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ 2 ns on 300 fF at ss_cold

* ------------------------------------------------------------------------------
* Complement line
* ------------------------------------------------------------------------------
XMP_MID  chd  chb  VDD   VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one output gate
XMN_MID  chd  chb  VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ drives one output gate
XMP_CB   CB   chd  VDD   VDD  sg13_lv_pmos  w=1.60u  l=0.13u  ng=1  m=1   $ same edge as C
XMN_CB   CB   chd  VSS   VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ same edge as C

.ends chal_driver
