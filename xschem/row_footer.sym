v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -20 -50 -20 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -20 30 -20 50 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=SRC dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=SL dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=VSS dir=inout}
T {SRC} -28 -28 0 0 0.2 0.2 {}
T {SL} -36 -16 0 0 0.2 0.2 {}
T {VSS} -28 14 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 58 0 0 0.2 0.2 {}
