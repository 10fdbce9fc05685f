v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {code bit, transparent while sample is high and held on the inverter gate while it is low} -400 -260 0 0 0.3 0.3 {}
T {the bit input is l, the inverse of the code, so opening the gate never loads a precharged rail} -400 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 -140 0 0 {name=p1 lab=bit}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=sample}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=sampleb}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=hold}
C {opin.sym} -300 -100 0 0 {name=p5 lab=code}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 0 -40 0 0 {name=l1 lab=bit}
N 0 -40 40 -40 {lab=bit}
N 40 -40 40 -110 {lab=bit}
N 40 -40 40 30 {lab=bit}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -140 0 1 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l2 lab=sample}
C {lab_pin.sym} 40 -140 0 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 1 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=sampleb}
C {lab_pin.sym} 40 60 0 0 {name=l5 lab=vdd}
T {transmission gate, 0.5 um} 120 -180 0 0 0.2 0.2 {}
N 40 -170 40 -200 {lab=hold}
N 40 -200 200 -200 {lab=hold}
N 40 90 40 120 {lab=hold}
N 40 120 200 120 {lab=hold}
N 200 -200 200 -40 {lab=hold}
N 200 -40 200 120 {lab=hold}
N 200 -40 260 -40 {lab=hold}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -40 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 200 -40 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 340 -40 0 1 {name=l7 lab=code}
