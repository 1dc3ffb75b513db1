v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long pull-up: low leakage, writable at sf} -260 -140 0 0 0.25 0.25 {}
T {wide pull-down: read margin, small footer share of leakage} -260 110 0 0 0.25 0.25 {}
T {long access: mismatch area, small row current} -660 50 0 0 0.25 0.25 {}
T {long pull-up: low leakage, writable at sf} 140 -140 0 0 0.25 0.25 {}
T {wide pull-down: read margin, small footer share of leakage} 140 110 0 0 0.25 0.25 {}
T {long access: mismatch area, small row current} 540 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=M3 l=0.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -60 0 0 {name=l2 lab=qb}
C {lab_pin.sym} -180 -30 0 1 {name=l3 lab=q}
C {lab_pin.sym} -180 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l5 lab=q}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=qb}
C {lab_pin.sym} -180 90 0 1 {name=l7 lab=SRC}
C {lab_pin.sym} -180 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4 l=0.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=q}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=qb}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=q}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=SRC}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M5 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -620 0 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -580 30 0 1 {name=l19 lab=q}
C {lab_pin.sym} -580 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {iopin.sym} -500 -250 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -190 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -160 0 0 {name=p4 lab=SRC}
C {iopin.sym} -500 -130 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=VSS}
