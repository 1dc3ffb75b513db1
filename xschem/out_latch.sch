v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/column_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}
T {drives the output wire, 0.2 um for idle leakage} 140 -210 0 0 0.25 0.25 {}
T {hold only} 740 -210 0 0 0.25 0.25 {}
T {late input next to Q} 140 -10 0 0 0.25 0.25 {}
T {drives the output wire} 140 190 0 0 0.25 0.25 {}
T {as M1: equal loads on OUT and OUTB} 1340 -210 0 0 0.25 0.25 {}
T {hold only} 1940 -210 0 0 0.25 0.25 {}
T {minimum: light load on Q} 1340 -10 0 0 0.25 0.25 {}
T {as M4: equal loads on OUT and OUTB} 1340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=S_N}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 620 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l8 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=q_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=S_N}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=q_stack}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M5 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l17 lab=R_N}
C {lab_pin.sym} 1220 -230 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l20 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 1820 -230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1820 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1820 -170 0 1 {name=l24 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=qb_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=R_N}
C {lab_pin.sym} 1220 170 0 1 {name=l30 lab=qb_stack}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l32 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=S_N}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=R_N}
C {opin.sym} -400 -240 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
