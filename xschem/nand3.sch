v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/logic_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}
T {on in idle, so minimum length} 60 -160 0 0 0.25 0.25 {}
T {narrow stack: leaks in idle, enable nearest Y} 60 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l9 lab=C}
C {lab_pin.sym} 420 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l13 lab=C}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l16 lab=mid_c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l17 lab=B}
C {lab_pin.sym} 20 150 0 1 {name=l18 lab=mid_c}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l20 lab=mid_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=A}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=mid_b}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=C}
C {opin.sym} -400 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
