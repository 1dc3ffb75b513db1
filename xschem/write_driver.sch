v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long: low idle leakage,
a phase to settle} 140 -110 0 0 0.2 0.2 {}
T {minimum size} 140 10 0 0 0.2 0.2 {}
T {enable next to BL:
D never loads a bitline} 560 -120 0 0 0.2 0.2 {}
T {second enable: two off
devices leak a quarter} 560 0 0 0 0.2 0.2 {}
T {stack empties BL in
0.5 ns at ss_cold} 560 120 0 0 0.2 0.2 {}
T {as M3} 1160 -110 0 0 0.2 0.2 {}
T {as M4} 1160 10 0 0 0.2 0.2 {}
T {as M5} 1160 130 0 0 0.2 0.2 {}
N -200 -200 360 -200 {lab=WEN}
N 360 -200 940 -200 {lab=WEN}
N 360 -200 360 -100 {lab=WEN}
N 360 -100 360 20 {lab=WEN}
N 360 -100 380 -100 {lab=WEN}
N 360 20 380 20 {lab=WEN}
N 940 -200 940 -100 {lab=WEN}
N 940 -100 940 20 {lab=WEN}
N 940 -100 980 -100 {lab=WEN}
N 940 20 980 20 {lab=WEN}
N 420 -260 1300 -260 {lab=BL}
N 420 -260 420 -130 {lab=BL}
N 1020 -220 1300 -220 {lab=BLB}
N 1020 -220 1020 -130 {lab=BLB}
N -200 -160 20 -160 {lab=VDD}
N 20 -160 20 -100 {lab=VDD}
N -200 -40 -20 -40 {lab=D}
N -20 -100 -20 -40 {lab=D}
N -20 -40 -20 200 {lab=D}
N -20 200 960 200 {lab=D}
N 960 140 960 200 {lab=D}
N 960 140 980 140 {lab=D}
N 20 -70 20 -40 {lab=d_n}
N 20 -40 20 -10 {lab=d_n}
N 20 -40 300 -40 {lab=d_n}
N 300 -40 300 140 {lab=d_n}
N 300 140 380 140 {lab=d_n}
N 420 -70 420 -10 {lab=bl_enable}
N 420 50 420 110 {lab=bl_data}
N 1020 -70 1020 -10 {lab=blb_enable}
N 1020 50 1020 110 {lab=blb_data}
N 420 -100 540 -100 {lab=VSS}
N 420 20 540 20 {lab=VSS}
N 420 140 540 140 {lab=VSS}
N 540 -100 540 20 {lab=VSS}
N 540 20 540 140 {lab=VSS}
N 1020 -100 1140 -100 {lab=VSS}
N 1020 20 1140 20 {lab=VSS}
N 1020 140 1140 140 {lab=VSS}
N 1140 -100 1140 20 {lab=VSS}
N 1140 20 1140 140 {lab=VSS}
N 20 20 20 260 {lab=VSS}
N 420 140 420 260 {lab=VSS}
N 1020 140 1020 260 {lab=VSS}
N -200 260 20 260 {lab=VSS}
N 20 260 420 260 {lab=VSS}
N 420 260 1020 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 180 -40 0 1 {name=p7 sig_type=std_logic lab=d_n}
C {lab_wire.sym} 420 -40 0 1 {name=p8 sig_type=std_logic lab=bl_enable}
C {lab_wire.sym} 420 80 0 1 {name=p9 sig_type=std_logic lab=bl_data}
C {lab_wire.sym} 1020 -40 0 1 {name=p10 sig_type=std_logic lab=blb_enable}
C {lab_wire.sym} 1020 80 0 1 {name=p11 sig_type=std_logic lab=blb_data}
C {iopin.sym} 1300 -260 0 0 {name=p1 lab=BL}
C {iopin.sym} 1300 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=D}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=WEN}
C {iopin.sym} -200 -160 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p6 lab=VSS}
