v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -480 0 0 {name=p1 lab=clk}
C {ipin.sym} -320 -20 0 0 {name=p2 lab=mc}
C {opin.sym} 2280 -200 0 0 {name=p3 lab=out}
C {iopin.sym} -320 -560 0 1 {name=p4 lab=vdd}
C {iopin.sym} -320 160 0 1 {name=p5 lab=vss}
T {first flop, q1 = nor(q1, q2 and mc) sampled on the rising clock} -300 -640 0 0 0.3 0.3 {}
N -320 -560 20 -560 {lab=vdd}
N 20 -560 50 -560 {lab=vdd}
N 50 -560 210 -560 {lab=vdd}
N -320 160 -160 160 {lab=vss}
N -160 160 20 160 {lab=vss}
N 20 160 50 160 {lab=vss}
N 50 160 180 160 {lab=vss}
N 180 160 210 160 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 70 0 0 {name=l1 lab=clk}
T {30 um of wire} -145 120 0 0 0.2 0.2 {}
N -160 130 -160 160 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -280 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -120 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three-high pull-up stack, wide} -300 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 140 -280 0 0 {name=l3 lab=q2}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=vdd}
N -320 -480 -20 -480 {lab=clk}
N 20 -510 20 -560 {lab=vdd}
N 20 -480 50 -480 {lab=vdd}
N 50 -480 50 -560 {lab=vdd}
N 20 -380 50 -380 {lab=vdd}
N 50 -380 50 -480 {lab=vdd}
N 180 -280 210 -280 {lab=vdd}
N 210 -280 210 -560 {lab=vdd}
N 20 -450 20 -410 {lab=p1}
N 20 -350 20 -330 {lab=p2}
N 20 -330 20 -310 {lab=p2}
N 20 -330 180 -330 {lab=p2}
N 180 -330 180 -310 {lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -280 0 0 {name=M8 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q2 and mc in series} -300 -150 0 0 0.2 0.2 {}
T {make the third count} -300 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=q2}
C {lab_pin.sym} 140 -120 0 0 {name=l6 lab=q1}
N 20 -250 20 -220 {lab=x1}
N 20 -220 20 -150 {lab=x1}
N 20 -220 180 -220 {lab=x1}
N 180 -250 180 -220 {lab=x1}
N 180 -220 180 -180 {lab=x1}
N 180 -180 180 -150 {lab=x1}
N 20 -90 20 -50 {lab=n1}
N 20 10 20 160 {lab=vss}
N 20 -120 50 -120 {lab=vss}
N 50 -120 50 -20 {lab=vss}
N 20 -20 50 -20 {lab=vss}
N 50 -20 50 160 {lab=vss}
N 180 -90 180 160 {lab=vss}
N 180 -120 210 -120 {lab=vss}
N 210 -120 210 160 {lab=vss}
N -320 -20 -80 -20 {lab=mc}
N -80 -20 -20 -20 {lab=mc}
N -80 -280 -80 -20 {lab=mc}
N -80 -280 -20 -280 {lab=mc}
N 180 -180 340 -180 {lab=x1}
N 340 -180 340 -120 {lab=x1}
N 340 -120 400 -120 {lab=x1}
N 210 -560 440 -560 {lab=vdd}
N 440 -560 470 -560 {lab=vdd}
N 470 -560 700 -560 {lab=vdd}
N 700 -560 730 -560 {lab=vdd}
N 730 -560 980 -560 {lab=vdd}
N 980 -560 1010 -560 {lab=vdd}
N 210 160 440 160 {lab=vss}
N 440 160 470 160 {lab=vss}
N 470 160 700 160 {lab=vss}
N 700 160 730 160 {lab=vss}
N 730 160 800 160 {lab=vss}
N 800 160 980 160 {lab=vss}
N 980 160 1010 160 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -20 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -280 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge while clk is low} 480 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -280 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 400 -20 0 0 {name=l8 lab=clk}
N 440 -310 440 -560 {lab=vdd}
N 440 -280 470 -280 {lab=vdd}
N 470 -280 470 -560 {lab=vdd}
N 440 -250 440 -200 {lab=y1}
N 440 -200 440 -150 {lab=y1}
N 440 -90 440 -50 {lab=n2}
N 440 10 440 160 {lab=vss}
N 440 -120 470 -120 {lab=vss}
N 470 -120 470 -20 {lab=vss}
N 440 -20 470 -20 {lab=vss}
N 470 -20 470 160 {lab=vss}
N 440 -200 600 -200 {lab=y1}
N 600 -280 600 -200 {lab=y1}
N 600 -200 600 -20 {lab=y1}
N 600 -280 660 -280 {lab=y1}
N 600 -20 660 -20 {lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -120 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -20 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -280 0 0 {name=M14P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l9 lab=clk}
N 700 -310 700 -560 {lab=vdd}
N 700 -280 730 -280 {lab=vdd}
N 730 -280 730 -560 {lab=vdd}
N 700 -250 700 -200 {lab=q1}
N 700 -200 700 -150 {lab=q1}
N 700 -90 700 -50 {lab=n3}
N 700 10 700 160 {lab=vss}
N 700 -120 730 -120 {lab=vss}
N 730 -120 730 -20 {lab=vss}
N 700 -20 730 -20 {lab=vss}
N 730 -20 730 160 {lab=vss}
N 700 -200 800 -200 {lab=q1}
N 800 -200 900 -200 {lab=q1}
N 800 -200 800 70 {lab=q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -120 0 0 {name=M14N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {15 um of wire} 815 120 0 0 0.2 0.2 {}
N 800 130 800 160 {lab=vss}
T {second flop, q2 follows q1 one clock later} 900 -640 0 0 0.3 0.3 {}
N 900 -280 900 -200 {lab=q1}
N 900 -200 900 -120 {lab=q1}
N 900 -280 940 -280 {lab=q1}
N 900 -120 940 -120 {lab=q1}
N 900 -120 900 -60 {lab=q1}
C {lab_pin.sym} 900 -60 0 0 {name=l10 lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -380 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -280 0 0 {name=M16 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -310 980 -560 {lab=vdd}
N 980 -280 1010 -280 {lab=vdd}
N 1010 -280 1010 -560 {lab=vdd}
N 980 -250 980 -200 {lab=q1b}
N 980 -200 980 -150 {lab=q1b}
N 980 -90 980 160 {lab=vss}
N 980 -120 1010 -120 {lab=vss}
N 1010 -120 1010 160 {lab=vss}
N 980 -200 1100 -200 {lab=q1b}
N 1100 -280 1100 -200 {lab=q1b}
N 1100 -200 1100 -120 {lab=q1b}
N 1100 -120 1100 -60 {lab=q1b}
N 1100 -280 1160 -280 {lab=q1b}
N 1100 -120 1160 -120 {lab=q1b}
C {lab_pin.sym} 1100 -60 0 0 {name=l11 lab=q1b}
N 1010 -560 1200 -560 {lab=vdd}
N 1200 -560 1230 -560 {lab=vdd}
N 1230 -560 1440 -560 {lab=vdd}
N 1440 -560 1470 -560 {lab=vdd}
N 1470 -560 1700 -560 {lab=vdd}
N 1700 -560 1730 -560 {lab=vdd}
N 1730 -560 2020 -560 {lab=vdd}
N 2020 -560 2050 -560 {lab=vdd}
N 1010 160 1200 160 {lab=vss}
N 1200 160 1230 160 {lab=vss}
N 1230 160 1440 160 {lab=vss}
N 1440 160 1470 160 {lab=vss}
N 1470 160 1700 160 {lab=vss}
N 1700 160 1730 160 {lab=vss}
N 1730 160 1800 160 {lab=vss}
N 1800 160 2020 160 {lab=vss}
N 2020 160 2050 160 {lab=vss}
N 2050 160 2120 160 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -120 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -280 0 0 {name=M18 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -120 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -380 0 0 {name=l12 lab=clk}
N 1200 -410 1200 -560 {lab=vdd}
N 1200 -380 1230 -380 {lab=vdd}
N 1230 -380 1230 -560 {lab=vdd}
N 1200 -280 1230 -280 {lab=vdd}
N 1230 -280 1230 -380 {lab=vdd}
N 1200 -350 1200 -310 {lab=p3}
N 1200 -250 1200 -200 {lab=x2}
N 1200 -200 1200 -150 {lab=x2}
N 1200 -90 1200 160 {lab=vss}
N 1200 -120 1230 -120 {lab=vss}
N 1230 -120 1230 160 {lab=vss}
N 1200 -200 1340 -200 {lab=x2}
N 1340 -200 1340 -120 {lab=x2}
N 1340 -120 1400 -120 {lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -20 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -280 0 0 {name=M21 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1400 -20 0 0 {name=l14 lab=clk}
N 1440 -310 1440 -560 {lab=vdd}
N 1440 -280 1470 -280 {lab=vdd}
N 1470 -280 1470 -560 {lab=vdd}
N 1440 -250 1440 -200 {lab=y2}
N 1440 -200 1440 -150 {lab=y2}
N 1440 -90 1440 -50 {lab=n4}
N 1440 10 1440 160 {lab=vss}
N 1440 -120 1470 -120 {lab=vss}
N 1470 -120 1470 -20 {lab=vss}
N 1440 -20 1470 -20 {lab=vss}
N 1470 -20 1470 160 {lab=vss}
N 1440 -200 1600 -200 {lab=y2}
N 1600 -280 1600 -200 {lab=y2}
N 1600 -200 1600 -20 {lab=y2}
N 1600 -280 1660 -280 {lab=y2}
N 1600 -20 1660 -20 {lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -20 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -280 0 0 {name=M24P l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=M24N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -120 0 0 {name=l15 lab=clk}
N 1700 -310 1700 -560 {lab=vdd}
N 1700 -280 1730 -280 {lab=vdd}
N 1730 -280 1730 -560 {lab=vdd}
N 1700 -250 1700 -200 {lab=q2}
N 1700 -200 1700 -150 {lab=q2}
N 1700 -90 1700 -50 {lab=n5}
N 1700 10 1700 160 {lab=vss}
N 1700 -120 1730 -120 {lab=vss}
N 1730 -120 1730 -20 {lab=vss}
N 1700 -20 1730 -20 {lab=vss}
N 1730 -20 1730 160 {lab=vss}
N 1700 -200 1800 -200 {lab=q2}
N 1800 -200 1840 -200 {lab=q2}
N 1800 -200 1800 70 {lab=q2}
C {lab_pin.sym} 1840 -200 0 1 {name=l16 lab=q2}
C {capa.sym} -160 100 0 0 {name=cw_clk m=1 value=4.5f}
T {15 um of wire} 1815 120 0 0 0.2 0.2 {}
N 1800 130 1800 160 {lab=vss}
T {output in phase with q1, so mc gets two clocks to settle} 1880 -640 0 0 0.3 0.3 {}
N 1920 -280 1920 -120 {lab=drive2}
N 1920 -120 1920 -60 {lab=drive2}
N 1920 -280 1980 -280 {lab=drive2}
N 1920 -120 1980 -120 {lab=drive2}
C {lab_pin.sym} 1920 -60 0 0 {name=l17 lab=drive2}
C {capa.sym} 800 100 0 0 {name=cw_q1 m=1 value=2.25f}
C {capa.sym} 1800 100 0 0 {name=cw_q2 m=1 value=2.25f}
T {charges the counter clock net (60 to 70 fF)} 2070 -380 0 0 0.2 0.2 {}
T {within the 230 ps low pulse of q1b at ss} 2070 -360 0 0 0.2 0.2 {}
N 2020 -310 2020 -560 {lab=vdd}
N 2020 -280 2050 -280 {lab=vdd}
N 2050 -280 2050 -560 {lab=vdd}
N 2020 -250 2020 -200 {lab=out}
N 2020 -200 2020 -150 {lab=out}
N 2020 -90 2020 160 {lab=vss}
N 2020 -120 2050 -120 {lab=vss}
N 2050 -120 2050 160 {lab=vss}
N 2020 -200 2120 -200 {lab=out}
N 2120 -200 2280 -200 {lab=out}
N 2120 -200 2120 70 {lab=out}
C {capa.sym} 2120 100 0 0 {name=cw_out m=1 value=9.0f}
T {60 um of wire} 2135 120 0 0 0.2 0.2 {}
N 2120 130 2120 160 {lab=vss}
T {pre-driver from q1b} 1800 260 0 0 0.3 0.3 {}
C {lab_pin.sym} 1800 320 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1800 640 0 0 {name=l19 lab=vss}
N 1800 320 1980 320 {lab=vdd}
N 1980 320 2010 320 {lab=vdd}
N 2010 320 2220 320 {lab=vdd}
N 2220 320 2250 320 {lab=vdd}
N 1800 640 1980 640 {lab=vss}
N 1980 640 2010 640 {lab=vss}
N 2010 640 2220 640 {lab=vss}
N 2220 640 2250 640 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 400 0 0 {name=M25P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 560 0 0 {name=M25N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 480 0 0 {name=l20 lab=q1b}
N 1840 480 1880 480 {lab=q1b}
N 1880 400 1880 480 {lab=q1b}
N 1880 480 1880 560 {lab=q1b}
N 1880 400 1940 400 {lab=q1b}
N 1880 560 1940 560 {lab=q1b}
N 1980 370 1980 320 {lab=vdd}
N 1980 400 2010 400 {lab=vdd}
N 2010 400 2010 320 {lab=vdd}
N 1980 430 1980 480 {lab=drive1}
N 1980 480 1980 530 {lab=drive1}
N 1980 590 1980 640 {lab=vss}
N 1980 560 2010 560 {lab=vss}
N 2010 560 2010 640 {lab=vss}
T {light load on q1b} 1880 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M26P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 560 0 0 {name=M26N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 480 2120 480 {lab=drive1}
N 2120 400 2120 480 {lab=drive1}
N 2120 480 2120 560 {lab=drive1}
N 2120 400 2180 400 {lab=drive1}
N 2120 560 2180 560 {lab=drive1}
N 2220 370 2220 320 {lab=vdd}
N 2220 400 2250 400 {lab=vdd}
N 2250 400 2250 320 {lab=vdd}
N 2220 430 2220 480 {lab=drive2}
N 2220 480 2220 530 {lab=drive2}
N 2220 480 2320 480 {lab=drive2}
C {lab_pin.sym} 2320 480 0 1 {name=l21 lab=drive2}
N 2220 590 2220 640 {lab=vss}
N 2220 560 2250 560 {lab=vss}
N 2250 560 2250 640 {lab=vss}
T {taper of about 2.7} 2140 660 0 0 0.2 0.2 {}
