v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 10 -30 {}
L 4 -30 30 10 30 {}
L 4 10 -30 40 0 {}
L 4 10 30 40 0 {}
L 4 -30 -30 -20 0 {}
L 4 -20 0 -30 30 {}
L 4 -38 -30 -28 0 {}
L 4 -28 0 -38 30 {}
L 4 -60 -20 -32 -20 {}
L 4 -60 20 -32 20 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -30 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=bn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -56 -34 0 0 0.15 0.15 {}
T {b} -56 6 0 0 0.15 0.15 {}
T {bn} -36 -74 0 0 0.15 0.15 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
T {@symname} -30 64 0 0 0.15 0.15 {}
