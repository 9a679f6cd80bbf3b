* buffer pair whose output is named like its input port
.subckt buffer_pair EVAL OUT VDD VSS
XIN   EVAL  eval_b  VDD VSS  inverter  wp=0.30u  wn=0.15u
XOUT  eval_b  eval  VDD VSS  inverter  wp=0.80u  wn=0.40u   $ drives the port itself
XLOAD eval  OUT  VDD VSS  inverter
.ends buffer_pair
