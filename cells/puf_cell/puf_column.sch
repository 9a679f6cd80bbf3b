v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* puf_column.sch   Challenge-gated inverter with its footer finger
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {minimum size, mismatch sets the response} 150 -240 0 0 0.2 0.2 {}
T {minimum size, an off switch loads OUT least} 150 -140 0 0 0.2 0.2 {}
T {as MPS} 150 0 0 0 0.2 0.2 {}
T {as MPI} 150 100 0 0 0.2 0.2 {}
T {pulls VG below 10% of VDD 1 ns after PRE
with all 16 columns on (0xFFFF) at ss_cold} 150 240 0 0 0.2 0.2 {}
N -200 -280 120 -280 {lab=VDD}
N 20 -280 20 -250 {lab=VDD}
N 20 -220 120 -220 {lab=VDD}
N 20 -190 20 -150 {lab=PM}
N 20 -120 120 -120 {lab=VDD}
N 120 -280 120 -120 {lab=VDD}
N 20 -90 20 -10 {lab=OUT}
N 20 -50 460 -50 {lab=OUT}
N 20 50 20 90 {lab=NM}
N 20 150 20 230 {lab=VG}
N -200 190 20 190 {lab=VG}
N 20 20 120 20 {lab=VSS}
N 20 120 120 120 {lab=VSS}
N 20 260 120 260 {lab=VSS}
N 120 20 120 320 {lab=VSS}
N 20 290 20 320 {lab=VSS}
N -200 320 120 320 {lab=VSS}
N -200 -220 -20 -220 {lab=IN}
N -80 -220 -80 120 {lab=IN}
N -80 120 -20 120 {lab=IN}
N -200 -120 -20 -120 {lab=CB}
N -200 20 -20 20 {lab=C}
N -200 260 -20 260 {lab=PRE}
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
C {ipin.sym} -200 -220 0 0 {name=p1 lab=IN}
C {iopin.sym} 460 -50 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 20 0 0 {name=p3 lab=C}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=CB}
C {iopin.sym} -200 190 0 1 {name=p5 lab=VG}
C {ipin.sym} -200 260 0 0 {name=p6 lab=PRE}
C {iopin.sym} -200 -280 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p8 lab=VSS}
C {lab_wire.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=PM}
C {lab_wire.sym} 20 70 0 0 {name=l2 sig_type=std_logic lab=NM}
