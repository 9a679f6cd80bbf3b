* ==============================================================================
* decoder_row.spice   One row of the row decoder
* ==============================================================================

* A0 to A2 take the true or complement address bit that selects this row.
.subckt decoder_row A0 A1 A2 EVAL WL_EN PRE_IN WL RSEL VDD VSS

* row select
XSELECT  A2 A1 A0  row_b  VDD VSS  nand3     wp=0.30u  wn=0.30u   $ 3-high stack, two inverters
XROW     row_b     row    VDD VSS  inverter  wp=0.60u  wn=0.30u   $ 2 NAND2 gates
XRSEL    row_b     RSEL   VDD VSS  inverter  wp=1.20u  wn=0.60u   $ 16 row-gate inputs and 320 um

* PRE tree input
XPRE_B   EVAL row  pre_b  VDD VSS  nand2     wp=0.30u  wn=0.30u   $ drives one inverter
XPRE     pre_b     PRE_IN VDD VSS  inverter  wp=1.00u  wn=0.50u   $ pre_tree root and route

* word line
XWL_B    WL_EN row wl_b   VDD VSS  nand2     wp=0.80u  wn=0.80u   $ drives the WL inverter
XWL      wl_b      WL     VDD VSS  inverter  wp=3.40u  wn=1.70u   $ 0.5 ns on 120 fF at ss_cold

.ends decoder_row
