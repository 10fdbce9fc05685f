v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 100 0 0 {name=p1 lab=clk}
C {opin.sym} 300 -40 0 0 {name=p2 lab=carry}
C {opin.sym} 900 -20 0 0 {name=p3 lab=count}
C {ipin.sym} 660 100 0 0 {name=p4 lab=clear}
C {iopin.sym} -160 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 340 0 1 {name=p6 lab=vss}
T {complement of counter_bitn: toggles on each falling clk pulse, count = q} -160 -460 0 0 0.25 0.25 {}
T {carry rises while clk is low and q falls} -160 -430 0 0 0.2 0.2 {}
N -160 -340 20 -340 {lab=vdd}
N 20 -340 50 -340 {lab=vdd}
N 50 -340 220 -340 {lab=vdd}
N 220 -340 250 -340 {lab=vdd}
N 250 -340 420 -340 {lab=vdd}
N 420 -340 450 -340 {lab=vdd}
N 450 -340 620 -340 {lab=vdd}
N 620 -340 650 -340 {lab=vdd}
N 650 -340 820 -340 {lab=vdd}
N 820 -340 850 -340 {lab=vdd}
N -160 340 20 340 {lab=vss}
N 20 340 50 340 {lab=vss}
N 50 340 220 340 {lab=vss}
N 220 340 250 340 {lab=vss}
N 250 340 420 340 {lab=vss}
N 420 340 450 340 {lab=vss}
N 450 340 620 340 {lab=vss}
N 620 340 650 340 {lab=vss}
N 650 340 720 340 {lab=vss}
N 720 340 750 340 {lab=vss}
N 750 340 820 340 {lab=vss}
N 820 340 850 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l1 lab=q}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=q}
T {x must fall at the end of the pulse before the keeper turns back on} -250 250 0 0 0.2 0.2 {}
N 20 -170 20 -340 {lab=vdd}
N 20 -110 20 0 {lab=x}
N 20 0 20 70 {lab=x}
N 20 130 20 170 {lab=d}
N 20 230 20 340 {lab=vss}
N 20 -140 50 -140 {lab=vdd}
N 50 -140 50 -340 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 50 100 50 200 {lab=vss}
N 20 200 50 200 {lab=vss}
N 50 200 50 340 {lab=vss}
N -160 100 -20 100 {lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=x}
N 20 0 140 0 {lab=x}
N 140 0 140 -140 {lab=x}
N 140 -140 180 -140 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -240 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=clk}
T {wide PMOS stack, the carry starts early} 230 -300 0 0 0.2 0.2 {}
T {narrow precharge, the pulse does not shrink} 230 150 0 0 0.2 0.2 {}
N 220 -270 220 -340 {lab=vdd}
N 220 -210 220 -170 {lab=e}
N 220 -110 220 -40 {lab=carry}
N 220 -40 220 70 {lab=carry}
N 220 130 220 340 {lab=vss}
N 220 -240 250 -240 {lab=vdd}
N 250 -240 250 -340 {lab=vdd}
N 220 -140 250 -140 {lab=vdd}
N 250 -140 250 -240 {lab=vdd}
N 220 100 250 100 {lab=vss}
N 250 100 250 340 {lab=vss}
N 220 -40 300 -40 {lab=carry}
N 300 -40 340 -40 {lab=carry}
N 340 -240 340 -40 {lab=carry}
N 340 -40 340 200 {lab=carry}
N 340 -240 380 -240 {lab=carry}
N 340 200 380 200 {lab=carry}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -40 0 1 {name=l7 lab=q}
T {PMOS stack 2.5x the NMOS} 440 240 0 0 0.2 0.2 {}
N 420 -270 420 -340 {lab=vdd}
N 420 -210 420 -170 {lab=f}
N 420 -110 420 -40 {lab=q}
N 420 -40 420 170 {lab=q}
N 420 230 420 340 {lab=vss}
N 420 -240 450 -240 {lab=vdd}
N 450 -240 450 -340 {lab=vdd}
N 420 -140 450 -140 {lab=vdd}
N 450 -140 450 -240 {lab=vdd}
N 420 200 450 200 {lab=vss}
N 450 200 450 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -140 0 0 {name=l8 lab=x}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=clk}
T {keeper, 1 um long, pull-down cut while clk is low} 500 -420 0 0 0.2 0.2 {}
N 620 -170 620 -340 {lab=vdd}
N 620 -110 620 -40 {lab=q}
N 620 -40 620 70 {lab=q}
N 620 130 620 170 {lab=k}
N 620 230 620 340 {lab=vss}
N 620 -140 650 -140 {lab=vdd}
N 650 -140 650 -340 {lab=vdd}
N 620 100 650 100 {lab=vss}
N 650 100 650 200 {lab=vss}
N 620 200 650 200 {lab=vss}
N 650 200 650 340 {lab=vss}
N 560 -140 580 -140 {lab=x}
N 560 -140 560 100 {lab=x}
N 560 100 580 100 {lab=x}
N 420 -40 620 -40 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear, q to 0} 680 150 0 0 0.2 0.2 {}
N 620 -40 720 -40 {lab=q}
N 720 -40 720 70 {lab=q}
N 720 130 720 340 {lab=vss}
N 720 100 750 100 {lab=vss}
N 750 100 750 340 {lab=vss}
N 660 100 680 100 {lab=clear}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -140 0 0 {name=l10 lab=x}
T {output buffer, keeps the stored q off the port} 780 -200 0 0 0.2 0.2 {}
N 820 -170 820 -340 {lab=vdd}
N 820 -110 820 -20 {lab=count}
N 820 -20 820 70 {lab=count}
N 820 130 820 340 {lab=vss}
N 820 -140 850 -140 {lab=vdd}
N 850 -140 850 -340 {lab=vdd}
N 820 100 850 100 {lab=vss}
N 850 100 850 340 {lab=vss}
N 770 -140 780 -140 {lab=x}
N 770 -140 770 100 {lab=x}
N 770 100 780 100 {lab=x}
N 820 -20 900 -20 {lab=count}
