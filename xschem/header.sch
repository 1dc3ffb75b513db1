v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feeds one row's drivers and the control
buffers; at 0.25 um a quarter of the
leakage per um of a 0.13 um device} 40 -95 0 0 0.2 0.2 {}
N -120 -120 20 -120 {lab=VDD}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 60 -120 60 -60 {lab=VDD}
N 20 -120 60 -120 {lab=VDD}
N -120 -60 -20 -60 {lab=EN_N}
N 20 -30 20 0 {lab=VROW}
N 20 0 120 0 {lab=VROW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.25u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=EN_N}
C {opin.sym} 120 0 0 0 {name=p2 lab=VROW}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=VDD}
