* ==============================================================================
* row_load.spice   Unselected rows of the array, lumped per line
* ==============================================================================

.subckt row_load
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 CG8 CG9 CG10 CG11 CG12 CG13 CG14 CG15
+ CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+ VDD VSS

XCOLUMN0   BL0   BLB0   CG0   CB0   VDD VSS  column_load
XCOLUMN1   BL1   BLB1   CG1   CB1   VDD VSS  column_load
XCOLUMN2   BL2   BLB2   CG2   CB2   VDD VSS  column_load
XCOLUMN3   BL3   BLB3   CG3   CB3   VDD VSS  column_load
XCOLUMN4   BL4   BLB4   CG4   CB4   VDD VSS  column_load
XCOLUMN5   BL5   BLB5   CG5   CB5   VDD VSS  column_load
XCOLUMN6   BL6   BLB6   CG6   CB6   VDD VSS  column_load
XCOLUMN7   BL7   BLB7   CG7   CB7   VDD VSS  column_load
XCOLUMN8   BL8   BLB8   CG8   CB8   VDD VSS  column_load
XCOLUMN9   BL9   BLB9   CG9   CB9   VDD VSS  column_load
XCOLUMN10  BL10  BLB10  CG10  CB10  VDD VSS  column_load
XCOLUMN11  BL11  BLB11  CG11  CB11  VDD VSS  column_load
XCOLUMN12  BL12  BLB12  CG12  CB12  VDD VSS  column_load
XCOLUMN13  BL13  BLB13  CG13  CB13  VDD VSS  column_load
XCOLUMN14  BL14  BLB14  CG14  CB14  VDD VSS  column_load
XCOLUMN15  BL15  BLB15  CG15  CB15  VDD VSS  column_load

.ends row_load
