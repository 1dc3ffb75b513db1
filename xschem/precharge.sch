v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 um: restores a full write swing
in well under a phase at ss_cold} 210 -110 0 0 0.2 0.2 {}
T {same as the BL pull-up} 820 -110 0 0 0.2 0.2 {}
T {equaliser, narrower: it only shares
charge between the lines} 360 150 0 0 0.2 0.2 {}
N -100 -170 100 -170 {lab=VDD}
N 100 -170 700 -170 {lab=VDD}
N 100 -170 100 -100 {lab=VDD}
N 700 -170 700 -100 {lab=VDD}
N -100 -100 20 -100 {lab=PRE_N}
N 20 -100 60 -100 {lab=PRE_N}
N 20 -100 20 -20 {lab=PRE_N}
N 20 -20 620 -20 {lab=PRE_N}
N 620 -100 620 -20 {lab=PRE_N}
N 620 -100 660 -100 {lab=PRE_N}
N 620 -20 620 60 {lab=PRE_N}
N 560 60 620 60 {lab=PRE_N}
N 100 -70 100 0 {lab=BL}
N 100 0 100 220 {lab=BL}
N 100 0 520 0 {lab=BL}
N 520 0 520 30 {lab=BL}
N -100 220 100 220 {lab=BL}
N 700 -70 700 130 {lab=BLB}
N 700 130 700 220 {lab=BLB}
N 520 90 520 130 {lab=BLB}
N 520 130 700 130 {lab=BLB}
N 700 220 840 220 {lab=BLB}
N 380 60 520 60 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 60 0 1 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {iopin.sym} -100 220 0 1 {name=p1 lab=BL}
C {iopin.sym} 840 220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -100 -170 0 1 {name=p4 lab=VDD}
