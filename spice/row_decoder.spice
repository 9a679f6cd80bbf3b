* ==============================================================================
* row_decoder.spice   Row select, word lines and bit-line pre-charge control
* ==============================================================================

.subckt row_decoder A0 A1 A2 EVAL READ
+ PRE_IN0 PRE_IN1 PRE_IN2 PRE_IN3 PRE_IN4 PRE_IN5 PRE_IN6 PRE_IN7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7
+ BLPRE_B VDD VSS

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
XADDR_B0  A0       addr_b0  VDD VSS  inverter  wp=0.60u  wn=0.30u   $ 4 NAND3 gates
XADDR0    addr_b0  addr0    VDD VSS  inverter  wp=0.60u  wn=0.30u
XADDR_B1  A1       addr_b1  VDD VSS  inverter  wp=0.60u  wn=0.30u
XADDR1    addr_b1  addr1    VDD VSS  inverter  wp=0.60u  wn=0.30u
XADDR_B2  A2       addr_b2  VDD VSS  inverter  wp=0.60u  wn=0.30u
XADDR2    addr_b2  addr2    VDD VSS  inverter  wp=0.60u  wn=0.30u

* SPICE names are not case-sensitive, so the buffered copies must not be
* named eval or read, or each buffer pair latches onto its own input pin.
XEVAL_B   EVAL     eval_b   VDD VSS  inverter  wp=0.30u  wn=0.15u   $ one gate
XEVAL     eval_b   eval_buf VDD VSS  inverter  wp=0.80u  wn=0.40u   $ 8 NAND2 gates
XREAD_B   READ     read_b   VDD VSS  inverter  wp=0.30u  wn=0.15u
XREAD     read_b   read_buf VDD VSS  inverter  wp=0.60u  wn=0.30u   $ 3 gates

* ------------------------------------------------------------------------------
* Read timing
* ------------------------------------------------------------------------------
* WL must not rise while the column pre-charge is still on, and the pre-charge
* must not return while WL is high. A slow copy of READ is ANDed into WL and
* ORed into BLPRE_B, so WL rises late and falls early, and BLPRE_B the reverse.
XDELAY1   read_buf delay1     VDD VSS  inverter  wp=0.30u  wn=0.15u  l=0.80u   $ long L for delay
XDELAY2   delay1   delay2     VDD VSS  inverter  wp=0.30u  wn=0.15u  l=0.80u
XDELAY3   delay2   delay3     VDD VSS  inverter  wp=0.30u  wn=0.15u  l=0.80u
XDELAY4   delay3   read_late  VDD VSS  inverter  wp=0.30u  wn=0.15u  l=0.80u

* word line enable
XWLEN_B   read_buf read_late  wl_en_b  VDD VSS  nand2     wp=0.30u  wn=0.30u   $ one inverter
XWLEN     wl_en_b         wl_en    VDD VSS  inverter  wp=0.80u  wn=0.40u   $ 8 NAND2 gates

* column pre-charge release
XMP_BLPREA  blpre_s  read_buf   VDD      VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ series pair
XMP_BLPREB  blpre    read_late  blpre_s  VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1
XMN_BLPREA  blpre    read_buf   VSS      VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ releases on READ
XMN_BLPREB  blpre    read_late  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ holds release after READ
XBLPRE_B    blpre    BLPRE_B    VDD VSS  inverter  wp=1.60u  wn=0.80u   $ 32 pre-charge gates and wire, 60 fF

* ------------------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------------------
XROW0  addr_b0 addr_b1 addr_b2  eval_buf  wl_en  PRE_IN0 WL0 RSEL0  VDD VSS  decoder_row
XROW1  addr0   addr_b1 addr_b2  eval_buf  wl_en  PRE_IN1 WL1 RSEL1  VDD VSS  decoder_row
XROW2  addr_b0 addr1   addr_b2  eval_buf  wl_en  PRE_IN2 WL2 RSEL2  VDD VSS  decoder_row
XROW3  addr0   addr1   addr_b2  eval_buf  wl_en  PRE_IN3 WL3 RSEL3  VDD VSS  decoder_row
XROW4  addr_b0 addr_b1 addr2    eval_buf  wl_en  PRE_IN4 WL4 RSEL4  VDD VSS  decoder_row
XROW5  addr0   addr_b1 addr2    eval_buf  wl_en  PRE_IN5 WL5 RSEL5  VDD VSS  decoder_row
XROW6  addr_b0 addr1   addr2    eval_buf  wl_en  PRE_IN6 WL6 RSEL6  VDD VSS  decoder_row
XROW7  addr0   addr1   addr2    eval_buf  wl_en  PRE_IN7 WL7 RSEL7  VDD VSS  decoder_row

.ends row_decoder
