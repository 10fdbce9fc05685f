v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=code9}
C {ipin.sym} -200 40 0 0 {name=p2 lab=code8}
C {ipin.sym} -200 80 0 0 {name=p3 lab=code7}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code6}
C {ipin.sym} -200 160 0 0 {name=p5 lab=code5}
C {ipin.sym} -200 200 0 0 {name=p6 lab=code4}
C {ipin.sym} -200 240 0 0 {name=p7 lab=code3}
C {ipin.sym} -200 280 0 0 {name=p8 lab=code2}
C {ipin.sym} -200 320 0 0 {name=p9 lab=code1}
C {ipin.sym} -200 360 0 0 {name=p10 lab=code0}
C {ipin.sym} -200 400 0 0 {name=p11 lab=ibias}
C {iopin.sym} -200 440 0 0 {name=p12 lab=iout}
C {iopin.sym} -200 480 0 0 {name=p13 lab=vcml}
C {iopin.sym} -200 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -200 560 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MREF l=2u w=0.3u ng=1 m=200 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {200 units from 20 uA, 100 nA lsb} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=cb0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {input buffer} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MA0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=cb0}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=code0}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 30 0 0 {name=l13 lab=c0}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=cb0}
C {lab_pin.sym} 880 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l17 lab=c0}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=cb0}
C {lab_pin.sym} 1100 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MU0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=u0}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {binary weight, unit devices only} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MO0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l25 lab=iout}
C {lab_pin.sym} 1500 0 0 0 {name=l26 lab=c0}
C {lab_pin.sym} 1540 30 0 0 {name=l27 lab=u0}
C {lab_pin.sym} 1540 0 0 0 {name=l28 lab=vss}
T {steered to the ring} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 0 0 0 {name=MX0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l29 lab=vcml}
C {lab_pin.sym} 1720 0 0 0 {name=l30 lab=cb0}
C {lab_pin.sym} 1760 30 0 0 {name=l31 lab=u0}
C {lab_pin.sym} 1760 0 0 0 {name=l32 lab=vss}
T {steered to vcml when off} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 30 0 0 {name=l33 lab=cb1}
C {lab_pin.sym} 1940 0 0 0 {name=l34 lab=code1}
C {lab_pin.sym} 1980 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l36 lab=vdd}
T {input buffer} 1920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l37 lab=cb1}
C {lab_pin.sym} 2160 0 0 0 {name=l38 lab=code1}
C {lab_pin.sym} 2200 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2200 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=cb1}
C {lab_pin.sym} 2420 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 0 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 0 {name=l45 lab=c1}
C {lab_pin.sym} 2600 0 0 0 {name=l46 lab=cb1}
C {lab_pin.sym} 2640 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2640 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MU1 l=2u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l49 lab=u1}
C {lab_pin.sym} 180 200 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 220 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l52 lab=vss}
T {binary weight, unit devices only} 160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MO1 l=0.45u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l53 lab=iout}
C {lab_pin.sym} 400 200 0 0 {name=l54 lab=c1}
C {lab_pin.sym} 440 230 0 0 {name=l55 lab=u1}
C {lab_pin.sym} 440 200 0 0 {name=l56 lab=vss}
T {steered to the ring} 380 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=MX1 l=0.45u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l57 lab=vcml}
C {lab_pin.sym} 620 200 0 0 {name=l58 lab=cb1}
C {lab_pin.sym} 660 230 0 0 {name=l59 lab=u1}
C {lab_pin.sym} 660 200 0 0 {name=l60 lab=vss}
T {steered to vcml when off} 600 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 200 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 230 0 0 {name=l61 lab=cb2}
C {lab_pin.sym} 840 200 0 0 {name=l62 lab=code2}
C {lab_pin.sym} 880 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l64 lab=vdd}
T {input buffer} 820 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l65 lab=cb2}
C {lab_pin.sym} 1060 200 0 0 {name=l66 lab=code2}
C {lab_pin.sym} 1100 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l69 lab=c2}
C {lab_pin.sym} 1280 200 0 0 {name=l70 lab=cb2}
C {lab_pin.sym} 1320 170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 200 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 1500 200 0 0 {name=l74 lab=cb2}
C {lab_pin.sym} 1540 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 200 0 0 {name=MU2 l=2u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l77 lab=u2}
C {lab_pin.sym} 1720 200 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 1760 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1760 200 0 0 {name=l80 lab=vss}
T {binary weight, unit devices only} 1700 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 200 0 0 {name=MO2 l=0.45u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 170 0 0 {name=l81 lab=iout}
C {lab_pin.sym} 1940 200 0 0 {name=l82 lab=c2}
C {lab_pin.sym} 1980 230 0 0 {name=l83 lab=u2}
C {lab_pin.sym} 1980 200 0 0 {name=l84 lab=vss}
T {steered to the ring} 1920 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 200 0 0 {name=MX2 l=0.45u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l85 lab=vcml}
C {lab_pin.sym} 2160 200 0 0 {name=l86 lab=cb2}
C {lab_pin.sym} 2200 230 0 0 {name=l87 lab=u2}
C {lab_pin.sym} 2200 200 0 0 {name=l88 lab=vss}
T {steered to vcml when off} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l89 lab=cb3}
C {lab_pin.sym} 2380 200 0 0 {name=l90 lab=code3}
C {lab_pin.sym} 2420 170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2420 200 0 0 {name=l92 lab=vdd}
T {input buffer} 2360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 200 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 170 0 0 {name=l93 lab=cb3}
C {lab_pin.sym} 2600 200 0 0 {name=l94 lab=code3}
C {lab_pin.sym} 2640 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2640 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l97 lab=c3}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=cb3}
C {lab_pin.sym} 220 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l101 lab=c3}
C {lab_pin.sym} 400 400 0 0 {name=l102 lab=cb3}
C {lab_pin.sym} 440 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=MU3 l=2u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l105 lab=u3}
C {lab_pin.sym} 620 400 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 660 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l108 lab=vss}
T {binary weight, unit devices only} 600 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 400 0 0 {name=MO3 l=0.45u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 370 0 0 {name=l109 lab=iout}
C {lab_pin.sym} 840 400 0 0 {name=l110 lab=c3}
C {lab_pin.sym} 880 430 0 0 {name=l111 lab=u3}
C {lab_pin.sym} 880 400 0 0 {name=l112 lab=vss}
T {steered to the ring} 820 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=MX3 l=0.45u w=0.3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l113 lab=vcml}
C {lab_pin.sym} 1060 400 0 0 {name=l114 lab=cb3}
C {lab_pin.sym} 1100 430 0 0 {name=l115 lab=u3}
C {lab_pin.sym} 1100 400 0 0 {name=l116 lab=vss}
T {steered to vcml when off} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MA4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l117 lab=cb4}
C {lab_pin.sym} 1280 400 0 0 {name=l118 lab=code4}
C {lab_pin.sym} 1320 370 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l120 lab=vdd}
T {input buffer} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=MA4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 370 0 0 {name=l121 lab=cb4}
C {lab_pin.sym} 1500 400 0 0 {name=l122 lab=code4}
C {lab_pin.sym} 1540 430 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1540 400 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 400 0 0 {name=MB4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l125 lab=c4}
C {lab_pin.sym} 1720 400 0 0 {name=l126 lab=cb4}
C {lab_pin.sym} 1760 370 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1760 400 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=MB4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 0 {name=l129 lab=c4}
C {lab_pin.sym} 1940 400 0 0 {name=l130 lab=cb4}
C {lab_pin.sym} 1980 430 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 400 0 0 {name=MU4 l=2u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l133 lab=u4}
C {lab_pin.sym} 2160 400 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 2200 430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2200 400 0 0 {name=l136 lab=vss}
T {binary weight, unit devices only} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MO4 l=0.45u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l137 lab=iout}
C {lab_pin.sym} 2380 400 0 0 {name=l138 lab=c4}
C {lab_pin.sym} 2420 430 0 0 {name=l139 lab=u4}
C {lab_pin.sym} 2420 400 0 0 {name=l140 lab=vss}
T {steered to the ring} 2360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 400 0 0 {name=MX4 l=0.45u w=0.3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 370 0 0 {name=l141 lab=vcml}
C {lab_pin.sym} 2600 400 0 0 {name=l142 lab=cb4}
C {lab_pin.sym} 2640 430 0 0 {name=l143 lab=u4}
C {lab_pin.sym} 2640 400 0 0 {name=l144 lab=vss}
T {steered to vcml when off} 2580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MA5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l145 lab=cb5}
C {lab_pin.sym} 180 600 0 0 {name=l146 lab=code5}
C {lab_pin.sym} 220 570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l148 lab=vdd}
T {input buffer} 160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MA5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l149 lab=cb5}
C {lab_pin.sym} 400 600 0 0 {name=l150 lab=code5}
C {lab_pin.sym} 440 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MB5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l153 lab=c5}
C {lab_pin.sym} 620 600 0 0 {name=l154 lab=cb5}
C {lab_pin.sym} 660 570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 600 0 0 {name=MB5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l157 lab=c5}
C {lab_pin.sym} 840 600 0 0 {name=l158 lab=cb5}
C {lab_pin.sym} 880 630 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=MU5 l=2u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l161 lab=u5}
C {lab_pin.sym} 1060 600 0 0 {name=l162 lab=ibias}
C {lab_pin.sym} 1100 630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1100 600 0 0 {name=l164 lab=vss}
T {binary weight, unit devices only} 1040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MO5 l=0.45u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l165 lab=iout}
C {lab_pin.sym} 1280 600 0 0 {name=l166 lab=c5}
C {lab_pin.sym} 1320 630 0 0 {name=l167 lab=u5}
C {lab_pin.sym} 1320 600 0 0 {name=l168 lab=vss}
T {steered to the ring} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 600 0 0 {name=MX5 l=0.45u w=0.3u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 570 0 0 {name=l169 lab=vcml}
C {lab_pin.sym} 1500 600 0 0 {name=l170 lab=cb5}
C {lab_pin.sym} 1540 630 0 0 {name=l171 lab=u5}
C {lab_pin.sym} 1540 600 0 0 {name=l172 lab=vss}
T {steered to vcml when off} 1480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 600 0 0 {name=MA6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 630 0 0 {name=l173 lab=cb6}
C {lab_pin.sym} 1720 600 0 0 {name=l174 lab=code6}
C {lab_pin.sym} 1760 570 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1760 600 0 0 {name=l176 lab=vdd}
T {input buffer} 1700 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 600 0 0 {name=MA6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 570 0 0 {name=l177 lab=cb6}
C {lab_pin.sym} 1940 600 0 0 {name=l178 lab=code6}
C {lab_pin.sym} 1980 630 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 600 0 0 {name=MB6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 630 0 0 {name=l181 lab=c6}
C {lab_pin.sym} 2160 600 0 0 {name=l182 lab=cb6}
C {lab_pin.sym} 2200 570 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2200 600 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MB6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l185 lab=c6}
C {lab_pin.sym} 2380 600 0 0 {name=l186 lab=cb6}
C {lab_pin.sym} 2420 630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 600 0 0 {name=MU6 l=2u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 570 0 0 {name=l189 lab=u6}
C {lab_pin.sym} 2600 600 0 0 {name=l190 lab=ibias}
C {lab_pin.sym} 2640 630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2640 600 0 0 {name=l192 lab=vss}
T {binary weight, unit devices only} 2580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MO6 l=0.45u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l193 lab=iout}
C {lab_pin.sym} 180 800 0 0 {name=l194 lab=c6}
C {lab_pin.sym} 220 830 0 0 {name=l195 lab=u6}
C {lab_pin.sym} 220 800 0 0 {name=l196 lab=vss}
T {steered to the ring} 160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MX6 l=0.45u w=0.3u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l197 lab=vcml}
C {lab_pin.sym} 400 800 0 0 {name=l198 lab=cb6}
C {lab_pin.sym} 440 830 0 0 {name=l199 lab=u6}
C {lab_pin.sym} 440 800 0 0 {name=l200 lab=vss}
T {steered to vcml when off} 380 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MA7P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=l201 lab=cb7}
C {lab_pin.sym} 620 800 0 0 {name=l202 lab=code7}
C {lab_pin.sym} 660 770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l204 lab=vdd}
T {input buffer} 600 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 800 0 0 {name=MA7N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l205 lab=cb7}
C {lab_pin.sym} 840 800 0 0 {name=l206 lab=code7}
C {lab_pin.sym} 880 830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MB7P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l209 lab=c7}
C {lab_pin.sym} 1060 800 0 0 {name=l210 lab=cb7}
C {lab_pin.sym} 1100 770 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1100 800 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MB7N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l213 lab=c7}
C {lab_pin.sym} 1280 800 0 0 {name=l214 lab=cb7}
C {lab_pin.sym} 1320 830 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 800 0 0 {name=MU7 l=2u w=0.3u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 770 0 0 {name=l217 lab=u7}
C {lab_pin.sym} 1500 800 0 0 {name=l218 lab=ibias}
C {lab_pin.sym} 1540 830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l220 lab=vss}
T {binary weight, unit devices only} 1480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 800 0 0 {name=MO7 l=0.45u w=0.3u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 770 0 0 {name=l221 lab=iout}
C {lab_pin.sym} 1720 800 0 0 {name=l222 lab=c7}
C {lab_pin.sym} 1760 830 0 0 {name=l223 lab=u7}
C {lab_pin.sym} 1760 800 0 0 {name=l224 lab=vss}
T {steered to the ring} 1700 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 800 0 0 {name=MX7 l=0.45u w=0.3u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 770 0 0 {name=l225 lab=vcml}
C {lab_pin.sym} 1940 800 0 0 {name=l226 lab=cb7}
C {lab_pin.sym} 1980 830 0 0 {name=l227 lab=u7}
C {lab_pin.sym} 1980 800 0 0 {name=l228 lab=vss}
T {steered to vcml when off} 1920 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 800 0 0 {name=MA8P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 830 0 0 {name=l229 lab=cb8}
C {lab_pin.sym} 2160 800 0 0 {name=l230 lab=code8}
C {lab_pin.sym} 2200 770 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2200 800 0 0 {name=l232 lab=vdd}
T {input buffer} 2140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MA8N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l233 lab=cb8}
C {lab_pin.sym} 2380 800 0 0 {name=l234 lab=code8}
C {lab_pin.sym} 2420 830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 800 0 0 {name=MB8P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 830 0 0 {name=l237 lab=c8}
C {lab_pin.sym} 2600 800 0 0 {name=l238 lab=cb8}
C {lab_pin.sym} 2640 770 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2640 800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MB8N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l241 lab=c8}
C {lab_pin.sym} 180 1000 0 0 {name=l242 lab=cb8}
C {lab_pin.sym} 220 1030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=MU8 l=2u w=0.3u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l245 lab=u8}
C {lab_pin.sym} 400 1000 0 0 {name=l246 lab=ibias}
C {lab_pin.sym} 440 1030 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l248 lab=vss}
T {binary weight, unit devices only} 380 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MO8 l=0.45u w=0.3u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l249 lab=iout}
C {lab_pin.sym} 620 1000 0 0 {name=l250 lab=c8}
C {lab_pin.sym} 660 1030 0 0 {name=l251 lab=u8}
C {lab_pin.sym} 660 1000 0 0 {name=l252 lab=vss}
T {steered to the ring} 600 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1000 0 0 {name=MX8 l=0.45u w=0.3u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 970 0 0 {name=l253 lab=vcml}
C {lab_pin.sym} 840 1000 0 0 {name=l254 lab=cb8}
C {lab_pin.sym} 880 1030 0 0 {name=l255 lab=u8}
C {lab_pin.sym} 880 1000 0 0 {name=l256 lab=vss}
T {steered to vcml when off} 820 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=MA9P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 0 {name=l257 lab=cb9}
C {lab_pin.sym} 1060 1000 0 0 {name=l258 lab=code9}
C {lab_pin.sym} 1100 970 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1100 1000 0 0 {name=l260 lab=vdd}
T {input buffer} 1040 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MA9N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l261 lab=cb9}
C {lab_pin.sym} 1280 1000 0 0 {name=l262 lab=code9}
C {lab_pin.sym} 1320 1030 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1000 0 0 {name=MB9P l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1030 0 0 {name=l265 lab=c9}
C {lab_pin.sym} 1500 1000 0 0 {name=l266 lab=cb9}
C {lab_pin.sym} 1540 970 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1540 1000 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1000 0 0 {name=MB9N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 970 0 0 {name=l269 lab=c9}
C {lab_pin.sym} 1720 1000 0 0 {name=l270 lab=cb9}
C {lab_pin.sym} 1760 1030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1760 1000 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1000 0 0 {name=MU9 l=2u w=0.3u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 970 0 0 {name=l273 lab=u9}
C {lab_pin.sym} 1940 1000 0 0 {name=l274 lab=ibias}
C {lab_pin.sym} 1980 1030 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l276 lab=vss}
T {binary weight, unit devices only} 1920 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1000 0 0 {name=MO9 l=0.45u w=0.3u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=l277 lab=iout}
C {lab_pin.sym} 2160 1000 0 0 {name=l278 lab=c9}
C {lab_pin.sym} 2200 1030 0 0 {name=l279 lab=u9}
C {lab_pin.sym} 2200 1000 0 0 {name=l280 lab=vss}
T {steered to the ring} 2140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=MX9 l=0.45u w=0.3u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l281 lab=vcml}
C {lab_pin.sym} 2380 1000 0 0 {name=l282 lab=cb9}
C {lab_pin.sym} 2420 1030 0 0 {name=l283 lab=u9}
C {lab_pin.sym} 2420 1000 0 0 {name=l284 lab=vss}
T {steered to vcml when off} 2360 1045 0 0 0.2 0.2 {}
C {capa.sym} 2620 1000 0 0 {name=cw_iout value=15f m=1}
C {lab_pin.sym} 2620 970 0 0 {name=l285 lab=iout}
C {lab_pin.sym} 2620 1030 0 0 {name=l286 lab=vss}
C {capa.sym} 200 1200 0 0 {name=cw_ibias value=30f m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l287 lab=ibias}
C {lab_pin.sym} 200 1230 0 0 {name=l288 lab=vss}
