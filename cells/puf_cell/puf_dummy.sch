v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* puf_dummy.sch   Edge dummy column, every device held off
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {sized as the array devices of a column} 150 -60 0 0 0.2 0.2 {}
T {sized as a footer finger} 150 240 0 0 0.2 0.2 {}
N -200 -280 120 -280 {lab=VDD}
N 20 -280 20 -250 {lab=VDD}
N -80 -280 -80 -120 {lab=VDD}
N -80 -220 -20 -220 {lab=VDD}
N -80 -120 -20 -120 {lab=VDD}
N 120 -280 120 -70 {lab=VDD}
N 20 -220 120 -220 {lab=VDD}
N 20 -190 20 -150 {lab=VDD}
N 20 -170 120 -170 {lab=VDD}
N 20 -120 120 -120 {lab=VDD}
N 20 -90 20 -70 {lab=VDD}
N 20 -70 120 -70 {lab=VDD}
N 20 -10 20 -30 {lab=VSS}
N 20 -30 120 -30 {lab=VSS}
N 120 -30 120 320 {lab=VSS}
N 20 20 120 20 {lab=VSS}
N 20 50 20 90 {lab=VSS}
N 20 70 120 70 {lab=VSS}
N 20 120 120 120 {lab=VSS}
N 20 150 20 230 {lab=VSS}
N 20 190 120 190 {lab=VSS}
N 20 260 120 260 {lab=VSS}
N 20 290 20 320 {lab=VSS}
N -200 320 120 320 {lab=VSS}
N -80 20 -80 320 {lab=VSS}
N -80 20 -20 20 {lab=VSS}
N -80 120 -20 120 {lab=VSS}
N -80 260 -20 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -200 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p2 lab=VSS}
