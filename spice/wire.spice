* ==============================================================================
* wire.spice   Thin-metal wire estimate, one pi section
* ==============================================================================

* The length is given in um, with the capacitance (F) and resistance (ohm) of
* one um. The default estimate takes 0.5 ohm/um and 0.1 fF/um. Half of the
* capacitance sits at either end.
.subckt wire A B VSS length=10 cap=0.1e-15 ohms=0.5

XCA   A  VSS  cparasitic  C={length*cap/2}
R1    A  B    {length*ohms}
XCB   B  VSS  cparasitic  C={length*cap/2}

.ends wire
