v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* puf_dummy.sym   Edge dummy column, outline of an inverter column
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
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {dash=4}
L 4 -40 -100 -40 -80 {}
L 4 0 80 0 100 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VDD} -40 -76 0 0 0.15 0.15 {hcenter=true}
T {VSS} -4 76 3 0 0.15 0.15 {}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -14 0 0 0.15 0.15 {hcenter=true}
