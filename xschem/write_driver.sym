v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -40 -60 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 40 -60 40 -40 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=BL dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=BLB dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=WEN dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
T {D} -76 -26 0 0 0.2 0.2 {}
T {WEN} -76 -6 0 0 0.2 0.2 {}
T {BL} -48 -36 0 0 0.2 0.2 {}
T {BLB} -8 -36 0 0 0.2 0.2 {}
T {VDD} 32 -36 0 0 0.2 0.2 {}
T {VSS} -48 24 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.2 0.2 {}
T {@name} -80 65 0 0 0.2 0.2 {}
