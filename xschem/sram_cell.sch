v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long pull-up: low leakage,
writable at sf} -250 -90 0 1 0.2 0.2 {}
T {wide pull-down: read margin,
small footer share of leakage} -250 110 0 1 0.2 0.2 {}
T {long access: mismatch area,
small row current} -700 20 0 0 0.2 0.2 {}
T {long pull-up: low leakage,
writable at sf} 250 -90 0 0 0.2 0.2 {}
T {wide pull-down: read margin,
small footer share of leakage} 250 110 0 0 0.2 0.2 {}
T {long access: mismatch area,
small row current} 480 20 0 0 0.2 0.2 {}
N -700 -230 -420 -230 {lab=WL}
N -420 -230 420 -230 {lab=WL}
N -420 -230 -420 -30 {lab=WL}
N 420 -230 420 -30 {lab=WL}
N -700 -150 -120 -150 {lab=VDD}
N -120 -150 120 -150 {lab=VDD}
N -120 -150 -120 -80 {lab=VDD}
N 120 -150 120 -80 {lab=VDD}
N -700 -100 -460 -100 {lab=BL}
N -460 -100 -460 -60 {lab=BL}
N 460 -100 700 -100 {lab=BLB}
N 460 -100 460 -60 {lab=BLB}
N -460 0 -120 0 {lab=q}
N -120 -50 -120 -20 {lab=q}
N -120 -20 -120 0 {lab=q}
N -120 0 -120 50 {lab=q}
N -120 -20 -40 -20 {lab=q}
N -40 -20 40 20 {lab=q}
N 40 20 80 20 {lab=q}
N 80 -80 80 20 {lab=q}
N 80 20 80 80 {lab=q}
N 120 0 460 0 {lab=qb}
N 120 -50 120 -20 {lab=qb}
N 120 -20 120 0 {lab=qb}
N 120 0 120 50 {lab=qb}
N 40 -20 120 -20 {lab=qb}
N -40 20 40 -20 {lab=qb}
N -80 20 -40 20 {lab=qb}
N -80 -80 -80 20 {lab=qb}
N -80 20 -80 80 {lab=qb}
N -700 150 -120 150 {lab=SRC}
N -120 150 120 150 {lab=SRC}
N -120 110 -120 150 {lab=SRC}
N 120 110 120 150 {lab=SRC}
N -600 -30 -460 -30 {lab=VSS}
N 460 -30 600 -30 {lab=VSS}
N -250 80 -120 80 {lab=VSS}
N 120 80 250 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -80 0 1 {name=M3 l=0.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 1 {name=M1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=M4 l=0.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=M2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -30 0 1 {name=M5 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -30 0 0 {name=M6 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -30 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -30 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -250 80 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 80 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -280 0 0 0 {name=p11 sig_type=std_logic lab=q}
C {lab_wire.sym} 280 0 0 1 {name=p12 sig_type=std_logic lab=qb}
C {iopin.sym} -700 -100 0 1 {name=p1 lab=BL}
C {iopin.sym} 700 -100 0 0 {name=p2 lab=BLB}
C {ipin.sym} -700 -230 0 0 {name=p3 lab=WL}
C {iopin.sym} -700 150 0 1 {name=p4 lab=SRC}
C {iopin.sym} -700 -150 0 1 {name=p5 lab=VDD}
C {iopin.sym} -700 200 0 1 {name=p6 lab=VSS}
