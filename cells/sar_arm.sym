v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=h dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=l dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=keep dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=arm dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {clk} -75 -67 0 0 0.15 0.15 {}
T {h} -75 -27 0 0 0.15 0.15 {}
T {l} -75 13 0 0 0.15 0.15 {}
T {keep} -75 53 0 0 0.15 0.15 {}
T {arm} 75 -7 0 1 0.15 0.15 {}
T {vdd} 5 -77 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {@symname} -70 -100 0 0 0.2 0.2 {}
T {@name} -70 85 0 0 0.2 0.2 {}
