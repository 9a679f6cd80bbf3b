v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* puf_cell.sym   Reconfigurable PUF cell, one row bit
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 420 -80 420 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 -100 340 -80 340 {}
L 4 -100 360 -80 360 {}
L 4 -100 380 -80 380 {}
L 4 -100 400 -80 400 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 80 200 100 200 {}
L 4 80 220 100 220 {}
L 4 80 240 100 240 {}
L 4 80 260 100 260 {}
L 4 80 280 100 280 {}
L 4 80 300 100 300 {}
L 4 80 320 100 320 {}
L 4 80 340 100 340 {}
L 4 80 360 100 360 {}
L 4 80 380 100 380 {}
L 4 80 400 100 400 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=WL dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PRE dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=C0 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=C1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=C2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=C3 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=C4 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=C5 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=C6 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=C7 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=C8 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=C9 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=C10 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=C11 dir=in}
B 5 -102.5 337.5 -97.5 342.5 {name=C12 dir=in}
B 5 -102.5 357.5 -97.5 362.5 {name=C13 dir=in}
B 5 -102.5 377.5 -97.5 382.5 {name=C14 dir=in}
B 5 -102.5 397.5 -97.5 402.5 {name=C15 dir=in}
B 5 97.5 97.5 102.5 102.5 {name=CB0 dir=in}
B 5 97.5 117.5 102.5 122.5 {name=CB1 dir=in}
B 5 97.5 137.5 102.5 142.5 {name=CB2 dir=in}
B 5 97.5 157.5 102.5 162.5 {name=CB3 dir=in}
B 5 97.5 177.5 102.5 182.5 {name=CB4 dir=in}
B 5 97.5 197.5 102.5 202.5 {name=CB5 dir=in}
B 5 97.5 217.5 102.5 222.5 {name=CB6 dir=in}
B 5 97.5 237.5 102.5 242.5 {name=CB7 dir=in}
B 5 97.5 257.5 102.5 262.5 {name=CB8 dir=in}
B 5 97.5 277.5 102.5 282.5 {name=CB9 dir=in}
B 5 97.5 297.5 102.5 302.5 {name=CB10 dir=in}
B 5 97.5 317.5 102.5 322.5 {name=CB11 dir=in}
B 5 97.5 337.5 102.5 342.5 {name=CB12 dir=in}
B 5 97.5 357.5 102.5 362.5 {name=CB13 dir=in}
B 5 97.5 377.5 102.5 382.5 {name=CB14 dir=in}
B 5 97.5 397.5 102.5 402.5 {name=CB15 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {BL} -75 -6 0 0 0.15 0.15 {}
T {BLB} -75 14 0 0 0.15 0.15 {}
T {WL} -75 34 0 0 0.15 0.15 {}
T {PRE} -75 54 0 0 0.15 0.15 {}
T {C0} -75 94 0 0 0.15 0.15 {}
T {C1} -75 114 0 0 0.15 0.15 {}
T {C2} -75 134 0 0 0.15 0.15 {}
T {C3} -75 154 0 0 0.15 0.15 {}
T {C4} -75 174 0 0 0.15 0.15 {}
T {C5} -75 194 0 0 0.15 0.15 {}
T {C6} -75 214 0 0 0.15 0.15 {}
T {C7} -75 234 0 0 0.15 0.15 {}
T {C8} -75 254 0 0 0.15 0.15 {}
T {C9} -75 274 0 0 0.15 0.15 {}
T {C10} -75 294 0 0 0.15 0.15 {}
T {C11} -75 314 0 0 0.15 0.15 {}
T {C12} -75 334 0 0 0.15 0.15 {}
T {C13} -75 354 0 0 0.15 0.15 {}
T {C14} -75 374 0 0 0.15 0.15 {}
T {C15} -75 394 0 0 0.15 0.15 {}
T {VDD} 75 -6 0 1 0.15 0.15 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
T {CB0} 75 94 0 1 0.15 0.15 {}
T {CB1} 75 114 0 1 0.15 0.15 {}
T {CB2} 75 134 0 1 0.15 0.15 {}
T {CB3} 75 154 0 1 0.15 0.15 {}
T {CB4} 75 174 0 1 0.15 0.15 {}
T {CB5} 75 194 0 1 0.15 0.15 {}
T {CB6} 75 214 0 1 0.15 0.15 {}
T {CB7} 75 234 0 1 0.15 0.15 {}
T {CB8} 75 254 0 1 0.15 0.15 {}
T {CB9} 75 274 0 1 0.15 0.15 {}
T {CB10} 75 294 0 1 0.15 0.15 {}
T {CB11} 75 314 0 1 0.15 0.15 {}
T {CB12} 75 334 0 1 0.15 0.15 {}
T {CB13} 75 354 0 1 0.15 0.15 {}
T {CB14} 75 374 0 1 0.15 0.15 {}
T {CB15} 75 394 0 1 0.15 0.15 {}
T {@name} 0 -45 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 200 0 0 0.2 0.2 {hcenter=true}
