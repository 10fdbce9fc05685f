v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -60 0 0 {name=p1 lab=a}
C {ipin.sym} 420 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -100 0 0 0 {name=p3 lab=s}
C {ipin.sym} -100 120 0 0 {name=p4 lab=sn}
C {opin.sym} 720 80 0 0 {name=p5 lab=y}
C {iopin.sym} -100 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -100 200 0 1 {name=p7 lab=vss}
T {y = a while s is low, b while s is high} -100 -300 0 0 0.25 0.25 {}
T {minimum gates, y only drives a flop input} -100 -270 0 0 0.2 0.2 {}
N -100 -200 50 -200 {lab=vdd}
N 50 -200 450 -200 {lab=vdd}
N -100 200 250 200 {lab=vss}
N 250 200 650 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=sn}
C {lab_pin.sym} 580 0 0 0 {name=l3 lab=s}
N -100 -60 20 -60 {lab=a}
N 20 -60 220 -60 {lab=a}
N 20 -30 20 -60 {lab=a}
N 220 -30 220 -60 {lab=a}
N 420 -120 420 -60 {lab=b}
N 420 -60 620 -60 {lab=b}
N 420 -30 420 -60 {lab=b}
N 620 -30 620 -60 {lab=b}
N -100 0 -20 0 {lab=s}
N 20 30 20 80 {lab=y}
N 20 80 220 80 {lab=y}
N 220 30 220 80 {lab=y}
N 220 80 420 80 {lab=y}
N 420 30 420 80 {lab=y}
N 420 80 620 80 {lab=y}
N 620 30 620 80 {lab=y}
N 620 80 720 80 {lab=y}
N 20 0 50 0 {lab=vdd}
N 50 0 50 -200 {lab=vdd}
N 420 0 450 0 {lab=vdd}
N 450 0 450 -200 {lab=vdd}
N 220 0 250 0 {lab=vss}
N 250 0 250 200 {lab=vss}
N 620 0 650 0 {lab=vss}
N 650 0 650 200 {lab=vss}
