* ==============================================================================
* and2.spice   Two-input AND with a sized output stage
* ==============================================================================

.subckt and2 A B Y VDD VSS wp=0.60u wn=0.30u

XNAND  A  B  y_b  VDD VSS  nand2     wp=0.30u  wn=0.30u   $ one output gate
XOUT   y_b   Y    VDD VSS  inverter  wp={wp}   wn={wn}

.ends and2
