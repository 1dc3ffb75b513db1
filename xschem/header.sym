v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -10 0 {}
L 4 -10 -15 -10 15 {}
L 4 0 -15 0 15 {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=EN_N dir=in}
B 5 -2.5 27.5 2.5 32.5 {name=VROW dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDD dir=inout}
T {@symname} 10 -45 0 0 0.2 0.2 {}
T {@name} 10 30 0 0 0.2 0.2 {}
