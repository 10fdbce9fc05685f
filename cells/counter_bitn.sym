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
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 -60 20 -40 {}
L 4 20 40 20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=clk dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=carry dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=count dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=clearb dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {clk} -36 -6 0 0 0.15 0.15 {}
T {carry} 10 -6 0 0 0.15 0.15 {}
T {count} -36 -36 0 0 0.15 0.15 {}
T {clearb} -36 24 0 0 0.15 0.15 {}
T {@name} -40 -76 0 0 0.2 0.2 {}
T {@symname} -40 64 0 0 0.15 0.15 {}
