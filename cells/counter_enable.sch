v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 180 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 200 0 0 {name=p2 lab=meas_en}
C {ipin.sym} -400 300 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 220 0 0 {name=p4 lab=rstb}
C {opin.sym} 1100 0 0 0 {name=p5 lab=gclk}
C {opin.sym} 1400 -40 0 0 {name=p6 lab=clear}
C {opin.sym} 1600 0 0 0 {name=p7 lab=clearb}
C {iopin.sym} -400 -400 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 400 0 1 {name=p9 lab=vss}
T {meas_en passes two flops in the clk domain (q1 = not meas_en, q2 = meas_en two edges later)} -400 -560 0 0 0.25 0.25 {}
T {and a latch that gates clk: gclk pulses in each low phase of clk while q2 is high} -400 -530 0 0 0.25 0.25 {}
N -400 -400 1550 -400 {lab=vdd}
N -400 400 1550 400 {lab=vss}
C {counter_tspc.sym} -200 200 0 0 {name=x1}
N -400 180 -260 180 {lab=clk}
N -400 200 -260 200 {lab=meas_en}
N -400 220 -260 220 {lab=rstb}
N -200 140 -200 -400 {lab=vdd}
N -200 260 -200 400 {lab=vss}
T {first flop, samples meas_en close to the clk edge} -330 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 200 0 1 {name=l1 lab=q1}
N -140 200 -60 200 {lab=q1}
N -60 -240 -60 200 {lab=q1}
N -60 -240 -20 -240 {lab=q1}
N -60 100 -20 100 {lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l2 lab=clk}
T {second flop, q1 is high in reset, so its input stage needs no reset device} -80 -320 0 0 0.2 0.2 {}
N 20 -270 20 -400 {lab=vdd}
N 20 -210 20 -170 {lab=f2a}
N 20 -110 20 70 {lab=xf}
N 20 130 20 400 {lab=vss}
N 20 -240 50 -240 {lab=vdd}
N 50 -240 50 -400 {lab=vdd}
N 20 -140 50 -140 {lab=vdd}
N 50 -140 50 -240 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 50 100 50 400 {lab=vss}
N 20 0 140 0 {lab=xf}
N 140 0 140 100 {lab=xf}
N 140 100 180 100 {lab=xf}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -140 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 180 200 0 0 {name=l4 lab=clk}
N 220 -170 220 -400 {lab=vdd}
N 220 -110 220 70 {lab=yf}
N 220 130 220 170 {lab=f2n1}
N 220 230 220 400 {lab=vss}
N 220 -140 250 -140 {lab=vdd}
N 250 -140 250 -400 {lab=vdd}
N 220 100 250 100 {lab=vss}
N 250 100 250 400 {lab=vss}
N 220 200 250 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l5 lab=rstb}
T {yf high in reset} 280 -200 0 0 0.2 0.2 {}
N 320 -170 320 -400 {lab=vdd}
N 320 -140 350 -140 {lab=vdd}
N 350 -140 350 -400 {lab=vdd}
N 320 -110 320 -40 {lab=yf}
N 220 -40 320 -40 {lab=yf}
N 320 -40 360 -40 {lab=yf}
N 360 -140 360 200 {lab=yf}
N 360 -140 380 -140 {lab=yf}
N 360 200 380 200 {lab=yf}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=clk}
N 420 -170 420 -400 {lab=vdd}
N 420 -110 420 70 {lab=q2}
N 420 130 420 170 {lab=f2n2}
N 420 230 420 400 {lab=vss}
N 420 -140 450 -140 {lab=vdd}
N 450 -140 450 -400 {lab=vdd}
N 420 100 450 100 {lab=vss}
N 450 100 450 400 {lab=vss}
N 420 200 450 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l7 lab=rst}
T {q2 low in reset} 480 150 0 0 0.2 0.2 {}
N 420 0 520 0 {lab=q2}
N 520 0 520 70 {lab=q2}
N 520 130 520 400 {lab=vss}
N 520 100 550 100 {lab=vss}
N 550 100 550 400 {lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=q2}
N 520 0 640 0 {lab=q2}
N 640 -140 640 200 {lab=q2}
N 640 -140 680 -140 {lab=q2}
N 640 200 680 200 {lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=M12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l9 lab=clk}
T {latch open while clk is high, xg = not q2} 660 240 0 0 0.2 0.2 {}
N 720 -170 720 -400 {lab=vdd}
N 720 -110 720 70 {lab=xg}
N 720 130 720 170 {lab=gn}
N 720 230 720 400 {lab=vss}
N 720 -140 750 -140 {lab=vdd}
N 750 -140 750 -400 {lab=vdd}
N 720 100 750 100 {lab=vss}
N 750 100 750 400 {lab=vss}
N 720 200 750 200 {lab=vss}
N 720 -40 840 -40 {lab=xg}
N 840 -40 840 -140 {lab=xg}
N 840 -140 880 -140 {lab=xg}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -140 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -240 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 880 100 0 0 {name=l11 lab=clk}
T {wide stack, gclk rises soon after clk falls} 860 -320 0 0 0.2 0.2 {}
T {gclk falls to vss within the 245 ps high time of clk at ss with bcs passives} 860 150 0 0 0.2 0.2 {}
N 920 -270 920 -400 {lab=vdd}
N 920 -210 920 -170 {lab=gp}
N 920 -110 920 70 {lab=gclk}
N 920 130 920 400 {lab=vss}
N 920 -240 950 -240 {lab=vdd}
N 950 -240 950 -400 {lab=vdd}
N 920 -140 950 -140 {lab=vdd}
N 950 -140 950 -240 {lab=vdd}
N 920 100 950 100 {lab=vss}
N 950 100 950 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l12 lab=rst}
T {gclk low in reset} 980 150 0 0 0.2 0.2 {}
N 920 0 1100 0 {lab=gclk}
N 1020 0 1020 70 {lab=gclk}
N 1020 130 1020 400 {lab=vss}
N 1020 100 1050 100 {lab=vss}
N 1050 100 1050 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -140 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=l13 lab=q1}
C {lab_pin.sym} 1180 -140 0 0 {name=l14 lab=q2}
C {lab_pin.sym} 1300 -140 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} 1180 100 0 0 {name=l16 lab=rstb}
C {lab_pin.sym} 1180 200 0 0 {name=l17 lab=q1}
C {lab_pin.sym} 1300 200 0 0 {name=l18 lab=q2}
T {clear = rst or (q1 and q2 low), the clk period between the two flops} 1160 -360 0 0 0.2 0.2 {}
T {at the end of a window q2 is still high while q1 rises, so a slow first flop cannot clear the count} 1160 -340 0 0 0.2 0.2 {}
T {clear drives twelve reset gates and 100 um of route} 1160 250 0 0 0.2 0.2 {}
N 1220 -270 1220 -400 {lab=vdd}
N 1220 -210 1220 -170 {lab=co1}
N 1220 -110 1220 70 {lab=clear}
N 1220 130 1220 170 {lab=co2}
N 1220 230 1220 400 {lab=vss}
N 1220 -240 1250 -240 {lab=vdd}
N 1250 -240 1250 -400 {lab=vdd}
N 1220 -140 1250 -140 {lab=vdd}
N 1250 -140 1250 -240 {lab=vdd}
N 1220 100 1250 100 {lab=vss}
N 1250 100 1250 400 {lab=vss}
N 1220 200 1250 200 {lab=vss}
N 1340 -170 1340 -400 {lab=vdd}
N 1340 -110 1340 -40 {lab=clear}
N 1220 -40 1460 -40 {lab=clear}
N 1340 -140 1370 -140 {lab=vdd}
N 1370 -140 1370 -400 {lab=vdd}
N 1220 150 1340 150 {lab=co2}
N 1340 150 1340 170 {lab=co2}
N 1340 230 1340 400 {lab=vss}
N 1340 200 1370 200 {lab=vss}
N 1370 200 1370 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -140 1460 100 {lab=clear}
N 1460 -140 1480 -140 {lab=clear}
N 1460 100 1480 100 {lab=clear}
N 1520 -170 1520 -400 {lab=vdd}
N 1520 -110 1520 70 {lab=clearb}
N 1520 130 1520 400 {lab=vss}
N 1520 -140 1550 -140 {lab=vdd}
N 1550 -140 1550 -400 {lab=vdd}
N 1520 100 1550 100 {lab=vss}
N 1550 100 1550 400 {lab=vss}
N 1520 0 1600 0 {lab=clearb}
