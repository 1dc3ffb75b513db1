v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum length: longer lv NMOS
leak more per on conductance} 140 -40 0 0 0.2 0.2 {}
T {3 um: SRC below 70 mV
in a full row read} 140 10 0 0 0.2 0.2 {}
T {minimum size: weakest diode,
sets idle SRC} 580 -10 0 0 0.2 0.2 {}
N -160 -100 20 -100 {lab=SRC}
N 20 -100 460 -100 {lab=SRC}
N 20 -100 20 -30 {lab=SRC}
N 460 -100 460 -60 {lab=SRC}
N 460 -60 460 -30 {lab=SRC}
N 400 -60 460 -60 {lab=SRC}
N 400 -60 400 0 {lab=SRC}
N 400 0 420 0 {lab=SRC}
N -160 0 -20 0 {lab=SL}
N -160 100 20 100 {lab=VSS}
N 20 100 460 100 {lab=VSS}
N 20 0 20 100 {lab=VSS}
N 460 0 460 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -160 -100 0 1 {name=p1 lab=SRC}
C {ipin.sym} -160 0 0 0 {name=p2 lab=SL}
C {iopin.sym} -160 100 0 1 {name=p3 lab=VSS}
