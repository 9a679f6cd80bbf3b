v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 180 -60 180 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
L 4 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=OUT dir=inout}
L 4 -80 20 -60 20 {}
T {OUT} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=C dir=in}
L 4 -80 40 -60 40 {}
T {C} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=CB dir=in}
L 4 -80 60 -60 60 {}
T {CB} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VG dir=inout}
L 4 -80 80 -60 80 {}
T {VG} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=PRE dir=in}
L 4 -80 100 -60 100 {}
T {PRE} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VDD dir=inout}
L 4 -80 120 -60 120 {}
T {VDD} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VSS dir=inout}
L 4 -80 140 -60 140 {}
T {VSS} -55 134 0 0 0.15 0.15 {}
T {@symname} -50 185 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
T {inverter column} -50 205 0 0 0.12 0.12 {}
