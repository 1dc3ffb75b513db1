v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long pull-ups: one NAND2 a group is low in idle} 440 -110 0 0 0.2 0.2 {}
T {2x width for the series pair} 160 90 0 0 0.2 0.2 {}
N -200 -170 20 -170 {lab=VDD}
N 20 -170 320 -170 {lab=VDD}
N 20 -170 20 -100 {lab=VDD}
N 320 -170 320 -100 {lab=VDD}
N 20 -70 20 -20 {lab=Y}
N 20 -20 20 10 {lab=Y}
N 320 -70 320 -20 {lab=Y}
N 20 -20 320 -20 {lab=Y}
N 320 -20 460 -20 {lab=Y}
N -200 100 -80 100 {lab=A}
N -80 -100 -80 100 {lab=A}
N -80 100 -80 160 {lab=A}
N -80 -100 -20 -100 {lab=A}
N -80 160 -20 160 {lab=A}
N -200 40 -40 40 {lab=B}
N -40 40 -20 40 {lab=B}
N -40 -40 -40 40 {lab=B}
N -40 -40 240 -40 {lab=B}
N 240 -100 240 -40 {lab=B}
N 240 -100 280 -100 {lab=B}
N 20 70 20 130 {lab=mid}
N 20 40 130 40 {lab=VSS}
N 130 40 130 230 {lab=VSS}
N 20 160 20 230 {lab=VSS}
N -200 230 20 230 {lab=VSS}
N 20 230 130 230 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.25u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2 l=0.25u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 20 100 0 1 {name=p6 sig_type=std_logic lab=mid}
C {ipin.sym} -200 100 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {opin.sym} 460 -20 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -170 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 230 0 1 {name=p5 lab=VSS}
