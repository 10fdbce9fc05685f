v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -60 0 0 {name=p1 lab=a}
C {ipin.sym} -100 0 0 0 {name=p2 lab=b}
C {ipin.sym} -100 100 0 0 {name=p3 lab=bn}
C {opin.sym} 500 0 0 0 {name=p4 lab=y}
C {iopin.sym} -100 -220 0 1 {name=p5 lab=vdd}
C {iopin.sym} -100 220 0 1 {name=p6 lab=vss}
T {y = a xor b, pass gates only, both inputs come from gates} -100 -320 0 0 0.25 0.25 {}
T {minimum width, y only drives a mux} -100 -290 0 0 0.2 0.2 {}
N -100 -220 50 -220 {lab=vdd}
N 50 -220 450 -220 {lab=vdd}
N -100 220 250 220 {lab=vss}
N 250 220 450 220 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes a while b is low} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {not a while b is high} 460 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -100 0 0 {name=l1 lab=a}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 420 -160 0 0 {name=l3 lab=b}
C {lab_pin.sym} 420 160 0 0 {name=l4 lab=bn}
N -100 -60 20 -60 {lab=a}
N 20 -60 220 -60 {lab=a}
N 20 -30 20 -60 {lab=a}
N 220 -30 220 -60 {lab=a}
N -100 0 -20 0 {lab=b}
N -100 100 140 100 {lab=bn}
N 140 100 140 0 {lab=bn}
N 140 0 180 0 {lab=bn}
N 20 30 20 60 {lab=y}
N 20 60 220 60 {lab=y}
N 220 30 220 60 {lab=y}
N 220 60 320 60 {lab=y}
N 320 60 320 0 {lab=y}
N 320 0 420 0 {lab=y}
N 420 -70 420 0 {lab=y}
N 420 0 420 70 {lab=y}
N 420 0 500 0 {lab=y}
N 420 -160 420 -130 {lab=b}
N 420 130 420 160 {lab=bn}
N 20 0 50 0 {lab=vdd}
N 50 0 50 -220 {lab=vdd}
N 420 -100 450 -100 {lab=vdd}
N 450 -100 450 -220 {lab=vdd}
N 220 0 250 0 {lab=vss}
N 250 0 250 220 {lab=vss}
N 420 100 450 100 {lab=vss}
N 450 100 450 220 {lab=vss}
