v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -120 0 -100 {}
L 4 0 80 0 100 {}
L 4 -60 -88 -52 -80 {}
L 4 -52 -80 -60 -72 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=clk dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=p2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=p0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=rstb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=mc dir=out}
B 5 77.5 17.5 82.5 22.5 {name=fb dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {clk} -48 -86 0 0 0.15 0.15 {}
T {p2} -56 -46 0 0 0.15 0.15 {}
T {p1} -56 -26 0 0 0.15 0.15 {}
T {p0} -56 -6 0 0 0.15 0.15 {}
T {s} -56 14 0 0 0.15 0.15 {}
T {rstb} -56 54 0 0 0.15 0.15 {}
T {mc} 36 -26 0 0 0.15 0.15 {}
T {fb} 40 14 0 0 0.15 0.15 {}
T {@name} 64 -116 0 0 0.2 0.2 {}
T {@symname} -58 84 0 0 0.15 0.15 {}
