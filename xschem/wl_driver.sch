v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/logic_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}
T {long pull-up: off in idle, 42 fF word line, wide for the split at SAE} 60 -130 0 0 0.25 0.25 {}
T {word line fall} 60 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.35u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {opin.sym} -400 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
