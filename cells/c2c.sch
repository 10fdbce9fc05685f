v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcml}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA reference diode} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcml}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=fp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {follower, 80 uA} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vcml}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=fn}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=fn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M3 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {pair tail 400 uA} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=kn}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=fp}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {input pair} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=kp}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=fn}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=gn}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=kn}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=vss}
T {cascode, takes the large collector swing} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=kp}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R1 w=1u l=5.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l41 lab=vcml}
C {lab_pin.sym} 1200 290 0 0 {name=l42 lab=gp}
T {0.6 V swing} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R2 w=1u l=5.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l43 lab=vcml}
C {lab_pin.sym} 1500 290 0 0 {name=l44 lab=gn}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l45 lab=vcml}
C {lab_pin.sym} 0 550 0 0 {name=l46 lab=vcas}
T {divider puts the cascode base 0.3 V below vcml at any rppd corner} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R4 w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l47 lab=vcas}
C {lab_pin.sym} 300 550 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l49 lab=vcml}
C {lab_pin.sym} 600 550 0 0 {name=l50 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=C1p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l51 lab=gp}
C {lab_pin.sym} 900 550 0 0 {name=l52 lab=ap}
T {coupling into the 1.2 V domain} 940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M1pP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l53 lab=bp}
C {lab_pin.sym} 1180 520 0 0 {name=l54 lab=ap}
C {lab_pin.sym} 1220 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l56 lab=vdd}
T {self-biased, so the mean input sits at the trip point} 1240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M1pN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 1480 520 0 0 {name=l58 lab=ap}
C {lab_pin.sym} 1520 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MF1pN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=bp}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=ap}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {pass gate as the bias resistor, 0.25 um long so the bias settles in about 3 ns at ss (1 um took over 20 ns)} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MF1pP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 280 780 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=l67 lab=ap}
C {lab_pin.sym} 320 780 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=C2p model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 600 810 0 0 {name=l70 lab=cp}
T {blocks the mean shift of the first stage} 640 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=M2pP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l71 lab=dp}
C {lab_pin.sym} 880 780 0 0 {name=l72 lab=cp}
C {lab_pin.sym} 920 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 920 780 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M2pN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l75 lab=dp}
C {lab_pin.sym} 1180 780 0 0 {name=l76 lab=cp}
C {lab_pin.sym} 1220 810 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MF2pN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l79 lab=dp}
C {lab_pin.sym} 1480 780 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1520 810 0 0 {name=l81 lab=cp}
C {lab_pin.sym} 1520 780 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MF2pP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=dp}
C {lab_pin.sym} -20 1040 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 20 1010 0 0 {name=l85 lab=cp}
C {lab_pin.sym} 20 1040 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 1040 0 0 {name=C1n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 300 1070 0 0 {name=l88 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=M1nP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l89 lab=bn}
C {lab_pin.sym} 580 1040 0 0 {name=l90 lab=an}
C {lab_pin.sym} 620 1010 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=M1nN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l93 lab=bn}
C {lab_pin.sym} 880 1040 0 0 {name=l94 lab=an}
C {lab_pin.sym} 920 1070 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 1040 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MF1nN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l97 lab=bn}
C {lab_pin.sym} 1180 1040 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1220 1070 0 0 {name=l99 lab=an}
C {lab_pin.sym} 1220 1040 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MF1nP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l101 lab=bn}
C {lab_pin.sym} 1480 1040 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1520 1010 0 0 {name=l103 lab=an}
C {lab_pin.sym} 1520 1040 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C2n model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l105 lab=bn}
C {lab_pin.sym} 0 1330 0 0 {name=l106 lab=cn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M2nP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 280 1300 0 0 {name=l108 lab=cn}
C {lab_pin.sym} 320 1270 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 320 1300 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M2nN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l111 lab=dn}
C {lab_pin.sym} 580 1300 0 0 {name=l112 lab=cn}
C {lab_pin.sym} 620 1330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MF2nN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 880 1300 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 920 1330 0 0 {name=l117 lab=cn}
C {lab_pin.sym} 920 1300 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MF2nP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l119 lab=dn}
C {lab_pin.sym} 1180 1300 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1220 1270 0 0 {name=l121 lab=cn}
C {lab_pin.sym} 1220 1300 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=M6P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l123 lab=out}
C {lab_pin.sym} 1480 1300 0 0 {name=l124 lab=dn}
C {lab_pin.sym} 1520 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1520 1300 0 0 {name=l126 lab=vdd}
T {drives 20 fF or the prescaler clock} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M6N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l127 lab=out}
C {lab_pin.sym} -20 1560 0 0 {name=l128 lab=dn}
C {lab_pin.sym} 20 1590 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=M5P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 280 1560 0 0 {name=l132 lab=dp}
C {lab_pin.sym} 320 1530 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 320 1560 0 0 {name=l134 lab=vdd}
T {gate load only, gives dp the load that dn drives} 340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=M5N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 580 1560 0 0 {name=l136 lab=dp}
C {lab_pin.sym} 620 1590 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 620 1560 0 0 {name=l138 lab=vss}
C {capa.sym} 900 1560 0 0 {name=cw_fp m=1 value=3.0f}
C {lab_pin.sym} 900 1530 0 0 {name=l139 lab=fp}
C {lab_pin.sym} 900 1590 0 0 {name=l140 lab=vss}
C {capa.sym} 1200 1560 0 0 {name=cw_fn m=1 value=3.0f}
C {lab_pin.sym} 1200 1530 0 0 {name=l141 lab=fn}
C {lab_pin.sym} 1200 1590 0 0 {name=l142 lab=vss}
C {capa.sym} 1500 1560 0 0 {name=cw_gp m=1 value=3.0f}
C {lab_pin.sym} 1500 1530 0 0 {name=l143 lab=gp}
C {lab_pin.sym} 1500 1590 0 0 {name=l144 lab=vss}
C {capa.sym} 0 1820 0 0 {name=cw_gn m=1 value=3.0f}
C {lab_pin.sym} 0 1790 0 0 {name=l145 lab=gn}
C {lab_pin.sym} 0 1850 0 0 {name=l146 lab=vss}
C {capa.sym} 300 1820 0 0 {name=cw_bp m=1 value=1.5f}
C {lab_pin.sym} 300 1790 0 0 {name=l147 lab=bp}
C {lab_pin.sym} 300 1850 0 0 {name=l148 lab=vss}
C {capa.sym} 600 1820 0 0 {name=cw_bn m=1 value=1.5f}
C {lab_pin.sym} 600 1790 0 0 {name=l149 lab=bn}
C {lab_pin.sym} 600 1850 0 0 {name=l150 lab=vss}
C {capa.sym} 900 1820 0 0 {name=cw_dp m=1 value=1.5f}
C {lab_pin.sym} 900 1790 0 0 {name=l151 lab=dp}
C {lab_pin.sym} 900 1850 0 0 {name=l152 lab=vss}
C {capa.sym} 1200 1820 0 0 {name=cw_dn m=1 value=1.5f}
C {lab_pin.sym} 1200 1790 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 1200 1850 0 0 {name=l154 lab=vss}
C {capa.sym} 1500 1820 0 0 {name=cw_out m=1 value=6.0f}
C {lab_pin.sym} 1500 1790 0 0 {name=l155 lab=out}
C {lab_pin.sym} 1500 1850 0 0 {name=l156 lab=vss}
