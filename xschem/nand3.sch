v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {on in idle, so minimum length} 740 -110 0 0 0.2 0.2 {}
T {0.9 um stack: pulls the word-line
driver's wide gate down fast,
enable nearest Y} 760 150 0 0 0.2 0.2 {}
N -200 -170 20 -170 {lab=VDD}
N 20 -170 320 -170 {lab=VDD}
N 320 -170 620 -170 {lab=VDD}
N 20 -170 20 -100 {lab=VDD}
N 320 -170 320 -100 {lab=VDD}
N 620 -170 620 -100 {lab=VDD}
N 20 -70 20 -20 {lab=Y}
N 320 -70 320 -20 {lab=Y}
N 620 -70 620 -20 {lab=Y}
N 620 -20 620 10 {lab=Y}
N 20 -20 320 -20 {lab=Y}
N 320 -20 620 -20 {lab=Y}
N 620 -20 760 -20 {lab=Y}
N -200 40 580 40 {lab=C}
N 580 -100 580 40 {lab=C}
N -200 160 280 160 {lab=B}
N 280 160 580 160 {lab=B}
N 280 -100 280 160 {lab=B}
N -200 280 -20 280 {lab=A}
N -20 280 580 280 {lab=A}
N -20 -100 -20 280 {lab=A}
N 620 70 620 130 {lab=mid_c}
N 620 190 620 250 {lab=mid_b}
N 620 40 730 40 {lab=VSS}
N 620 160 730 160 {lab=VSS}
N 730 40 730 160 {lab=VSS}
N 730 160 730 340 {lab=VSS}
N 620 280 620 340 {lab=VSS}
N -200 340 620 340 {lab=VSS}
N 620 340 730 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 620 100 0 1 {name=p7 sig_type=std_logic lab=mid_c}
C {lab_wire.sym} 620 220 0 1 {name=p8 sig_type=std_logic lab=mid_b}
C {ipin.sym} -200 280 0 0 {name=p1 lab=A}
C {ipin.sym} -200 160 0 0 {name=p2 lab=B}
C {ipin.sym} -200 40 0 0 {name=p3 lab=C}
C {opin.sym} 760 -20 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -170 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 340 0 1 {name=p6 lab=VSS}
