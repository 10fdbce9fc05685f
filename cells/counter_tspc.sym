v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -28 -32 -20 {}
L 4 -32 -20 -40 -12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=clk dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=rstb dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {clk} -30 -26 0 0 0.15 0.15 {}
T {d} -36 -6 0 0 0.15 0.15 {}
T {rstb} -36 14 0 0 0.15 0.15 {}
T {q} 26 -6 0 0 0.15 0.15 {}
T {@name} 44 -56 0 0 0.2 0.2 {}
T {@symname} -38 44 0 0 0.15 0.15 {}
