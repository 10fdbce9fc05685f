v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -48 -52 -40 {}
L 4 -52 -40 -60 -32 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=meas_en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rstb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=gclk dir=out}
B 5 77.5 17.5 82.5 22.5 {name=clear dir=out}
B 5 77.5 37.5 82.5 42.5 {name=clearb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -48 -46 0 0 0.15 0.15 {}
T {meas_en} -56 -26 0 0 0.15 0.15 {}
T {rst} -56 14 0 0 0.15 0.15 {}
T {rstb} -56 34 0 0 0.15 0.15 {}
T {gclk} 30 -26 0 0 0.15 0.15 {}
T {clear} 26 14 0 0 0.15 0.15 {}
T {clearb} 20 34 0 0 0.15 0.15 {}
T {@name} 64 -76 0 0 0.2 0.2 {}
T {@symname} -58 64 0 0 0.15 0.15 {}
