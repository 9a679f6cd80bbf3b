* two stacks of puf_cell with their challenge bits swapped: C3 drives QB, C11 drives Q
.subckt puf_cell BL BLB WL PRE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15 VDD VSS
X7 VDD q a_12_40# VDD sg13_lv_pmos w=0.15u l=0.13u
X2 a_12_40# CB3 qb VDD sg13_lv_pmos w=0.15u l=0.13u
X5 qb C3 a_12_90# VSS sg13_lv_nmos w=0.15u l=0.13u
X0 a_12_90# q vg VSS sg13_lv_nmos w=0.15u l=0.13u
X3 VDD qb a_88_40# VDD sg13_lv_pmos w=0.15u l=0.13u
X6 q CB11 a_88_40# VDD sg13_lv_pmos w=0.15u l=0.13u
X1 a_88_90# C11 q VSS sg13_lv_nmos w=0.15u l=0.13u
X4 vg qb a_88_90# VSS sg13_lv_nmos w=0.15u l=0.13u
.ends puf_cell
