v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -50 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 50 {}
L 4 -30 50 -30 -50 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 20 -30 20 {}
L 4 30 0 50 0 {}
L 4 -10 -60 -10 -44 {}
L 4 10 -60 10 -37 {}
L 4 -10 44 -10 60 {}
L 4 10 37 10 60 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=a dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=b dir=in}
B 5 -12.5 -62.5 -7.5 -57.5 {name=s dir=in}
B 5 7.5 -62.5 12.5 -57.5 {name=sn dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -12.5 57.5 -7.5 62.5 {name=vdd dir=inout}
B 5 7.5 57.5 12.5 62.5 {name=vss dir=inout}
T {0} -26 -26 0 0 0.15 0.15 {}
T {1} -26 14 0 0 0.15 0.15 {}
T {@name} 34 -50 0 0 0.2 0.2 {}
T {@symname} -30 64 0 0 0.15 0.15 {}
