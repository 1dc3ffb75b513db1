v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum length: longer lv NMOS leak more per on conductance} -60 50 0 0 0.25 0.25 {}
T {3 um: SRC below 70 mV in a full row read} -60 70 0 0 0.25 0.25 {}
T {minimum size: weakest diode, sets idle SRC} 440 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SRC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=SRC}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SRC}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {iopin.sym} -500 -250 0 0 {name=p1 lab=SRC}
C {ipin.sym} -500 -220 0 0 {name=p2 lab=SL}
C {iopin.sym} -500 -190 0 0 {name=p3 lab=VSS}
