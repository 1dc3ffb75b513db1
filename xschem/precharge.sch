v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 um: restores a full write swing in well under a phase at ss_cold} 140 -20 0 0 0.25 0.25 {}
T {same as the BL pull-up} 140 180 0 0 0.25 0.25 {}
T {equaliser, narrower: it only shares charge between the lines} 140 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=PRE_N}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=BLB}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=PRE_N}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l12 lab=BLB}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
