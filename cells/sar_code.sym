v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bit dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=sample dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=sampleb dir=in}
B 5 97.5 17.5 102.5 22.5 {name=hold dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=code dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {bit} -75 -47 0 0 0.15 0.15 {}
T {sample} -75 -7 0 0 0.15 0.15 {}
T {sampleb} -75 33 0 0 0.15 0.15 {}
T {code} 75 -27 0 1 0.15 0.15 {}
T {hold} 75 13 0 1 0.15 0.15 {}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
T {@symname} -70 -80 0 0 0.2 0.2 {}
T {@name} -70 65 0 0 0.2 0.2 {}
