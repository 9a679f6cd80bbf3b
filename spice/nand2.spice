* ==============================================================================
* nand2.spice   Two-input NAND, input A next to the output
* ==============================================================================

.subckt nand2 A B Y VDD VSS wp=0.30u wn=0.30u

XMPA  Y      A  VDD    VDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  m=1
XMPB  Y      B  VDD    VDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  m=1
XMNA  Y      A  stack  VSS  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  m=1
XMNB  stack  B  VSS    VSS  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  m=1

.ends nand2
