* ==============================================================================
* row_gate.spice   Per-row gate of the true challenge lines
* ==============================================================================

.subckt row_gate
+ CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 CG8 CG9 CG10 CG11 CG12 CG13 CG14 CG15
+ RSEL
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ VDD VSS

* The true lines of an unselected row stay low, so reads of other rows do not
* pump its stack nodes and virtual ground, whose footer is off. The output
* NMOS alone holds a low C against the CB lines on either side, which switch
* at every CEN edge. At 0.8 um it keeps C within 6% of VDD at ff_hot.
XBIT0    CG0   RSEL  C0    VDD VSS  and2  wp=0.80u  wn=0.80u   $ wp for 16 cell gates and 320 um in 0.3 ns
XBIT1    CG1   RSEL  C1    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT2    CG2   RSEL  C2    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT3    CG3   RSEL  C3    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT4    CG4   RSEL  C4    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT5    CG5   RSEL  C5    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT6    CG6   RSEL  C6    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT7    CG7   RSEL  C7    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT8    CG8   RSEL  C8    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT9    CG9   RSEL  C9    VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT10   CG10  RSEL  C10   VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT11   CG11  RSEL  C11   VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT12   CG12  RSEL  C12   VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT13   CG13  RSEL  C13   VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT14   CG14  RSEL  C14   VDD VSS  and2  wp=0.80u  wn=0.80u
XBIT15   CG15  RSEL  C15   VDD VSS  and2  wp=0.80u  wn=0.80u

.ends row_gate
