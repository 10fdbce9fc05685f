v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pbias dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pcas dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=on dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=onb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=off dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=offb dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=track dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=reset dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {pbias} -75 -87 0 0 0.15 0.15 {}
T {pcas} -75 -67 0 0 0.15 0.15 {}
T {on} -75 -47 0 0 0.15 0.15 {}
T {onb} -75 -27 0 0 0.15 0.15 {}
T {off} -75 -7 0 0 0.15 0.15 {}
T {offb} -75 13 0 0 0.15 0.15 {}
T {track} -75 53 0 0 0.15 0.15 {}
T {reset} -75 73 0 0 0.15 0.15 {}
T {out} 75 -7 0 1 0.15 0.15 {}
T {vdd} 5 -97 0 0 0.15 0.15 {}
T {vss} 5 82 0 0 0.15 0.15 {}
T {@symname} -70 -120 0 0 0.2 0.2 {}
T {@name} -70 105 0 0 0.2 0.2 {}
