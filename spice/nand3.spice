* ==============================================================================
* nand3.spice   Three-input NAND, input A next to the output
* ==============================================================================

.subckt nand3 A B C Y VDD VSS wp=0.30u wn=0.30u

XMPA  Y       A  VDD     VDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  m=1
XMPB  Y       B  VDD     VDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  m=1
XMPC  Y       C  VDD     VDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  m=1
XMNA  Y       A  stack1  VSS  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  m=1
XMNB  stack1  B  stack2  VSS  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  m=1
XMNC  stack2  C  VSS     VSS  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  m=1

.ends nand3
