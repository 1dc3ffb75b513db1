v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives the output
wire, 0.2 um for
idle leakage} 410 -125 0 0 0.2 0.2 {}
T {hold only} 300 -170 0 0 0.2 0.2 {}
T {late input next to Q} 470 15 0 0 0.2 0.2 {}
T {drives the output wire} 100 190 0 0 0.2 0.2 {}
T {as M1: equal loads
on OUT and OUTB} -550 -125 0 0 0.2 0.2 {}
T {hold only} -300 -170 0 1 0.2 0.2 {}
T {minimum: light load on Q} -470 15 0 1 0.2 0.2 {}
T {as M4: equal loads
on OUT and OUTB} -260 190 0 0 0.2 0.2 {}
N -840 -200 -680 -200 {lab=VDD}
N -680 -200 -280 -200 {lab=VDD}
N -280 -200 280 -200 {lab=VDD}
N 280 -200 680 -200 {lab=VDD}
N -680 -200 -680 -100 {lab=VDD}
N -280 -200 -280 -100 {lab=VDD}
N 280 -200 280 -100 {lab=VDD}
N 680 -200 680 -100 {lab=VDD}
N -680 -70 -680 -40 {lab=qb}
N -680 -40 -280 -40 {lab=qb}
N -280 -70 -280 -60 {lab=qb}
N -280 -60 -280 -40 {lab=qb}
N -280 -40 -280 -10 {lab=qb}
N -280 -60 -160 -60 {lab=qb}
N -160 -60 160 -20 {lab=qb}
N 160 -20 240 -20 {lab=qb}
N 240 -100 240 -20 {lab=qb}
N 240 -20 240 20 {lab=qb}
N 680 -70 680 -40 {lab=Q}
N 280 -40 680 -40 {lab=Q}
N 680 -40 900 -40 {lab=Q}
N 280 -70 280 -60 {lab=Q}
N 280 -60 280 -40 {lab=Q}
N 280 -40 280 -10 {lab=Q}
N 160 -60 280 -60 {lab=Q}
N -160 -20 160 -60 {lab=Q}
N -240 -20 -160 -20 {lab=Q}
N -240 -100 -240 -20 {lab=Q}
N -240 -20 -240 20 {lab=Q}
N -280 50 -280 110 {lab=qb_stack}
N 280 50 280 110 {lab=q_stack}
N -840 140 -760 140 {lab=R_N}
N -760 140 -320 140 {lab=R_N}
N -760 -100 -760 140 {lab=R_N}
N -760 -100 -720 -100 {lab=R_N}
N -840 300 760 300 {lab=S_N}
N 760 140 760 300 {lab=S_N}
N 760 -100 760 140 {lab=S_N}
N 720 -100 760 -100 {lab=S_N}
N 320 140 760 140 {lab=S_N}
N -420 20 -280 20 {lab=VSS}
N 280 20 420 20 {lab=VSS}
N -280 140 -280 240 {lab=VSS}
N 280 140 280 240 {lab=VSS}
N -840 240 -280 240 {lab=VSS}
N -280 240 280 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=M1 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 20 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 1 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -100 0 0 {name=M5 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -100 0 1 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 20 0 1 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 140 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 20 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 20 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -480 -40 0 0 {name=p8 sig_type=std_logic lab=qb}
C {lab_wire.sym} -280 80 0 1 {name=p9 sig_type=std_logic lab=qb_stack}
C {lab_wire.sym} 280 80 0 1 {name=p10 sig_type=std_logic lab=q_stack}
C {ipin.sym} -840 300 0 0 {name=p1 lab=S_N}
C {ipin.sym} -840 140 0 0 {name=p2 lab=R_N}
C {opin.sym} 900 -40 0 0 {name=p3 lab=Q}
C {iopin.sym} -840 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -840 240 0 1 {name=p5 lab=VSS}
