v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
T {edge dummy column} -50 85 0 0 0.12 0.12 {}
