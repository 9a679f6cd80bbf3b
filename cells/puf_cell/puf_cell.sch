v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* puf_cell.sch   Reconfigurable PUF cell in floorplan order
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {MPQ and MPQB at minimum size
settle Q and QB well within 100 ns} 1790 -110 0 0 0.2 0.2 {}
T {MAQ and MAQB with long L keep
the low node below 150 mV
with a single branch on} 1790 -40 0 0 0.2 0.2 {}
N -200 -360 3800 -360 {lab=VDD}
N 360 -180 3520 -180 {lab=Q}
N 320 -140 3560 -140 {lab=QB}
N 280 160 3480 160 {lab=VG}
N -200 200 3500 200 {lab=PRE}
N -200 240 3840 240 {lab=VSS}
N -40 -100 -40 -360 {lab=VDD}
N 0 100 0 240 {lab=VSS}
N 120 -100 120 -360 {lab=VDD}
N 160 100 160 240 {lab=VSS}
N 280 -100 280 -360 {lab=VDD}
N 320 -100 320 -140 {lab=QB}
N 360 -100 360 -180 {lab=Q}
N 280 100 280 160 {lab=VG}
N 300 100 300 200 {lab=PRE}
N 320 100 320 240 {lab=VSS}
N 340 100 340 320 {lab=C7}
N 360 100 360 320 {lab=CB7}
N 440 -100 440 -360 {lab=VDD}
N 480 -100 480 -140 {lab=QB}
N 520 -100 520 -180 {lab=Q}
N 440 100 440 160 {lab=VG}
N 460 100 460 200 {lab=PRE}
N 480 100 480 240 {lab=VSS}
N 500 100 500 320 {lab=C6}
N 520 100 520 320 {lab=CB6}
N 600 -100 600 -360 {lab=VDD}
N 640 -100 640 -140 {lab=QB}
N 680 -100 680 -180 {lab=Q}
N 600 100 600 160 {lab=VG}
N 620 100 620 200 {lab=PRE}
N 640 100 640 240 {lab=VSS}
N 660 100 660 320 {lab=C5}
N 680 100 680 320 {lab=CB5}
N 760 -100 760 -360 {lab=VDD}
N 800 -100 800 -140 {lab=QB}
N 840 -100 840 -180 {lab=Q}
N 760 100 760 160 {lab=VG}
N 780 100 780 200 {lab=PRE}
N 800 100 800 240 {lab=VSS}
N 820 100 820 320 {lab=C4}
N 840 100 840 320 {lab=CB4}
N 920 -100 920 -360 {lab=VDD}
N 960 -100 960 -140 {lab=QB}
N 1000 -100 1000 -180 {lab=Q}
N 920 100 920 160 {lab=VG}
N 940 100 940 200 {lab=PRE}
N 960 100 960 240 {lab=VSS}
N 980 100 980 320 {lab=C3}
N 1000 100 1000 320 {lab=CB3}
N 1080 -100 1080 -360 {lab=VDD}
N 1120 -100 1120 -140 {lab=QB}
N 1160 -100 1160 -180 {lab=Q}
N 1080 100 1080 160 {lab=VG}
N 1100 100 1100 200 {lab=PRE}
N 1120 100 1120 240 {lab=VSS}
N 1140 100 1140 320 {lab=C2}
N 1160 100 1160 320 {lab=CB2}
N 1240 -100 1240 -360 {lab=VDD}
N 1280 -100 1280 -140 {lab=QB}
N 1320 -100 1320 -180 {lab=Q}
N 1240 100 1240 160 {lab=VG}
N 1260 100 1260 200 {lab=PRE}
N 1280 100 1280 240 {lab=VSS}
N 1300 100 1300 320 {lab=C1}
N 1320 100 1320 320 {lab=CB1}
N 1400 -100 1400 -360 {lab=VDD}
N 1440 -100 1440 -140 {lab=QB}
N 1480 -100 1480 -180 {lab=Q}
N 1400 100 1400 160 {lab=VG}
N 1420 100 1420 200 {lab=PRE}
N 1440 100 1440 240 {lab=VSS}
N 1460 100 1460 320 {lab=C0}
N 1480 100 1480 320 {lab=CB0}
N 1620 -300 1620 -440 {lab=BL}
N 1620 -240 1620 -180 {lab=Q}
N 1620 -270 1720 -270 {lab=VSS}
N 1720 -270 1720 240 {lab=VSS}
N 1580 -270 1580 -400 {lab=WL}
N 1580 -400 2260 -400 {lab=WL}
N 1920 -400 1920 -440 {lab=WL}
N 2260 -270 2260 -400 {lab=WL}
N 1800 -300 1800 -360 {lab=VDD}
N 1800 -240 1800 -180 {lab=Q}
N 1800 -270 1890 -270 {lab=VDD}
N 1890 -270 1890 -360 {lab=VDD}
N 1760 -270 1760 200 {lab=PRE}
N 2040 -300 2040 -360 {lab=VDD}
N 2040 -240 2040 -140 {lab=QB}
N 2040 -270 1950 -270 {lab=VDD}
N 1950 -270 1950 -360 {lab=VDD}
N 2080 -270 2080 200 {lab=PRE}
N 2220 -300 2220 -440 {lab=BLB}
N 2220 -240 2220 -140 {lab=QB}
N 2220 -270 2120 -270 {lab=VSS}
N 2120 -270 2120 240 {lab=VSS}
N 2360 -100 2360 -360 {lab=VDD}
N 2400 -100 2400 -180 {lab=Q}
N 2440 -100 2440 -140 {lab=QB}
N 2360 100 2360 160 {lab=VG}
N 2380 100 2380 200 {lab=PRE}
N 2400 100 2400 240 {lab=VSS}
N 2420 100 2420 320 {lab=C8}
N 2440 100 2440 320 {lab=CB8}
N 2520 -100 2520 -360 {lab=VDD}
N 2560 -100 2560 -180 {lab=Q}
N 2600 -100 2600 -140 {lab=QB}
N 2520 100 2520 160 {lab=VG}
N 2540 100 2540 200 {lab=PRE}
N 2560 100 2560 240 {lab=VSS}
N 2580 100 2580 320 {lab=C9}
N 2600 100 2600 320 {lab=CB9}
N 2680 -100 2680 -360 {lab=VDD}
N 2720 -100 2720 -180 {lab=Q}
N 2760 -100 2760 -140 {lab=QB}
N 2680 100 2680 160 {lab=VG}
N 2700 100 2700 200 {lab=PRE}
N 2720 100 2720 240 {lab=VSS}
N 2740 100 2740 320 {lab=C10}
N 2760 100 2760 320 {lab=CB10}
N 2840 -100 2840 -360 {lab=VDD}
N 2880 -100 2880 -180 {lab=Q}
N 2920 -100 2920 -140 {lab=QB}
N 2840 100 2840 160 {lab=VG}
N 2860 100 2860 200 {lab=PRE}
N 2880 100 2880 240 {lab=VSS}
N 2900 100 2900 320 {lab=C11}
N 2920 100 2920 320 {lab=CB11}
N 3000 -100 3000 -360 {lab=VDD}
N 3040 -100 3040 -180 {lab=Q}
N 3080 -100 3080 -140 {lab=QB}
N 3000 100 3000 160 {lab=VG}
N 3020 100 3020 200 {lab=PRE}
N 3040 100 3040 240 {lab=VSS}
N 3060 100 3060 320 {lab=C12}
N 3080 100 3080 320 {lab=CB12}
N 3160 -100 3160 -360 {lab=VDD}
N 3200 -100 3200 -180 {lab=Q}
N 3240 -100 3240 -140 {lab=QB}
N 3160 100 3160 160 {lab=VG}
N 3180 100 3180 200 {lab=PRE}
N 3200 100 3200 240 {lab=VSS}
N 3220 100 3220 320 {lab=C13}
N 3240 100 3240 320 {lab=CB13}
N 3320 -100 3320 -360 {lab=VDD}
N 3360 -100 3360 -180 {lab=Q}
N 3400 -100 3400 -140 {lab=QB}
N 3320 100 3320 160 {lab=VG}
N 3340 100 3340 200 {lab=PRE}
N 3360 100 3360 240 {lab=VSS}
N 3380 100 3380 320 {lab=C14}
N 3400 100 3400 320 {lab=CB14}
N 3480 -100 3480 -360 {lab=VDD}
N 3520 -100 3520 -180 {lab=Q}
N 3560 -100 3560 -140 {lab=QB}
N 3480 100 3480 160 {lab=VG}
N 3500 100 3500 200 {lab=PRE}
N 3520 100 3520 240 {lab=VSS}
N 3540 100 3540 320 {lab=C15}
N 3560 100 3560 320 {lab=CB15}
N 3640 -100 3640 -360 {lab=VDD}
N 3680 100 3680 240 {lab=VSS}
N 3800 -100 3800 -360 {lab=VDD}
N 3840 100 3840 240 {lab=VSS}
C {puf_cell/puf_dummy.sym} 0 0 0 0 {name=XDL0}
C {puf_cell/puf_dummy.sym} 160 0 0 0 {name=XDL1}
C {puf_cell/puf_column.sym} 320 0 0 0 {name=XL7}
C {puf_cell/puf_column.sym} 480 0 0 0 {name=XL6}
C {puf_cell/puf_column.sym} 640 0 0 0 {name=XL5}
C {puf_cell/puf_column.sym} 800 0 0 0 {name=XL4}
C {puf_cell/puf_column.sym} 960 0 0 0 {name=XL3}
C {puf_cell/puf_column.sym} 1120 0 0 0 {name=XL2}
C {puf_cell/puf_column.sym} 1280 0 0 0 {name=XL1}
C {puf_cell/puf_column.sym} 1440 0 0 0 {name=XL0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -270 0 0 {name=MPQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -270 0 1 {name=MPQB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -270 0 0 {name=MAQ
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -270 0 1 {name=MAQB
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {puf_cell/puf_column.sym} 2400 0 0 0 {name=XR0}
C {puf_cell/puf_column.sym} 2560 0 0 0 {name=XR1}
C {puf_cell/puf_column.sym} 2720 0 0 0 {name=XR2}
C {puf_cell/puf_column.sym} 2880 0 0 0 {name=XR3}
C {puf_cell/puf_column.sym} 3040 0 0 0 {name=XR4}
C {puf_cell/puf_column.sym} 3200 0 0 0 {name=XR5}
C {puf_cell/puf_column.sym} 3360 0 0 0 {name=XR6}
C {puf_cell/puf_column.sym} 3520 0 0 0 {name=XR7}
C {puf_cell/puf_dummy.sym} 3680 0 0 0 {name=XDR0}
C {puf_cell/puf_dummy.sym} 3840 0 0 0 {name=XDR1}
C {lab_wire.sym} 430 -180 0 0 {name=l1 sig_type=std_logic lab=Q}
C {lab_wire.sym} 430 -140 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_wire.sym} 430 160 0 0 {name=l3 sig_type=std_logic lab=VG}
C {lab_wire.sym} 1700 -180 0 0 {name=l4 sig_type=std_logic lab=Q}
C {lab_wire.sym} 1700 -140 0 0 {name=l5 sig_type=std_logic lab=QB}
C {lab_wire.sym} 3470 -180 0 0 {name=l6 sig_type=std_logic lab=Q}
C {lab_wire.sym} 3470 -140 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_wire.sym} 3470 160 0 0 {name=l8 sig_type=std_logic lab=VG}
C {iopin.sym} 1620 -440 3 0 {name=p1 lab=BL}
C {iopin.sym} 2220 -440 3 0 {name=p2 lab=BLB}
C {ipin.sym} 1920 -440 1 0 {name=p3 lab=WL}
C {ipin.sym} -200 200 0 0 {name=p4 lab=PRE}
C {ipin.sym} 1460 320 3 0 {name=p5 lab=C0}
C {ipin.sym} 1300 320 3 0 {name=p6 lab=C1}
C {ipin.sym} 1140 320 3 0 {name=p7 lab=C2}
C {ipin.sym} 980 320 3 0 {name=p8 lab=C3}
C {ipin.sym} 820 320 3 0 {name=p9 lab=C4}
C {ipin.sym} 660 320 3 0 {name=p10 lab=C5}
C {ipin.sym} 500 320 3 0 {name=p11 lab=C6}
C {ipin.sym} 340 320 3 0 {name=p12 lab=C7}
C {ipin.sym} 2420 320 3 0 {name=p13 lab=C8}
C {ipin.sym} 2580 320 3 0 {name=p14 lab=C9}
C {ipin.sym} 2740 320 3 0 {name=p15 lab=C10}
C {ipin.sym} 2900 320 3 0 {name=p16 lab=C11}
C {ipin.sym} 3060 320 3 0 {name=p17 lab=C12}
C {ipin.sym} 3220 320 3 0 {name=p18 lab=C13}
C {ipin.sym} 3380 320 3 0 {name=p19 lab=C14}
C {ipin.sym} 3540 320 3 0 {name=p20 lab=C15}
C {ipin.sym} 1480 320 3 0 {name=p21 lab=CB0}
C {ipin.sym} 1320 320 3 0 {name=p22 lab=CB1}
C {ipin.sym} 1160 320 3 0 {name=p23 lab=CB2}
C {ipin.sym} 1000 320 3 0 {name=p24 lab=CB3}
C {ipin.sym} 840 320 3 0 {name=p25 lab=CB4}
C {ipin.sym} 680 320 3 0 {name=p26 lab=CB5}
C {ipin.sym} 520 320 3 0 {name=p27 lab=CB6}
C {ipin.sym} 360 320 3 0 {name=p28 lab=CB7}
C {ipin.sym} 2440 320 3 0 {name=p29 lab=CB8}
C {ipin.sym} 2600 320 3 0 {name=p30 lab=CB9}
C {ipin.sym} 2760 320 3 0 {name=p31 lab=CB10}
C {ipin.sym} 2920 320 3 0 {name=p32 lab=CB11}
C {ipin.sym} 3080 320 3 0 {name=p33 lab=CB12}
C {ipin.sym} 3240 320 3 0 {name=p34 lab=CB13}
C {ipin.sym} 3400 320 3 0 {name=p35 lab=CB14}
C {ipin.sym} 3560 320 3 0 {name=p36 lab=CB15}
C {iopin.sym} -200 -360 0 1 {name=p37 lab=VDD}
C {iopin.sym} -200 240 0 1 {name=p38 lab=VSS}
