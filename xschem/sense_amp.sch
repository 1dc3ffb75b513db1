v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {single tail: a stack costs 50 ps
at ss_cold; 1 um keeps SAE light} 130 250 0 0 0.2 0.2 {}
T {input pair: 0.43 um2,
8 mV sigma of the pair} -240 205 0 1 0.2 0.2 {}
T {matched to M2} 240 165 0 0 0.2 0.2 {}
T {0.83 um2: its mismatch
reaches the input amplified} -380 10 0 1 0.2 0.2 {}
T {matched to M4} 380 10 0 0 0.2 0.2 {}
T {restores the losing side,
0.26 um2 for its mismatch} -200 -190 0 1 0.2 0.2 {}
T {restores the losing side} 200 -190 0 0 0.2 0.2 {}
T {output reset} -560 -30 0 1 0.2 0.2 {}
T {output reset} 560 -30 0 0 0.2 0.2 {}
T {clears the last decision} -720 -30 0 1 0.2 0.2 {}
T {clears the last decision} 720 -30 0 0 0.2 0.2 {}
N -1000 -200 -700 -200 {lab=VDD}
N -700 -200 -440 -200 {lab=VDD}
N -440 -200 -180 -200 {lab=VDD}
N -180 -200 180 -200 {lab=VDD}
N 180 -200 440 -200 {lab=VDD}
N 440 -200 700 -200 {lab=VDD}
N -700 -200 -700 -100 {lab=VDD}
N -440 -200 -440 -100 {lab=VDD}
N -180 -200 -180 -100 {lab=VDD}
N 180 -200 180 -100 {lab=VDD}
N 440 -200 440 -100 {lab=VDD}
N 700 -200 700 -100 {lab=VDD}
N -1000 -160 -960 -160 {lab=SAE}
N -960 -160 -570 -160 {lab=SAE}
N -570 -160 -570 -100 {lab=SAE}
N -660 -100 -570 -100 {lab=SAE}
N -570 -100 -480 -100 {lab=SAE}
N -960 -160 -960 260 {lab=SAE}
N -960 260 -40 260 {lab=SAE}
N 570 -160 570 -100 {lab=SAE}
N 480 -100 570 -100 {lab=SAE}
N 570 -100 660 -100 {lab=SAE}
N -440 -70 -440 -40 {lab=OUTB}
N -440 -40 -180 -40 {lab=OUTB}
N -180 -70 -180 -60 {lab=OUTB}
N -180 -60 -180 -40 {lab=OUTB}
N -180 -40 -180 -10 {lab=OUTB}
N -180 -60 -60 -60 {lab=OUTB}
N -60 -60 60 -20 {lab=OUTB}
N 60 -20 140 -20 {lab=OUTB}
N 140 -100 140 -20 {lab=OUTB}
N 140 -20 140 20 {lab=OUTB}
N 180 -40 440 -40 {lab=OUT}
N 440 -70 440 -40 {lab=OUT}
N 440 -40 1000 -40 {lab=OUT}
N 180 -70 180 -60 {lab=OUT}
N 180 -60 180 -40 {lab=OUT}
N 180 -40 180 -10 {lab=OUT}
N 60 -60 180 -60 {lab=OUT}
N -60 -20 60 -60 {lab=OUT}
N -140 -20 -60 -20 {lab=OUT}
N -140 -100 -140 -20 {lab=OUT}
N -140 -20 -140 20 {lab=OUT}
N -700 -70 -700 80 {lab=x_bl}
N -700 80 -180 80 {lab=x_bl}
N -180 50 -180 80 {lab=x_bl}
N -180 80 -180 110 {lab=x_bl}
N 700 -70 700 80 {lab=x_blb}
N 180 80 700 80 {lab=x_blb}
N 180 50 180 80 {lab=x_blb}
N 180 80 180 110 {lab=x_blb}
N -180 170 -180 200 {lab=tail}
N -180 200 0 200 {lab=tail}
N 0 200 180 200 {lab=tail}
N 180 170 180 200 {lab=tail}
N 0 200 0 230 {lab=tail}
N -1000 140 -220 140 {lab=BL}
N -1000 320 360 320 {lab=BLB}
N 360 140 360 320 {lab=BLB}
N 220 140 360 140 {lab=BLB}
N -320 20 -180 20 {lab=VSS}
N 180 20 320 20 {lab=VSS}
N -180 140 180 140 {lab=VSS}
N 0 260 0 360 {lab=VSS}
N -1000 360 0 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 140 0 0 {name=M2 l=0.18u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 1 {name=M3 l=0.18u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 20 0 1 {name=M4 l=0.26u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 20 0 0 {name=M5 l=0.26u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -100 0 1 {name=M6 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=M7 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 1 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -100 0 1 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -160 0 0 {name=p8 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -320 20 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 20 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 140 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -300 -40 0 0 {name=p12 sig_type=std_logic lab=OUTB}
C {lab_wire.sym} -500 80 0 0 {name=p13 sig_type=std_logic lab=x_bl}
C {lab_wire.sym} 500 80 0 1 {name=p14 sig_type=std_logic lab=x_blb}
C {lab_wire.sym} -90 200 0 0 {name=p15 sig_type=std_logic lab=tail}
C {ipin.sym} -1000 140 0 0 {name=p1 lab=BL}
C {ipin.sym} -1000 320 0 0 {name=p2 lab=BLB}
C {ipin.sym} -1000 -160 0 0 {name=p3 lab=SAE}
C {opin.sym} 1000 -40 0 0 {name=p4 lab=OUT}
C {opin.sym} 1000 0 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -1000 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -1000 360 0 1 {name=p7 lab=VSS}
