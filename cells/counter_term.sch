v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -320 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 0 0 0 {name=p2 lab=y2}
C {ipin.sym} -200 100 0 0 {name=p3 lab=y1n}
C {ipin.sym} -200 200 0 0 {name=p4 lab=y0}
C {ipin.sym} -200 300 0 0 {name=p5 lab=rstb}
C {ipin.sym} 1260 300 0 0 {name=p6 lab=s}
C {opin.sym} 1000 -80 0 0 {name=p7 lab=tn}
C {opin.sym} 1200 -40 0 0 {name=p8 lab=fb}
C {opin.sym} 1720 -40 0 0 {name=p9 lab=mc}
C {iopin.sym} -200 -400 0 1 {name=p10 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p11 lab=vss}
T {terminal count: tn low for the count of 1, so fb is high for one clk period} -200 -560 0 0 0.25 0.25 {}
T {the state decode c = 2 is the input stage of the flop, tn idles high and dips at each edge,} -200 -530 0 0 0.2 0.2 {}
T {which the fb inverter and the NOR do not pass} -200 -510 0 0 0.2 0.2 {}
N -200 -400 1550 -400 {lab=vdd}
N -200 400 1670 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=y2}
C {lab_pin.sym} 100 -200 0 0 {name=l2 lab=y1n}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=y0}
T {clocked pull-up 1.5x one branch} 40 -340 0 0 0.2 0.2 {}
N -200 -320 -20 -320 {lab=clk}
N 20 -350 20 -400 {lab=vdd}
N 20 -290 20 -260 {lab=ta}
N 20 -260 260 -260 {lab=ta}
N 20 -260 20 -230 {lab=ta}
N 140 -260 140 -230 {lab=ta}
N 260 -260 260 -230 {lab=ta}
N 20 -170 20 -140 {lab=xt}
N 20 -140 260 -140 {lab=xt}
N 140 -170 140 -140 {lab=xt}
N 260 -170 260 -140 {lab=xt}
N 20 -140 20 -30 {lab=xt}
N 20 -320 50 -320 {lab=vdd}
N 50 -320 50 -400 {lab=vdd}
N 20 -200 50 -200 {lab=vdd}
N 50 -200 50 -320 {lab=vdd}
N 140 -200 170 -200 {lab=vdd}
N 170 -200 170 -400 {lab=vdd}
N 260 -200 290 -200 {lab=vdd}
N 290 -200 290 -400 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three high, it has the rest of the clk period} 40 240 0 0 0.2 0.2 {}
N -200 0 -20 0 {lab=y2}
N -200 100 -20 100 {lab=y1n}
N -200 200 -20 200 {lab=y0}
N 20 30 20 70 {lab=tn1}
N 20 130 20 170 {lab=tn2}
N 20 230 20 400 {lab=vss}
N 20 0 50 0 {lab=vss}
N 50 0 50 400 {lab=vss}
N 20 100 50 100 {lab=vss}
N 20 200 50 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -200 0 0 {name=l4 lab=rstb}
T {xt high in reset, the decode is off there} 330 -260 0 0 0.2 0.2 {}
N 380 -230 380 -400 {lab=vdd}
N 380 -200 410 -200 {lab=vdd}
N 410 -200 410 -400 {lab=vdd}
N 260 -140 380 -140 {lab=xt}
N 380 -170 380 -140 {lab=xt}
N 380 -140 540 -140 {lab=xt}
N 540 -140 540 0 {lab=xt}
N 540 0 580 0 {lab=xt}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=clk}
T {fast discharge keeps the dip on tn small} 640 140 0 0 0.2 0.2 {}
N 620 -230 620 -400 {lab=vdd}
N 620 -170 620 -30 {lab=yt}
N 620 30 620 70 {lab=tn3}
N 620 130 620 400 {lab=vss}
N 620 -200 650 -200 {lab=vdd}
N 650 -200 650 -400 {lab=vdd}
N 620 0 650 0 {lab=vss}
N 650 0 650 400 {lab=vss}
N 620 100 650 100 {lab=vss}
N 620 -80 740 -80 {lab=yt}
N 740 -200 740 200 {lab=yt}
N 740 -200 780 -200 {lab=yt}
N 740 200 780 200 {lab=yt}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l7 lab=clk}
N 820 -230 820 -400 {lab=vdd}
N 820 -170 820 70 {lab=tn}
N 820 130 820 170 {lab=tn4}
N 820 230 820 400 {lab=vss}
N 820 -200 850 -200 {lab=vdd}
N 850 -200 850 -400 {lab=vdd}
N 820 100 850 100 {lab=vss}
N 850 100 850 400 {lab=vss}
N 820 200 850 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l8 lab=rstb}
T {tn high in reset} 880 -260 0 0 0.2 0.2 {}
N 920 -230 920 -400 {lab=vdd}
N 920 -200 950 -200 {lab=vdd}
N 950 -200 950 -400 {lab=vdd}
N 920 -170 920 -80 {lab=tn}
N 820 -80 1060 -80 {lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fb drives the load muxes and the counter's output buffer} 1040 -300 0 0 0.2 0.2 {}
N 1060 -200 1060 100 {lab=tn}
N 1060 -200 1080 -200 {lab=tn}
N 1060 100 1080 100 {lab=tn}
N 1120 -230 1120 -400 {lab=vdd}
N 1120 -170 1120 70 {lab=fb}
N 1120 130 1120 400 {lab=vss}
N 1120 -200 1150 -200 {lab=vdd}
N 1150 -200 1150 -400 {lab=vdd}
N 1120 100 1150 100 {lab=vss}
N 1150 100 1150 400 {lab=vss}
N 1120 -40 1200 -40 {lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {s is static} 1280 -260 0 0 0.2 0.2 {}
N 1260 -200 1260 300 {lab=s}
N 1260 -200 1280 -200 {lab=s}
N 1260 100 1280 100 {lab=s}
N 1320 -230 1320 -400 {lab=vdd}
N 1320 -170 1320 70 {lab=sn}
N 1320 130 1320 400 {lab=vss}
N 1320 -200 1350 -200 {lab=vdd}
N 1350 -200 1350 -400 {lab=vdd}
N 1320 100 1350 100 {lab=vss}
N 1350 100 1350 400 {lab=vss}
N 1320 -40 1440 -40 {lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 1600 100 0 0 {name=l10 lab=tn}
T {mc = s and not tn, the NOR settles well inside the two ring/2 periods} 1460 -480 0 0 0.2 0.2 {}
T {the prescaler leaves it, series PMOS 3x the NMOS} 1460 -460 0 0 0.2 0.2 {}
N 1440 -300 1440 100 {lab=sn}
N 1440 -300 1480 -300 {lab=sn}
N 1440 100 1480 100 {lab=sn}
N 1520 -330 1520 -400 {lab=vdd}
N 1520 -270 1520 -230 {lab=mm}
N 1520 -170 1520 70 {lab=mc}
N 1520 40 1640 40 {lab=mc}
N 1640 40 1640 70 {lab=mc}
N 1520 130 1520 400 {lab=vss}
N 1640 130 1640 400 {lab=vss}
N 1520 -300 1550 -300 {lab=vdd}
N 1550 -300 1550 -400 {lab=vdd}
N 1520 -200 1550 -200 {lab=vdd}
N 1550 -200 1550 -300 {lab=vdd}
N 1520 100 1550 100 {lab=vss}
N 1550 100 1550 400 {lab=vss}
N 1640 100 1670 100 {lab=vss}
N 1670 100 1670 400 {lab=vss}
N 1520 -40 1720 -40 {lab=mc}
