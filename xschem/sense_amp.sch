v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/column_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}
T {single tail: a stack costs 50 ps at ss_cold} 140 390 0 0 0.25 0.25 {}
T {input pair: 0.43 um2, 8 mV sigma of the pair} 140 190 0 0 0.25 0.25 {}
T {matched to M2} 740 190 0 0 0.25 0.25 {}
T {long: its mismatch reaches the input amplified} 140 -10 0 0 0.25 0.25 {}
T {matched to M4} 740 -10 0 0 0.25 0.25 {}
T {restores the losing side} 140 -210 0 0 0.25 0.25 {}
T {restores the losing side} 740 -210 0 0 0.25 0.25 {}
T {output reset} 1340 -210 0 0 0.25 0.25 {}
T {output reset} 1940 -210 0 0 0.25 0.25 {}
T {clears the last decision} 1340 190 0 0 0.25 0.25 {}
T {clears the last decision} 1940 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 370 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.18u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=BL}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=x_bl}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3 l=0.18u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 620 170 0 1 {name=l10 lab=x_blb}
C {lab_pin.sym} 620 200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.26u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=OUTB}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=x_bl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M5 l=0.26u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=OUT}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l20 lab=x_blb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 20 -230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l24 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=OUTB}
C {lab_pin.sym} 620 -230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 1220 -230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l32 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} 1820 -230 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1820 -200 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1820 -170 0 1 {name=l36 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 1220 170 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 230 0 1 {name=l40 lab=x_bl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 1820 170 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1820 200 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1820 230 0 1 {name=l44 lab=x_blb}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
