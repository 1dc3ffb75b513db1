v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -40 40 -40 60 {}
L 4 -40 -60 -40 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL dir=in}
B 5 -42.5 57.5 -37.5 62.5 {name=SRC dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {BL} -56 -26 0 0 0.2 0.2 {}
T {BLB} 56 -26 0 1 0.2 0.2 {}
T {WL} -56 -6 0 0 0.2 0.2 {}
T {SRC} -48 24 0 0 0.2 0.2 {}
T {VDD} -48 -38 0 0 0.2 0.2 {}
T {VSS} -8 24 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} -60 68 0 0 0.2 0.2 {}
