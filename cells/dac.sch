v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one slice a bit, code0 on the left, each slice twice the units of the one before} -200 -980 0 0 0.3 0.3 {}
C {ipin.sym} 4560 -800 1 0 {name=p1 lab=code9}
C {ipin.sym} 4080 -800 1 0 {name=p2 lab=code8}
C {ipin.sym} 3600 -800 1 0 {name=p3 lab=code7}
C {ipin.sym} 3120 -800 1 0 {name=p4 lab=code6}
C {ipin.sym} 2640 -800 1 0 {name=p5 lab=code5}
C {ipin.sym} 2160 -800 1 0 {name=p6 lab=code4}
C {ipin.sym} 1680 -800 1 0 {name=p7 lab=code3}
C {ipin.sym} 1200 -800 1 0 {name=p8 lab=code2}
C {ipin.sym} 720 -800 1 0 {name=p9 lab=code1}
C {ipin.sym} 240 -800 1 0 {name=p10 lab=code0}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=ibias}
C {iopin.sym} 5160 -400 0 0 {name=p12 lab=iout}
C {iopin.sym} 5160 -440 0 0 {name=p13 lab=vcml}
C {iopin.sym} -200 -720 0 1 {name=p14 lab=vdd}
C {iopin.sym} -200 -100 0 1 {name=p15 lab=vss}

N -200 -720 300 -720 {}
N 300 -720 460 -720 {}
C {lab_pin.sym} 180 -480 0 0 {name=l1 lab=vss}
N 180 -480 300 -480 {}
N 300 -480 460 -480 {}
N 360 -440 840 -440 {}
N 840 -440 1320 -440 {}
N 1320 -440 1800 -440 {}
N 1800 -440 2280 -440 {}
N 2280 -440 2760 -440 {}
N 2760 -440 3240 -440 {}
N 3240 -440 3720 -440 {}
N 3720 -440 4200 -440 {}
N 4200 -440 4680 -440 {}
N 4680 -440 5160 -440 {}
N 540 -400 1020 -400 {}
N 1020 -400 1500 -400 {}
N 1500 -400 1980 -400 {}
N 1980 -400 2460 -400 {}
N 2460 -400 2940 -400 {}
N 2940 -400 3420 -400 {}
N 3420 -400 3900 -400 {}
N 3900 -400 4380 -400 {}
N 4380 -400 4860 -400 {}
N 4860 -400 5040 -400 {}
N 5040 -400 5160 -400 {}
N -200 -100 -80 -100 {}
N -80 -100 60 -100 {}
N 60 -100 450 -100 {}

T {200 units from 20 uA,
100 nA lsb} -190 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -220 0 0 {name=MREF l=2u w=0.3u ng=1 m=200 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -220 0 1 {name=l2 lab=vss}
N 60 -250 60 -280 {}
N 60 -280 0 -280 {}
N 0 -280 0 -220 {}
N 0 -220 20 -220 {}
N 0 -220 0 -160 {}
N 60 -190 60 -100 {}
N -200 -160 -80 -160 {}
N -80 -160 0 -160 {}
N 0 -160 390 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -640 0 0 {name=MA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}

T {input buffer} 320 -700 0 0 0.2 0.2 {}
N 240 -800 240 -640 {}
N 240 -640 240 -560 {}
N 240 -640 260 -640 {}
N 240 -560 260 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -560 0 0 {name=MA0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -640 0 1 {name=l0a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -640 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -560 0 1 {name=l0b lab=vss}
N 300 -670 300 -720 {}
N 300 -610 300 -600 {}
N 300 -600 300 -590 {}
N 300 -530 300 -480 {}
N 300 -600 400 -600 {}
N 400 -640 420 -640 {}
N 400 -640 400 -600 {}
N 400 -600 400 -560 {}
N 400 -560 420 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -560 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -640 0 1 {name=l0c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 -220 0 0 {name=MU0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -560 0 1 {name=l0d lab=vss}
N 460 -670 460 -720 {}
N 460 -610 460 -600 {}
N 460 -600 460 -590 {}
N 460 -530 460 -480 {}
N 400 -560 400 -500 {}
N 400 -500 320 -500 {}
N 320 -500 320 -340 {}
N 460 -600 580 -600 {}
N 580 -600 580 -340 {}
T {steered to vcml
when off} 120 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -340 0 1 {name=MO0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -340 0 1 {name=l0e lab=vss}
T {steered to
the ring} 570 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -340 0 0 {name=MX0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -340 0 0 {name=l0f lab=vss}
N 360 -370 360 -440 {}
N 540 -370 540 -400 {}
N 360 -310 360 -280 {}
N 360 -280 450 -280 {}
N 450 -280 540 -280 {}
N 540 -280 540 -310 {}
N 450 -280 450 -250 {}
T {binary weight,
unit devices only} 250 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -640 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -220 0 1 {name=l0g lab=vss}
N 410 -220 390 -220 {}
N 390 -220 390 -160 {}
N 450 -190 450 -100 {}

N 460 -720 780 -720 {}
N 780 -720 940 -720 {}
N 460 -480 780 -480 {}
N 780 -480 940 -480 {}
N 390 -160 870 -160 {}
N 450 -100 930 -100 {}
T {input buffer} 800 -700 0 0 0.2 0.2 {}
N 720 -800 720 -640 {}
N 720 -640 720 -560 {}
N 720 -640 740 -640 {}
N 720 -560 740 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -560 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -640 0 1 {name=l1a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -640 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -560 0 1 {name=l1b lab=vss}
N 780 -670 780 -720 {}
N 780 -610 780 -600 {}
N 780 -600 780 -590 {}
N 780 -530 780 -480 {}
N 780 -600 880 -600 {}
N 880 -640 900 -640 {}
N 880 -640 880 -600 {}
N 880 -600 880 -560 {}
N 880 -560 900 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -560 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -640 0 1 {name=l1c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 910 -220 0 0 {name=MU1 l=2u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -560 0 1 {name=l1d lab=vss}
N 940 -670 940 -720 {}
N 940 -610 940 -600 {}
N 940 -600 940 -590 {}
N 940 -530 940 -480 {}
N 880 -560 880 -500 {}
N 880 -500 800 -500 {}
N 800 -500 800 -340 {}
N 940 -600 1060 -600 {}
N 1060 -600 1060 -340 {}
T {steered to vcml
when off} 600 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -340 0 1 {name=MO1 l=0.45u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -340 0 1 {name=l1e lab=vss}
T {steered to
the ring} 1050 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -340 0 0 {name=MX1 l=0.45u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 0 {name=l1f lab=vss}
N 840 -370 840 -440 {}
N 1020 -370 1020 -400 {}
N 840 -310 840 -280 {}
N 840 -280 930 -280 {}
N 930 -280 1020 -280 {}
N 1020 -280 1020 -310 {}
N 930 -280 930 -250 {}
T {binary weight,
unit devices only} 730 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -640 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -220 0 1 {name=l1g lab=vss}
N 890 -220 870 -220 {}
N 870 -220 870 -160 {}
N 930 -190 930 -100 {}

N 940 -720 1260 -720 {}
N 1260 -720 1420 -720 {}
N 940 -480 1260 -480 {}
N 1260 -480 1420 -480 {}
N 870 -160 1350 -160 {}
N 930 -100 1410 -100 {}
T {input buffer} 1280 -700 0 0 0.2 0.2 {}
N 1200 -800 1200 -640 {}
N 1200 -640 1200 -560 {}
N 1200 -640 1220 -640 {}
N 1200 -560 1220 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -560 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -640 0 1 {name=l2a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -560 0 1 {name=l2b lab=vss}
N 1260 -670 1260 -720 {}
N 1260 -610 1260 -600 {}
N 1260 -600 1260 -590 {}
N 1260 -530 1260 -480 {}
N 1260 -600 1360 -600 {}
N 1360 -640 1380 -640 {}
N 1360 -640 1360 -600 {}
N 1360 -600 1360 -560 {}
N 1360 -560 1380 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -640 0 1 {name=l2c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1390 -220 0 0 {name=MU2 l=2u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -560 0 1 {name=l2d lab=vss}
N 1420 -670 1420 -720 {}
N 1420 -610 1420 -600 {}
N 1420 -600 1420 -590 {}
N 1420 -530 1420 -480 {}
N 1360 -560 1360 -500 {}
N 1360 -500 1280 -500 {}
N 1280 -500 1280 -340 {}
N 1420 -600 1540 -600 {}
N 1540 -600 1540 -340 {}
T {steered to vcml
when off} 1080 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -340 0 1 {name=MO2 l=0.45u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -340 0 1 {name=l2e lab=vss}
T {steered to
the ring} 1530 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -340 0 0 {name=MX2 l=0.45u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -340 0 0 {name=l2f lab=vss}
N 1320 -370 1320 -440 {}
N 1500 -370 1500 -400 {}
N 1320 -310 1320 -280 {}
N 1320 -280 1410 -280 {}
N 1410 -280 1500 -280 {}
N 1500 -280 1500 -310 {}
N 1410 -280 1410 -250 {}
T {binary weight,
unit devices only} 1210 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -640 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1410 -220 0 1 {name=l2g lab=vss}
N 1370 -220 1350 -220 {}
N 1350 -220 1350 -160 {}
N 1410 -190 1410 -100 {}

N 1420 -720 1740 -720 {}
N 1740 -720 1900 -720 {}
N 1420 -480 1740 -480 {}
N 1740 -480 1900 -480 {}
N 1350 -160 1830 -160 {}
N 1410 -100 1890 -100 {}
T {input buffer} 1760 -700 0 0 0.2 0.2 {}
N 1680 -800 1680 -640 {}
N 1680 -640 1680 -560 {}
N 1680 -640 1700 -640 {}
N 1680 -560 1700 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -560 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -640 0 1 {name=l3a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -640 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -560 0 1 {name=l3b lab=vss}
N 1740 -670 1740 -720 {}
N 1740 -610 1740 -600 {}
N 1740 -600 1740 -590 {}
N 1740 -530 1740 -480 {}
N 1740 -600 1840 -600 {}
N 1840 -640 1860 -640 {}
N 1840 -640 1840 -600 {}
N 1840 -600 1840 -560 {}
N 1840 -560 1860 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -560 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -640 0 1 {name=l3c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1870 -220 0 0 {name=MU3 l=2u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -560 0 1 {name=l3d lab=vss}
N 1900 -670 1900 -720 {}
N 1900 -610 1900 -600 {}
N 1900 -600 1900 -590 {}
N 1900 -530 1900 -480 {}
N 1840 -560 1840 -500 {}
N 1840 -500 1760 -500 {}
N 1760 -500 1760 -340 {}
N 1900 -600 2020 -600 {}
N 2020 -600 2020 -340 {}
T {steered to vcml
when off} 1560 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -340 0 1 {name=MO3 l=0.45u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -340 0 1 {name=l3e lab=vss}
T {steered to
the ring} 2010 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -340 0 0 {name=MX3 l=0.45u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -340 0 0 {name=l3f lab=vss}
N 1800 -370 1800 -440 {}
N 1980 -370 1980 -400 {}
N 1800 -310 1800 -280 {}
N 1800 -280 1890 -280 {}
N 1890 -280 1980 -280 {}
N 1980 -280 1980 -310 {}
N 1890 -280 1890 -250 {}
T {binary weight,
unit devices only} 1690 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -640 0 0 {name=MA4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1890 -220 0 1 {name=l3g lab=vss}
N 1850 -220 1830 -220 {}
N 1830 -220 1830 -160 {}
N 1890 -190 1890 -100 {}

N 1900 -720 2220 -720 {}
N 2220 -720 2380 -720 {}
N 1900 -480 2220 -480 {}
N 2220 -480 2380 -480 {}
N 1830 -160 2310 -160 {}
N 1890 -100 2370 -100 {}
T {input buffer} 2240 -700 0 0 0.2 0.2 {}
N 2160 -800 2160 -640 {}
N 2160 -640 2160 -560 {}
N 2160 -640 2180 -640 {}
N 2160 -560 2180 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=MA4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -640 0 1 {name=l4a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -640 0 0 {name=MB4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -560 0 1 {name=l4b lab=vss}
N 2220 -670 2220 -720 {}
N 2220 -610 2220 -600 {}
N 2220 -600 2220 -590 {}
N 2220 -530 2220 -480 {}
N 2220 -600 2320 -600 {}
N 2320 -640 2340 -640 {}
N 2320 -640 2320 -600 {}
N 2320 -600 2320 -560 {}
N 2320 -560 2340 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -560 0 0 {name=MB4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -640 0 1 {name=l4c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 -220 0 0 {name=MU4 l=2u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -560 0 1 {name=l4d lab=vss}
N 2380 -670 2380 -720 {}
N 2380 -610 2380 -600 {}
N 2380 -600 2380 -590 {}
N 2380 -530 2380 -480 {}
N 2320 -560 2320 -500 {}
N 2320 -500 2240 -500 {}
N 2240 -500 2240 -340 {}
N 2380 -600 2500 -600 {}
N 2500 -600 2500 -340 {}
T {steered to vcml
when off} 2040 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -340 0 1 {name=MO4 l=0.45u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -340 0 1 {name=l4e lab=vss}
T {steered to
the ring} 2490 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -340 0 0 {name=MX4 l=0.45u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -340 0 0 {name=l4f lab=vss}
N 2280 -370 2280 -440 {}
N 2460 -370 2460 -400 {}
N 2280 -310 2280 -280 {}
N 2280 -280 2370 -280 {}
N 2370 -280 2460 -280 {}
N 2460 -280 2460 -310 {}
N 2370 -280 2370 -250 {}
T {binary weight,
unit devices only} 2170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -640 0 0 {name=MA5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -220 0 1 {name=l4g lab=vss}
N 2330 -220 2310 -220 {}
N 2310 -220 2310 -160 {}
N 2370 -190 2370 -100 {}

N 2380 -720 2700 -720 {}
N 2700 -720 2860 -720 {}
N 2380 -480 2700 -480 {}
N 2700 -480 2860 -480 {}
N 2310 -160 2790 -160 {}
N 2370 -100 2850 -100 {}
T {input buffer} 2720 -700 0 0 0.2 0.2 {}
N 2640 -800 2640 -640 {}
N 2640 -640 2640 -560 {}
N 2640 -640 2660 -640 {}
N 2640 -560 2660 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -560 0 0 {name=MA5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -640 0 1 {name=l5a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -640 0 0 {name=MB5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -560 0 1 {name=l5b lab=vss}
N 2700 -670 2700 -720 {}
N 2700 -610 2700 -600 {}
N 2700 -600 2700 -590 {}
N 2700 -530 2700 -480 {}
N 2700 -600 2800 -600 {}
N 2800 -640 2820 -640 {}
N 2800 -640 2800 -600 {}
N 2800 -600 2800 -560 {}
N 2800 -560 2820 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -560 0 0 {name=MB5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -640 0 1 {name=l5c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2830 -220 0 0 {name=MU5 l=2u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -560 0 1 {name=l5d lab=vss}
N 2860 -670 2860 -720 {}
N 2860 -610 2860 -600 {}
N 2860 -600 2860 -590 {}
N 2860 -530 2860 -480 {}
N 2800 -560 2800 -500 {}
N 2800 -500 2720 -500 {}
N 2720 -500 2720 -340 {}
N 2860 -600 2980 -600 {}
N 2980 -600 2980 -340 {}
T {steered to vcml
when off} 2520 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -340 0 1 {name=MO5 l=0.45u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -340 0 1 {name=l5e lab=vss}
T {steered to
the ring} 2970 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -340 0 0 {name=MX5 l=0.45u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 -340 0 0 {name=l5f lab=vss}
N 2760 -370 2760 -440 {}
N 2940 -370 2940 -400 {}
N 2760 -310 2760 -280 {}
N 2760 -280 2850 -280 {}
N 2850 -280 2940 -280 {}
N 2940 -280 2940 -310 {}
N 2850 -280 2850 -250 {}
T {binary weight,
unit devices only} 2650 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -640 0 0 {name=MA6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2850 -220 0 1 {name=l5g lab=vss}
N 2810 -220 2790 -220 {}
N 2790 -220 2790 -160 {}
N 2850 -190 2850 -100 {}

N 2860 -720 3180 -720 {}
N 3180 -720 3340 -720 {}
N 2860 -480 3180 -480 {}
N 3180 -480 3340 -480 {}
N 2790 -160 3270 -160 {}
N 2850 -100 3330 -100 {}
T {input buffer} 3200 -700 0 0 0.2 0.2 {}
N 3120 -800 3120 -640 {}
N 3120 -640 3120 -560 {}
N 3120 -640 3140 -640 {}
N 3120 -560 3140 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -560 0 0 {name=MA6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -640 0 1 {name=l6a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -640 0 0 {name=MB6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -560 0 1 {name=l6b lab=vss}
N 3180 -670 3180 -720 {}
N 3180 -610 3180 -600 {}
N 3180 -600 3180 -590 {}
N 3180 -530 3180 -480 {}
N 3180 -600 3280 -600 {}
N 3280 -640 3300 -640 {}
N 3280 -640 3280 -600 {}
N 3280 -600 3280 -560 {}
N 3280 -560 3300 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -560 0 0 {name=MB6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -640 0 1 {name=l6c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3310 -220 0 0 {name=MU6 l=2u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -560 0 1 {name=l6d lab=vss}
N 3340 -670 3340 -720 {}
N 3340 -610 3340 -600 {}
N 3340 -600 3340 -590 {}
N 3340 -530 3340 -480 {}
N 3280 -560 3280 -500 {}
N 3280 -500 3200 -500 {}
N 3200 -500 3200 -340 {}
N 3340 -600 3460 -600 {}
N 3460 -600 3460 -340 {}
T {steered to vcml
when off} 3000 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -340 0 1 {name=MO6 l=0.45u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -340 0 1 {name=l6e lab=vss}
T {steered to
the ring} 3450 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -340 0 0 {name=MX6 l=0.45u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -340 0 0 {name=l6f lab=vss}
N 3240 -370 3240 -440 {}
N 3420 -370 3420 -400 {}
N 3240 -310 3240 -280 {}
N 3240 -280 3330 -280 {}
N 3330 -280 3420 -280 {}
N 3420 -280 3420 -310 {}
N 3330 -280 3330 -250 {}
T {binary weight,
unit devices only} 3130 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -640 0 0 {name=MA7P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3330 -220 0 1 {name=l6g lab=vss}
N 3290 -220 3270 -220 {}
N 3270 -220 3270 -160 {}
N 3330 -190 3330 -100 {}

N 3340 -720 3660 -720 {}
N 3660 -720 3820 -720 {}
N 3340 -480 3660 -480 {}
N 3660 -480 3820 -480 {}
N 3270 -160 3750 -160 {}
N 3330 -100 3810 -100 {}
T {input buffer} 3680 -700 0 0 0.2 0.2 {}
N 3600 -800 3600 -640 {}
N 3600 -640 3600 -560 {}
N 3600 -640 3620 -640 {}
N 3600 -560 3620 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 -560 0 0 {name=MA7N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -640 0 1 {name=l7a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -640 0 0 {name=MB7P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -560 0 1 {name=l7b lab=vss}
N 3660 -670 3660 -720 {}
N 3660 -610 3660 -600 {}
N 3660 -600 3660 -590 {}
N 3660 -530 3660 -480 {}
N 3660 -600 3760 -600 {}
N 3760 -640 3780 -640 {}
N 3760 -640 3760 -600 {}
N 3760 -600 3760 -560 {}
N 3760 -560 3780 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -560 0 0 {name=MB7N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -640 0 1 {name=l7c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3790 -220 0 0 {name=MU7 l=2u w=0.3u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -560 0 1 {name=l7d lab=vss}
N 3820 -670 3820 -720 {}
N 3820 -610 3820 -600 {}
N 3820 -600 3820 -590 {}
N 3820 -530 3820 -480 {}
N 3760 -560 3760 -500 {}
N 3760 -500 3680 -500 {}
N 3680 -500 3680 -340 {}
N 3820 -600 3940 -600 {}
N 3940 -600 3940 -340 {}
T {steered to vcml
when off} 3480 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 -340 0 1 {name=MO7 l=0.45u w=0.3u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -340 0 1 {name=l7e lab=vss}
T {steered to
the ring} 3930 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -340 0 0 {name=MX7 l=0.45u w=0.3u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 -340 0 0 {name=l7f lab=vss}
N 3720 -370 3720 -440 {}
N 3900 -370 3900 -400 {}
N 3720 -310 3720 -280 {}
N 3720 -280 3810 -280 {}
N 3810 -280 3900 -280 {}
N 3900 -280 3900 -310 {}
N 3810 -280 3810 -250 {}
T {binary weight,
unit devices only} 3610 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -640 0 0 {name=MA8P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3810 -220 0 1 {name=l7g lab=vss}
N 3770 -220 3750 -220 {}
N 3750 -220 3750 -160 {}
N 3810 -190 3810 -100 {}

N 3820 -720 4140 -720 {}
N 4140 -720 4300 -720 {}
N 3820 -480 4140 -480 {}
N 4140 -480 4300 -480 {}
N 3750 -160 4230 -160 {}
N 3810 -100 4290 -100 {}
T {input buffer} 4160 -700 0 0 0.2 0.2 {}
N 4080 -800 4080 -640 {}
N 4080 -640 4080 -560 {}
N 4080 -640 4100 -640 {}
N 4080 -560 4100 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -560 0 0 {name=MA8N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -640 0 1 {name=l8a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -640 0 0 {name=MB8P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 -560 0 1 {name=l8b lab=vss}
N 4140 -670 4140 -720 {}
N 4140 -610 4140 -600 {}
N 4140 -600 4140 -590 {}
N 4140 -530 4140 -480 {}
N 4140 -600 4240 -600 {}
N 4240 -640 4260 -640 {}
N 4240 -640 4240 -600 {}
N 4240 -600 4240 -560 {}
N 4240 -560 4260 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -560 0 0 {name=MB8N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -640 0 1 {name=l8c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4270 -220 0 0 {name=MU8 l=2u w=0.3u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -560 0 1 {name=l8d lab=vss}
N 4300 -670 4300 -720 {}
N 4300 -610 4300 -600 {}
N 4300 -600 4300 -590 {}
N 4300 -530 4300 -480 {}
N 4240 -560 4240 -500 {}
N 4240 -500 4160 -500 {}
N 4160 -500 4160 -340 {}
N 4300 -600 4420 -600 {}
N 4420 -600 4420 -340 {}
T {steered to vcml
when off} 3960 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -340 0 1 {name=MO8 l=0.45u w=0.3u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -340 0 1 {name=l8e lab=vss}
T {steered to
the ring} 4410 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -340 0 0 {name=MX8 l=0.45u w=0.3u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -340 0 0 {name=l8f lab=vss}
N 4200 -370 4200 -440 {}
N 4380 -370 4380 -400 {}
N 4200 -310 4200 -280 {}
N 4200 -280 4290 -280 {}
N 4290 -280 4380 -280 {}
N 4380 -280 4380 -310 {}
N 4290 -280 4290 -250 {}
T {binary weight,
unit devices only} 4090 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -640 0 0 {name=MA9P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4290 -220 0 1 {name=l8g lab=vss}
N 4250 -220 4230 -220 {}
N 4230 -220 4230 -160 {}
N 4290 -190 4290 -100 {}

N 4300 -720 4620 -720 {}
N 4620 -720 4780 -720 {}
N 4300 -480 4620 -480 {}
N 4620 -480 4780 -480 {}
N 4230 -160 4710 -160 {}
N 4290 -100 4770 -100 {}
T {input buffer} 4640 -700 0 0 0.2 0.2 {}
N 4560 -800 4560 -640 {}
N 4560 -640 4560 -560 {}
N 4560 -640 4580 -640 {}
N 4560 -560 4580 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -560 0 0 {name=MA9N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -640 0 1 {name=l9a lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 -640 0 0 {name=MB9P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -560 0 1 {name=l9b lab=vss}
N 4620 -670 4620 -720 {}
N 4620 -610 4620 -600 {}
N 4620 -600 4620 -590 {}
N 4620 -530 4620 -480 {}
N 4620 -600 4720 -600 {}
N 4720 -640 4740 -640 {}
N 4720 -640 4720 -600 {}
N 4720 -600 4720 -560 {}
N 4720 -560 4740 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -560 0 0 {name=MB9N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -640 0 1 {name=l9c lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 -220 0 0 {name=MU9 l=2u w=0.3u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -560 0 1 {name=l9d lab=vss}
N 4780 -670 4780 -720 {}
N 4780 -610 4780 -600 {}
N 4780 -600 4780 -590 {}
N 4780 -530 4780 -480 {}
N 4720 -560 4720 -500 {}
N 4720 -500 4640 -500 {}
N 4640 -500 4640 -340 {}
N 4780 -600 4900 -600 {}
N 4900 -600 4900 -340 {}
T {steered to vcml
when off} 4440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 -340 0 1 {name=MO9 l=0.45u w=0.3u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 -340 0 1 {name=l9e lab=vss}
T {steered to
the ring} 4890 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 -340 0 0 {name=MX9 l=0.45u w=0.3u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 -340 0 0 {name=l9f lab=vss}
N 4680 -370 4680 -440 {}
N 4860 -370 4860 -400 {}
N 4680 -310 4680 -280 {}
N 4680 -280 4770 -280 {}
N 4770 -280 4860 -280 {}
N 4860 -280 4860 -310 {}
N 4770 -280 4770 -250 {}
T {binary weight,
unit devices only} 4570 -250 0 0 0.2 0.2 {}
C {capa.sym} 5040 -370 0 0 {name=cw_iout value=15f m=1}
C {lab_pin.sym} 4770 -220 0 1 {name=l9g lab=vss}
N 4730 -220 4710 -220 {}
N 4710 -220 4710 -160 {}
N 4770 -190 4770 -100 {}

C {capa.sym} -80 -130 0 0 {name=cw_ibias value=30f m=1}
N 5040 -340 5040 -100 {}
N 4770 -100 5040 -100 {}
