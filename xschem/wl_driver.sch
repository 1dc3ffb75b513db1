v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long pull-up: off in idle, 140 fF word line
with 32 long access gates; 4 um, as wider loads
the NAND3 and leaks more for no earlier split} 140 -75 0 0 0.2 0.2 {}
T {word line fall} 140 45 0 0 0.2 0.2 {}
N -120 -120 20 -120 {lab=VDD}
N 20 -120 20 -60 {lab=VDD}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -120 0 -20 0 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 120 0 {lab=Y}
N 20 60 20 120 {lab=VSS}
N -120 120 20 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.35u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 120 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} -120 120 0 1 {name=p4 lab=VSS}
