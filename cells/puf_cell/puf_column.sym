v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* puf_column.sym   Inverter column, drawn as it stands in the array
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
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 40 -100 40 -80 {}
L 4 20 80 20 100 {}
L 4 40 80 40 100 {}
L 4 -40 80 -40 100 {}
L 4 -20 80 -20 100 {}
L 4 -40 -100 -40 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=IN dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=OUT dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=C dir=in}
B 5 37.5 97.5 42.5 102.5 {name=CB dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=VG dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=PRE dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VDD} -40 -76 0 0 0.15 0.15 {hcenter=true}
T {IN} 0 -76 0 0 0.15 0.15 {hcenter=true}
T {OUT} 40 -76 0 0 0.15 0.15 {hcenter=true}
T {VG} -44 76 3 0 0.15 0.15 {}
T {PRE} -24 76 3 0 0.15 0.15 {}
T {VSS} -4 76 3 0 0.15 0.15 {}
T {C} 16 76 3 0 0.15 0.15 {}
T {CB} 36 76 3 0 0.15 0.15 {}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@symname} 0 -14 0 0 0.15 0.15 {hcenter=true}
