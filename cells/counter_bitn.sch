v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=clk}
C {opin.sym} 300 -40 0 0 {name=p2 lab=carry}
C {opin.sym} -160 0 0 1 {name=p3 lab=count}
C {ipin.sym} 660 -140 0 0 {name=p4 lab=clearb}
C {iopin.sym} -160 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 340 0 1 {name=p6 lab=vss}
T {toggles on each rising clk pulse, count = not q} -160 -460 0 0 0.25 0.25 {}
T {carry falls while clk is high and q rises, the next stage counts on it} -160 -430 0 0 0.2 0.2 {}
N -160 -340 20 -340 {lab=vdd}
N 20 -340 50 -340 {lab=vdd}
N 50 -340 220 -340 {lab=vdd}
N 220 -340 250 -340 {lab=vdd}
N 250 -340 420 -340 {lab=vdd}
N 420 -340 450 -340 {lab=vdd}
N 450 -340 620 -340 {lab=vdd}
N 620 -340 650 -340 {lab=vdd}
N 650 -340 720 -340 {lab=vdd}
N 720 -340 750 -340 {lab=vdd}
N -160 340 20 340 {lab=vss}
N 20 340 50 340 {lab=vss}
N 50 340 220 340 {lab=vss}
N 220 340 250 340 {lab=vss}
N 250 340 420 340 {lab=vss}
N 420 340 450 340 {lab=vss}
N 450 340 620 340 {lab=vss}
N 620 340 650 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 lab=q}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=q}
T {count leaves the cell, so the pull-up is 2x the pull-down} -250 -300 0 0 0.2 0.2 {}
N 20 -270 20 -340 {lab=vdd}
N 20 -210 20 -170 {lab=a}
N 20 -110 20 0 {lab=count}
N 20 0 20 70 {lab=count}
N 20 130 20 340 {lab=vss}
N 20 -240 50 -240 {lab=vdd}
N 50 -240 50 -340 {lab=vdd}
N 20 -140 50 -140 {lab=vdd}
N 50 -140 50 -240 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 50 100 50 340 {lab=vss}
N -160 -140 -20 -140 {lab=clk}
N -160 0 20 0 {lab=count}
N 20 0 140 0 {lab=count}
N 140 0 140 100 {lab=count}
N 140 100 180 100 {lab=count}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -140 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 180 200 0 0 {name=l4 lab=clk}
T {narrow precharge, the carry pulse ends no sooner than clk} 230 -200 0 0 0.2 0.2 {}
T {wide discharge, the carry starts early, so the pulse} 230 240 0 0 0.2 0.2 {}
T {keeps its width along the twelve stages} 230 260 0 0 0.2 0.2 {}
N 220 -170 220 -340 {lab=vdd}
N 220 -140 250 -140 {lab=vdd}
N 250 -140 250 -340 {lab=vdd}
N 220 -110 220 -40 {lab=carry}
N 220 -40 220 70 {lab=carry}
N 220 130 220 170 {lab=n2}
N 220 230 220 340 {lab=vss}
N 220 100 250 100 {lab=vss}
N 250 100 250 200 {lab=vss}
N 220 200 250 200 {lab=vss}
N 250 200 250 340 {lab=vss}
N 220 -40 300 -40 {lab=carry}
N 300 -40 340 -40 {lab=carry}
N 340 -140 340 -40 {lab=carry}
N 340 -40 340 200 {lab=carry}
N 340 -140 380 -140 {lab=carry}
N 340 200 380 200 {lab=carry}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 420 -40 0 1 {name=l6 lab=q}
T {q loads stage 1 and the keeper only} 440 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 560 -140 0 0 {name=l8 lab=count}
T {keeper, 1 um long, holds q at rest for the read} 500 -420 0 0 0.2 0.2 {}
T {its pull-up is cut while clk is high, because count} 500 -400 0 0 0.2 0.2 {}
T {only rises after the pulse and would fight stage 3} 500 -380 0 0 0.2 0.2 {}
N 620 -270 620 -340 {lab=vdd}
N 620 -210 620 -170 {lab=k}
N 620 -110 620 -40 {lab=q}
N 620 -40 620 70 {lab=q}
N 620 130 620 340 {lab=vss}
N 620 -240 650 -240 {lab=vdd}
N 650 -240 650 -340 {lab=vdd}
N 620 -140 650 -140 {lab=vdd}
N 650 -140 650 -240 {lab=vdd}
N 620 100 650 100 {lab=vss}
N 650 100 650 340 {lab=vss}
N 560 -140 580 -140 {lab=count}
N 560 -140 560 100 {lab=count}
N 560 100 580 100 {lab=count}
N 420 -40 620 -40 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear, q to 1 and count to 0} 680 -200 0 0 0.2 0.2 {}
N 720 -170 720 -340 {lab=vdd}
N 720 -140 750 -140 {lab=vdd}
N 750 -140 750 -340 {lab=vdd}
N 720 -110 720 -40 {lab=q}
N 620 -40 720 -40 {lab=q}
N 660 -140 680 -140 {lab=clearb}
