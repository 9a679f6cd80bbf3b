* ==============================================================================
* row_decoder.spice   Row select, word lines and bit-line pre-charge control
* ==============================================================================

.subckt row_decoder A0 A1 A2 EVAL READ
+ PRE_IN0 PRE_IN1 PRE_IN2 PRE_IN3 PRE_IN4 PRE_IN5 PRE_IN6 PRE_IN7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ BLPRE_B VDD VSS

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
XMP_ADDR_B0    addr_b0    A0         VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMN_ADDR_B0    addr_b0    A0         VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMP_ADDR0      addr0      addr_b0    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMN_ADDR0      addr0      addr_b0    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMP_ADDR_B1    addr_b1    A1         VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMN_ADDR_B1    addr_b1    A1         VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMP_ADDR1      addr1      addr_b1    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMN_ADDR1      addr1      addr_b1    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMP_ADDR_B2    addr_b2    A2         VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMN_ADDR_B2    addr_b2    A2         VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMP_ADDR2      addr2      addr_b2    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMN_ADDR2      addr2      addr_b2    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 4 NAND3 gates
XMP_EVAL_B     eval_b     EVAL       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one gate
XMN_EVAL_B     eval_b     EVAL       VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ one gate
XMP_EVAL       eval       eval_b     VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ 8 NAND2 gates
XMN_EVAL       eval       eval_b     VSS        VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ng=1  m=1   $ 8 NAND2 gates
XMP_READ_B     read_b     READ       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one gate
XMN_READ_B     read_b     READ       VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ one gate
XMP_READ       read       read_b     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 3 gates
XMN_READ       read       read_b     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3 gates

* ------------------------------------------------------------------------------
* Read timing
* ------------------------------------------------------------------------------
* WL must not rise while the column pre-charge is still on, and the pre-charge
* must not return while WL is high. A slow copy of READ is ANDed into WL and
* ORed into BLPRE_B, so WL rises late and falls early, and BLPRE_B the reverse.
XMP_DELAY1     delay1     read       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.80u  ng=1  m=1   $ long L for delay
XMN_DELAY1     delay1     read       VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.80u  ng=1  m=1   $ long L for delay
XMP_DELAY2     delay2     delay1     VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.80u  ng=1  m=1   $ long L for delay
XMN_DELAY2     delay2     delay1     VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.80u  ng=1  m=1   $ long L for delay
XMP_DELAY3     delay3     delay2     VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.80u  ng=1  m=1   $ long L for delay
XMN_DELAY3     delay3     delay2     VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.80u  ng=1  m=1   $ long L for delay
XMP_DELAY4     read_late  delay3     VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.80u  ng=1  m=1   $ long L for delay
XMN_DELAY4     read_late  delay3     VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.80u  ng=1  m=1   $ long L for delay

* word line enable
XMP_WLENA      wl_en_b    read       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one inverter
XMP_WLENB      wl_en_b    read_late  VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ one inverter
XMN_WLENA      wl_en_b    read       wlen_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ one inverter
XMN_WLENB      wlen_s     read_late  VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ one inverter
XMP_WLEN       wl_en      wl_en_b    VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ 8 NAND2 gates
XMN_WLEN       wl_en      wl_en_b    VSS        VSS  sg13_lv_nmos  w=0.40u  l=0.13u  ng=1  m=1   $ 8 NAND2 gates

* column pre-charge release
XMP_BLPREA     blpre_s    read       VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ series pair
XMP_BLPREB     blpre      read_late  blpre_s    VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ series pair
XMN_BLPREA     blpre      read       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ releases on READ
XMN_BLPREB     blpre      read_late  VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   $ holds release after READ
XMP_BLPRE_B    BLPRE_B    blpre      VDD        VDD  sg13_lv_pmos  w=1.60u  l=0.13u  ng=1  m=1   $ 32 pre-charge gates and wire, 60 fF
XMN_BLPRE_B    BLPRE_B    blpre      VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ 32 pre-charge gates and wire, 60 fF

* ------------------------------------------------------------------------------
* Row 0
* ------------------------------------------------------------------------------
XMP_ROW0_0     row_b0     addr_b0    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW0_1     row_b0     addr_b1    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW0_2     row_b0     addr_b2    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW0_2     row_b0     addr_b2    row0_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW0_1     row0_s2    addr_b1    row0_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW0_0     row0_s1    addr_b0    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW0       row0       row_b0     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW0       row0       row_b0     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE0A      pre_b0     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE0B      pre_b0     row0       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE0A      pre_b0     eval       pre0_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE0B      pre0_s     row0       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE0       PRE_IN0    pre_b0     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE0       PRE_IN0    pre_b0     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL0A       wl_b0      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL0B       wl_b0      row0       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL0A       wl_b0      wl_en      wl0_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL0B       wl0_s      row0       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL0        WL0        wl_b0      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL0        WL0        wl_b0      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 1
* ------------------------------------------------------------------------------
XMP_ROW1_0     row_b1     addr0      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW1_1     row_b1     addr_b1    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW1_2     row_b1     addr_b2    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW1_2     row_b1     addr_b2    row1_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW1_1     row1_s2    addr_b1    row1_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW1_0     row1_s1    addr0      VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW1       row1       row_b1     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW1       row1       row_b1     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE1A      pre_b1     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE1B      pre_b1     row1       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE1A      pre_b1     eval       pre1_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE1B      pre1_s     row1       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE1       PRE_IN1    pre_b1     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE1       PRE_IN1    pre_b1     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL1A       wl_b1      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL1B       wl_b1      row1       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL1A       wl_b1      wl_en      wl1_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL1B       wl1_s      row1       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL1        WL1        wl_b1      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL1        WL1        wl_b1      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 2
* ------------------------------------------------------------------------------
XMP_ROW2_0     row_b2     addr_b0    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW2_1     row_b2     addr1      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW2_2     row_b2     addr_b2    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW2_2     row_b2     addr_b2    row2_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW2_1     row2_s2    addr1      row2_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW2_0     row2_s1    addr_b0    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW2       row2       row_b2     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW2       row2       row_b2     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE2A      pre_b2     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE2B      pre_b2     row2       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE2A      pre_b2     eval       pre2_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE2B      pre2_s     row2       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE2       PRE_IN2    pre_b2     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE2       PRE_IN2    pre_b2     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL2A       wl_b2      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL2B       wl_b2      row2       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL2A       wl_b2      wl_en      wl2_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL2B       wl2_s      row2       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL2        WL2        wl_b2      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL2        WL2        wl_b2      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 3
* ------------------------------------------------------------------------------
XMP_ROW3_0     row_b3     addr0      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW3_1     row_b3     addr1      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW3_2     row_b3     addr_b2    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW3_2     row_b3     addr_b2    row3_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW3_1     row3_s2    addr1      row3_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW3_0     row3_s1    addr0      VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW3       row3       row_b3     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW3       row3       row_b3     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE3A      pre_b3     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE3B      pre_b3     row3       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE3A      pre_b3     eval       pre3_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE3B      pre3_s     row3       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE3       PRE_IN3    pre_b3     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE3       PRE_IN3    pre_b3     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL3A       wl_b3      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL3B       wl_b3      row3       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL3A       wl_b3      wl_en      wl3_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL3B       wl3_s      row3       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL3        WL3        wl_b3      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL3        WL3        wl_b3      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 4
* ------------------------------------------------------------------------------
XMP_ROW4_0     row_b4     addr_b0    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW4_1     row_b4     addr_b1    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW4_2     row_b4     addr2      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW4_2     row_b4     addr2      row4_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW4_1     row4_s2    addr_b1    row4_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW4_0     row4_s1    addr_b0    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW4       row4       row_b4     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW4       row4       row_b4     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE4A      pre_b4     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE4B      pre_b4     row4       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE4A      pre_b4     eval       pre4_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE4B      pre4_s     row4       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE4       PRE_IN4    pre_b4     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE4       PRE_IN4    pre_b4     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL4A       wl_b4      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL4B       wl_b4      row4       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL4A       wl_b4      wl_en      wl4_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL4B       wl4_s      row4       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL4        WL4        wl_b4      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL4        WL4        wl_b4      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 5
* ------------------------------------------------------------------------------
XMP_ROW5_0     row_b5     addr0      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW5_1     row_b5     addr_b1    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW5_2     row_b5     addr2      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW5_2     row_b5     addr2      row5_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW5_1     row5_s2    addr_b1    row5_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW5_0     row5_s1    addr0      VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW5       row5       row_b5     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW5       row5       row_b5     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE5A      pre_b5     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE5B      pre_b5     row5       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE5A      pre_b5     eval       pre5_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE5B      pre5_s     row5       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE5       PRE_IN5    pre_b5     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE5       PRE_IN5    pre_b5     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL5A       wl_b5      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL5B       wl_b5      row5       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL5A       wl_b5      wl_en      wl5_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL5B       wl5_s      row5       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL5        WL5        wl_b5      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL5        WL5        wl_b5      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 6
* ------------------------------------------------------------------------------
XMP_ROW6_0     row_b6     addr_b0    VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW6_1     row_b6     addr1      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW6_2     row_b6     addr2      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW6_2     row_b6     addr2      row6_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW6_1     row6_s2    addr1      row6_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW6_0     row6_s1    addr_b0    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW6       row6       row_b6     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW6       row6       row_b6     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE6A      pre_b6     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE6B      pre_b6     row6       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE6A      pre_b6     eval       pre6_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE6B      pre6_s     row6       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE6       PRE_IN6    pre_b6     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE6       PRE_IN6    pre_b6     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL6A       wl_b6      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL6B       wl_b6      row6       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL6A       wl_b6      wl_en      wl6_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL6B       wl6_s      row6       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL6        WL6        wl_b6      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL6        WL6        wl_b6      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

* ------------------------------------------------------------------------------
* Row 7
* ------------------------------------------------------------------------------
XMP_ROW7_0     row_b7     addr0      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW7_1     row_b7     addr1      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMP_ROW7_2     row_b7     addr2      VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives one inverter
XMN_ROW7_2     row_b7     addr2      row7_s2    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW7_1     row7_s2    addr1      row7_s1    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMN_ROW7_0     row7_s1    addr0      VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 3-high stack
XMP_ROW7       row7       row_b7     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates
XMN_ROW7       row7       row_b7     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ 2 NAND2 gates

XMP_PRE7A      pre_b7     eval       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE7B      pre_b7     row7       VDD        VDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE7A      pre_b7     eval       pre7_s     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMN_PRE7B      pre7_s     row7       VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=1   $ drives PRE_IN inverter
XMP_PRE7       PRE_IN7    pre_b7     VDD        VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1   $ pre_tree root and route
XMN_PRE7       PRE_IN7    pre_b7     VSS        VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1  m=1   $ pre_tree root and route

XMP_WL7A       wl_b7      wl_en      VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL7B       wl_b7      row7       VDD        VDD  sg13_lv_pmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL7A       wl_b7      wl_en      wl7_s      VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMN_WL7B       wl7_s      row7       VSS        VSS  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  m=1   $ drives WL inverter
XMP_WL7        WL7        wl_b7      VDD        VDD  sg13_lv_pmos  w=3.40u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold
XMN_WL7        WL7        wl_b7      VSS        VSS  sg13_lv_nmos  w=1.70u  l=0.13u  ng=1  m=1   $ 0.5 ns on 120 fF at ss_cold

.ends row_decoder
