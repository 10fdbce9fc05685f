v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=high dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=low dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=arm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=keep dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=hb dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=lb dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=h dir=out}
B 5 97.5 37.5 102.5 42.5 {name=l dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {high} -75 -87 0 0 0.15 0.15 {}
T {low} -75 -47 0 0 0.15 0.15 {}
T {arm} -75 -7 0 0 0.15 0.15 {}
T {keep} -75 33 0 0 0.15 0.15 {}
T {hb} 75 -87 0 1 0.15 0.15 {}
T {lb} 75 -47 0 1 0.15 0.15 {}
T {h} 75 -7 0 1 0.15 0.15 {}
T {l} 75 33 0 1 0.15 0.15 {}
T {vdd} 5 -117 0 0 0.15 0.15 {}
T {vss} 5 100 0 0 0.15 0.15 {}
T {@symname} -70 -140 0 0 0.2 0.2 {}
T {@name} -70 125 0 0 0.2 0.2 {}
