* ==============================================================================
* inverter.spice   Static CMOS inverter
* ==============================================================================

.subckt inverter A Y VDD VSS wp=0.30u wn=0.15u l=0.13u

XMP   Y  A  VDD  VDD  sg13_lv_pmos  w={wp}  l={l}  ng=1  m=1
XMN   Y  A  VSS  VSS  sg13_lv_nmos  w={wn}  l={l}  ng=1  m=1

.ends inverter
