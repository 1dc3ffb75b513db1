v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/column_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}
T {long: low idle leakage, a phase to settle} 140 -210 0 0 0.25 0.25 {}
T {minimum size} 140 -10 0 0 0.25 0.25 {}
T {enable next to BL: D never loads a bitline} 740 -210 0 0 0.25 0.25 {}
T {second enable: two off devices leak a quarter} 740 -10 0 0 0.25 0.25 {}
T {stack empties BL in 0.5 ns at ss_cold} 740 190 0 0 0.25 0.25 {}
T {as M3} 1340 -210 0 0 0.25 0.25 {}
T {as M4} 1340 -10 0 0 0.25 0.25 {}
T {as M5} 1340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=d_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=d_n}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l9 lab=WEN}
C {lab_pin.sym} 620 -230 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 620 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l12 lab=bl_enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=WEN}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=bl_enable}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=bl_data}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l17 lab=d_n}
C {lab_pin.sym} 620 170 0 1 {name=l18 lab=bl_data}
C {lab_pin.sym} 620 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l21 lab=WEN}
C {lab_pin.sym} 1220 -230 0 1 {name=l22 lab=BLB}
C {lab_pin.sym} 1220 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -170 0 1 {name=l24 lab=blb_enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=WEN}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=blb_enable}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=blb_data}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1220 170 0 1 {name=l30 lab=blb_data}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l32 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=WEN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
