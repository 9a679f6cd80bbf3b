* ==============================================================================
* wire.spice   Thin-metal wire estimate, one pi section
* ==============================================================================

* The length is given in um. The estimate takes 0.5 ohm/um and 0.1 fF/um and
* puts half of the capacitance at either end.
.subckt wire A B VSS length=10

XCA   A  VSS  cparasitic  C={length*0.05e-15}
R1    A  B    {length*0.5}
XCB   B  VSS  cparasitic  C={length*0.05e-15}

.ends wire
