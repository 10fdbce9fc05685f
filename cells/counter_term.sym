v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 -68 -52 -60 {}
L 4 -52 -60 -60 -52 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=y2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=y1n dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=y0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=rstb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=s dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=tn dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=fb dir=out}
B 5 77.5 37.5 82.5 42.5 {name=mc dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {clk} -48 -66 0 0 0.15 0.15 {}
T {y2} -56 -26 0 0 0.15 0.15 {}
T {y1n} -56 -6 0 0 0.15 0.15 {}
T {y0} -56 14 0 0 0.15 0.15 {}
T {s} -56 34 0 0 0.15 0.15 {}
T {rstb} -56 54 0 0 0.15 0.15 {}
T {tn} 40 -46 0 0 0.15 0.15 {}
T {fb} 40 -6 0 0 0.15 0.15 {}
T {mc} 36 34 0 0 0.15 0.15 {}
T {@name} 64 -96 0 0 0.2 0.2 {}
T {@symname} -58 84 0 0 0.15 0.15 {}
