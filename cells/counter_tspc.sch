v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -240 0 0 {name=p1 lab=clk}
C {ipin.sym} -160 -40 0 0 {name=p2 lab=d}
C {ipin.sym} -160 200 0 0 {name=p3 lab=rstb}
C {opin.sym} 600 -40 0 0 {name=p4 lab=q}
C {iopin.sym} -160 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 340 0 1 {name=p6 lab=vss}
N -160 -340 20 -340 {lab=vdd}
N 20 -340 50 -340 {lab=vdd}
N 50 -340 120 -340 {lab=vdd}
N 120 -340 150 -340 {lab=vdd}
N 150 -340 220 -340 {lab=vdd}
N 220 -340 250 -340 {lab=vdd}
N 250 -340 420 -340 {lab=vdd}
N 420 -340 450 -340 {lab=vdd}
N 450 -340 520 -340 {lab=vdd}
N 520 -340 550 -340 {lab=vdd}
N -160 340 20 340 {lab=vss}
N 20 340 50 340 {lab=vss}
N 50 340 220 340 {lab=vss}
N 220 340 250 340 {lab=vss}
N 250 340 420 340 {lab=vss}
N 420 340 450 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked device at the supply keeps node a charged, so a falling d} -330 -320 0 0 0.2 0.2 {}
T {reaches x before the clock edge, wide for the same reason} -330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, the two edges of d sample at the same instant} -250 50 0 0 0.2 0.2 {}
T {opens the pull-down only out of reset} -250 240 0 0 0.2 0.2 {}
N 20 -270 20 -340 {lab=vdd}
N 20 -210 20 -170 {lab=a}
N 20 -110 20 0 {lab=x}
N 20 0 20 70 {lab=x}
N 20 130 20 170 {lab=n1}
N 20 230 20 340 {lab=vss}
N 20 -240 50 -240 {lab=vdd}
N 50 -240 50 -340 {lab=vdd}
N 20 -140 50 -140 {lab=vdd}
N 50 -140 50 -240 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 50 100 50 200 {lab=vss}
N 20 200 50 200 {lab=vss}
N 50 200 50 340 {lab=vss}
N -160 -40 -60 -40 {lab=d}
N -60 -140 -60 100 {lab=d}
N -60 -140 -20 -140 {lab=d}
N -60 100 -20 100 {lab=d}
N -160 -240 -20 -240 {lab=clk}
N -160 200 -20 200 {lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds x high in reset} 60 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -140 0 0 {name=l1 lab=rstb}
N 120 -170 120 -340 {lab=vdd}
N 120 -140 150 -140 {lab=vdd}
N 150 -140 150 -340 {lab=vdd}
N 120 -110 120 0 {lab=x}
N 20 0 120 0 {lab=x}
N 120 0 140 0 {lab=x}
N 140 0 140 100 {lab=x}
N 140 100 180 100 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -140 0 0 {name=l2 lab=clk}
T {precharge} 230 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=clk}
T {discharges y inside a quarter of the fastest clk period} 230 240 0 0 0.2 0.2 {}
N 220 -170 220 -340 {lab=vdd}
N 220 -140 250 -140 {lab=vdd}
N 250 -140 250 -340 {lab=vdd}
N 220 -110 220 -40 {lab=y}
N 220 -40 220 70 {lab=y}
N 220 130 220 170 {lab=n2}
N 220 230 220 340 {lab=vss}
N 220 100 250 100 {lab=vss}
N 250 100 250 200 {lab=vss}
N 220 200 250 200 {lab=vss}
N 250 200 250 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l4 lab=clk}
T {drives the next stage and a mux, small on the clock} 440 240 0 0 0.2 0.2 {}
N 220 -40 340 -40 {lab=y}
N 340 -140 340 -40 {lab=y}
N 340 -40 340 200 {lab=y}
N 340 -140 380 -140 {lab=y}
N 340 200 380 200 {lab=y}
N 420 -170 420 -340 {lab=vdd}
N 420 -140 450 -140 {lab=vdd}
N 450 -140 450 -340 {lab=vdd}
N 420 -110 420 -40 {lab=q}
N 420 -40 420 70 {lab=q}
N 420 130 420 170 {lab=n3}
N 420 230 420 340 {lab=vss}
N 420 100 450 100 {lab=vss}
N 450 100 450 200 {lab=vss}
N 420 200 450 200 {lab=vss}
N 450 200 450 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l5 lab=rstb}
T {q high in reset while clk is low} 470 -200 0 0 0.2 0.2 {}
N 520 -170 520 -340 {lab=vdd}
N 520 -140 550 -140 {lab=vdd}
N 550 -140 550 -340 {lab=vdd}
N 420 -40 520 -40 {lab=q}
N 520 -110 520 -40 {lab=q}
N 520 -40 600 -40 {lab=q}
