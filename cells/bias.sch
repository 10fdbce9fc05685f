v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ibias_cp}
C {opin.sym} -400 40 0 0 {name=p2 lab=ibias_tvc}
C {opin.sym} -400 80 0 0 {name=p3 lab=ibias_ring}
C {opin.sym} -400 120 0 0 {name=p4 lab=ibias_dac}
C {opin.sym} -400 160 0 0 {name=p5 lab=ibias_div2}
C {opin.sym} -400 200 0 0 {name=p6 lab=ibias_c2c_out}
C {opin.sym} -400 240 0 0 {name=p7 lab=ibias_c2c_fb}
C {opin.sym} -400 280 0 0 {name=p8 lab=vrefp}
C {opin.sym} -400 320 0 0 {name=p9 lab=vrefn}
C {opin.sym} -400 360 0 0 {name=p10 lab=vfine_ref}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vcml}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {16 cells of 1.25 uA, weak inversion} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RC w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vbn}
T {10 kohm lifts the cascode gate 0.2 V} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1C l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {cascode, lv nmos rout is poor} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2.5 uA a cell, weak inversion} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP2 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2C l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {K = 4} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RS w=1u l=6.79u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 420 290 0 0 {name=l28 sig_type=std_logic lab=nsr}
T {half rppd, half rsil: 1.6e-3/K offsets the PTAT core} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 260 0 0 {name=RSS w=0.5u l=131.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 230 0 0 {name=l29 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 840 290 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1.8 kohm rsil} 780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPS l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l31 sig_type=std_logic lab=start}
C {lab_pin.sym} 1240 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 1200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l35 sig_type=std_logic lab=start}
C {lab_pin.sym} 1660 260 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {releases once vbn is up} 1620 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNI l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 260 0 0 {name=l40 sig_type=std_logic lab=start}
C {lab_pin.sym} 2120 290 0 0 {name=l41 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {pulls vbp down, lifts vcn, off once vcn is up} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNO l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l43 sig_type=std_logic lab=no}
C {lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 550 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNOC l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l47 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 400 520 0 0 {name=l48 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 550 0 0 {name=l49 sig_type=std_logic lab=no}
C {lab_pin.sym} 440 520 0 0 {name=l50 sig_type=std_logic lab=vss}
T {copy keeps the gate load off the core loop} 360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MPOD l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l51 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 820 520 0 0 {name=l52 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 860 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MPO_ibias_cp l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l55 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 1240 520 0 0 {name=l56 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1280 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {same cell and bias as MPOD} 1200 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPO_ibias_tvc l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l59 sig_type=std_logic lab=ibias_tvc}
C {lab_pin.sym} 1660 520 0 0 {name=l60 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1700 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNH l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l63 sig_type=std_logic lab=nh}
C {lab_pin.sym} 2080 520 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNHC l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l67 sig_type=std_logic lab=nhc}
C {lab_pin.sym} -20 780 0 0 {name=l68 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 810 0 0 {name=l69 sig_type=std_logic lab=nh}
C {lab_pin.sym} 20 780 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MNHV l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l71 sig_type=std_logic lab=vch}
C {lab_pin.sym} 400 780 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 810 0 0 {name=l73 sig_type=std_logic lab=nhc}
C {lab_pin.sym} 440 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {takes the vcml swing off the lv pair} 360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=RH w=0.5u l=28.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 750 0 0 {name=l75 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 840 810 0 0 {name=l76 sig_type=std_logic lab=vch}
T {15 kohm, 0.3 V for the hv cascode} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=MPHC l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l77 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1240 780 0 0 {name=l78 sig_type=std_logic lab=vch}
C {lab_pin.sym} 1280 750 0 0 {name=l79 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1280 780 0 0 {name=l80 sig_type=std_logic lab=vcml}
T {low-voltage cascode mirror} 1200 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MPH l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l81 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1660 780 0 0 {name=l82 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1700 750 0 0 {name=l83 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 1700 780 0 0 {name=l84 sig_type=std_logic lab=vcml}
T {20 uA near 1.1 V} 1620 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MPO_ibias_ring l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l85 sig_type=std_logic lab=h_ibias_ring}
C {lab_pin.sym} 2080 780 0 0 {name=l86 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 2120 750 0 0 {name=l87 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 2120 780 0 0 {name=l88 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPOC_ibias_ring l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l89 sig_type=std_logic lab=ibias_ring}
C {lab_pin.sym} -20 1040 0 0 {name=l90 sig_type=std_logic lab=vch}
C {lab_pin.sym} 20 1010 0 0 {name=l91 sig_type=std_logic lab=h_ibias_ring}
C {lab_pin.sym} 20 1040 0 0 {name=l92 sig_type=std_logic lab=vcml}
T {cascode holds 0.1% from 0.3 to 1.0 V} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MPO_ibias_dac l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l93 sig_type=std_logic lab=h_ibias_dac}
C {lab_pin.sym} 400 1040 0 0 {name=l94 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 440 1010 0 0 {name=l95 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 440 1040 0 0 {name=l96 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MPOC_ibias_dac l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l97 sig_type=std_logic lab=ibias_dac}
C {lab_pin.sym} 820 1040 0 0 {name=l98 sig_type=std_logic lab=vch}
C {lab_pin.sym} 860 1010 0 0 {name=l99 sig_type=std_logic lab=h_ibias_dac}
C {lab_pin.sym} 860 1040 0 0 {name=l100 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=MPO_ibias_div2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l101 sig_type=std_logic lab=h_ibias_div2}
C {lab_pin.sym} 1240 1040 0 0 {name=l102 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 1280 1010 0 0 {name=l103 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 1280 1040 0 0 {name=l104 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1040 0 0 {name=MPOC_ibias_div2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l105 sig_type=std_logic lab=ibias_div2}
C {lab_pin.sym} 1660 1040 0 0 {name=l106 sig_type=std_logic lab=vch}
C {lab_pin.sym} 1700 1010 0 0 {name=l107 sig_type=std_logic lab=h_ibias_div2}
C {lab_pin.sym} 1700 1040 0 0 {name=l108 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MPO_ibias_c2c_out l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l109 sig_type=std_logic lab=h_ibias_c2c_out}
C {lab_pin.sym} 2080 1040 0 0 {name=l110 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 2120 1010 0 0 {name=l111 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 2120 1040 0 0 {name=l112 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPOC_ibias_c2c_out l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l113 sig_type=std_logic lab=ibias_c2c_out}
C {lab_pin.sym} -20 1300 0 0 {name=l114 sig_type=std_logic lab=vch}
C {lab_pin.sym} 20 1270 0 0 {name=l115 sig_type=std_logic lab=h_ibias_c2c_out}
C {lab_pin.sym} 20 1300 0 0 {name=l116 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MPO_ibias_c2c_fb l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l117 sig_type=std_logic lab=h_ibias_c2c_fb}
C {lab_pin.sym} 400 1300 0 0 {name=l118 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 440 1270 0 0 {name=l119 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 440 1300 0 0 {name=l120 sig_type=std_logic lab=vcml}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MPOC_ibias_c2c_fb l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l121 sig_type=std_logic lab=ibias_c2c_fb}
C {lab_pin.sym} 820 1300 0 0 {name=l122 sig_type=std_logic lab=vch}
C {lab_pin.sym} 860 1270 0 0 {name=l123 sig_type=std_logic lab=h_ibias_c2c_fb}
C {lab_pin.sym} 860 1300 0 0 {name=l124 sig_type=std_logic lab=vcml}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=RL3 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1330 0 0 {name=l126 sig_type=std_logic lab=tap_p}
T {40 kohm, ladder of 10 kohm units} 1200 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=RL2 w=0.5u l=58.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l127 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1680 1330 0 0 {name=l128 sig_type=std_logic lab=tap_f}
T {30 kohm} 1620 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=RL1 w=0.5u l=19.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l129 sig_type=std_logic lab=tap_f}
C {lab_pin.sym} 2100 1330 0 0 {name=l130 sig_type=std_logic lab=tap_n}
T {10 kohm} 2040 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RL0 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l131 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 0 1590 0 0 {name=l132 sig_type=std_logic lab=vss}
T {40 kohm} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1560 0 0 {name=CTF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l133 sig_type=std_logic lab=tap_f}
C {lab_pin.sym} 420 1590 0 0 {name=l134 sig_type=std_logic lab=vss}
T {1 pF, tap settles in 30 ns} 360 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1560 0 0 {name=CTP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1530 0 0 {name=l135 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 840 1590 0 0 {name=l136 sig_type=std_logic lab=vss}
T {1 pF} 780 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1560 0 0 {name=CTN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 0 {name=l137 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1260 1590 0 0 {name=l138 sig_type=std_logic lab=vss}
T {1 pF} 1200 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MPFT l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 0 {name=l139 sig_type=std_logic lab=F_tail}
C {lab_pin.sym} 1660 1560 0 0 {name=l140 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1700 1530 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1560 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {5 uA tail} 1620 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MPF1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l143 sig_type=std_logic lab=F_d}
C {lab_pin.sym} 2080 1560 0 0 {name=l144 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 2120 1530 0 0 {name=l145 sig_type=std_logic lab=F_tail}
C {lab_pin.sym} 2120 1560 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {pmos pair, inputs of 0.4 and 0.5 V} 2040 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPF2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l147 sig_type=std_logic lab=F_o}
C {lab_pin.sym} -20 1820 0 0 {name=l148 sig_type=std_logic lab=tap_f}
C {lab_pin.sym} 20 1790 0 0 {name=l149 sig_type=std_logic lab=F_tail}
C {lab_pin.sym} 20 1820 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MNFD l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l151 sig_type=std_logic lab=F_d}
C {lab_pin.sym} 400 1820 0 0 {name=l152 sig_type=std_logic lab=F_d}
C {lab_pin.sym} 440 1850 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1820 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MNFM l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l155 sig_type=std_logic lab=F_o}
C {lab_pin.sym} 820 1820 0 0 {name=l156 sig_type=std_logic lab=F_d}
C {lab_pin.sym} 860 1850 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1820 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MNFO l=1u w=1u ng=1 m=150 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l159 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 1240 1820 0 0 {name=l160 sig_type=std_logic lab=F_o}
C {lab_pin.sym} 1280 1850 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1820 0 0 {name=l162 sig_type=std_logic lab=vss}
T {sink, same density as the load} 1200 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=MPFS l=1u w=4u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 0 {name=l163 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 1660 1820 0 0 {name=l164 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 1700 1790 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1820 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {188 uA source, short to keep vbo light} 1620 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1820 0 0 {name=RFZ w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1790 0 0 {name=l167 sig_type=std_logic lab=F_o}
C {lab_pin.sym} 2100 1850 0 0 {name=l168 sig_type=std_logic lab=F_z}
T {2 kohm nulling resistor} 2040 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CFC model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l169 sig_type=std_logic lab=F_z}
C {lab_pin.sym} 0 2110 0 0 {name=l170 sig_type=std_logic lab=vfine_ref}
T {1.5 pF miller} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=MPNT l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l171 sig_type=std_logic lab=N_tail}
C {lab_pin.sym} 400 2080 0 0 {name=l172 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 440 2050 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2080 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MPN1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2110 0 0 {name=l175 sig_type=std_logic lab=N_d}
C {lab_pin.sym} 820 2080 0 0 {name=l176 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 860 2050 0 0 {name=l177 sig_type=std_logic lab=N_tail}
C {lab_pin.sym} 860 2080 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=MPN2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 0 {name=l179 sig_type=std_logic lab=N_o}
C {lab_pin.sym} 1240 2080 0 0 {name=l180 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1280 2050 0 0 {name=l181 sig_type=std_logic lab=N_tail}
C {lab_pin.sym} 1280 2080 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=MNND l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 0 {name=l183 sig_type=std_logic lab=N_d}
C {lab_pin.sym} 1660 2080 0 0 {name=l184 sig_type=std_logic lab=N_d}
C {lab_pin.sym} 1700 2110 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2080 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=MNNM l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l187 sig_type=std_logic lab=N_o}
C {lab_pin.sym} 2080 2080 0 0 {name=l188 sig_type=std_logic lab=N_d}
C {lab_pin.sym} 2120 2110 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2080 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNNO l=1u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l191 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 2340 0 0 {name=l192 sig_type=std_logic lab=N_o}
C {lab_pin.sym} 20 2370 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=MPNS l=1u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l195 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 400 2340 0 0 {name=l196 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 440 2310 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2340 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {38 uA source} 360 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2340 0 0 {name=RNZ w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2310 0 0 {name=l199 sig_type=std_logic lab=N_o}
C {lab_pin.sym} 840 2370 0 0 {name=l200 sig_type=std_logic lab=N_z}
C {sg13g2_pr/cap_cmim.sym} 1260 2340 0 0 {name=CNC model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 0 {name=l201 sig_type=std_logic lab=N_z}
C {lab_pin.sym} 1260 2370 0 0 {name=l202 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MNPT l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 0 {name=l203 sig_type=std_logic lab=P_tail}
C {lab_pin.sym} 1660 2340 0 0 {name=l204 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 2370 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2340 0 0 {name=l206 sig_type=std_logic lab=vss}
T {5 uA tail} 1620 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2340 0 0 {name=MNP1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 0 {name=l207 sig_type=std_logic lab=P_d}
C {lab_pin.sym} 2080 2340 0 0 {name=l208 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2120 2370 0 0 {name=l209 sig_type=std_logic lab=P_tail}
C {lab_pin.sym} 2120 2340 0 0 {name=l210 sig_type=std_logic lab=vss}
T {nmos pair for 0.8 V} 2040 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNP2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l211 sig_type=std_logic lab=P_o}
C {lab_pin.sym} -20 2600 0 0 {name=l212 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 20 2630 0 0 {name=l213 sig_type=std_logic lab=P_tail}
C {lab_pin.sym} 20 2600 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=MPPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2630 0 0 {name=l215 sig_type=std_logic lab=P_d}
C {lab_pin.sym} 400 2600 0 0 {name=l216 sig_type=std_logic lab=P_d}
C {lab_pin.sym} 440 2570 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2600 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=MPPM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l219 sig_type=std_logic lab=P_o}
C {lab_pin.sym} 820 2600 0 0 {name=l220 sig_type=std_logic lab=P_d}
C {lab_pin.sym} 860 2570 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2600 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=MPPO l=1u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l223 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1240 2600 0 0 {name=l224 sig_type=std_logic lab=P_o}
C {lab_pin.sym} 1280 2570 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2600 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {source, same density as the load} 1200 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MNPS l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l227 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1660 2600 0 0 {name=l228 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 2630 0 0 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2600 0 0 {name=l230 sig_type=std_logic lab=vss}
T {sink} 1620 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2600 0 0 {name=RPZ w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l231 sig_type=std_logic lab=P_o}
C {lab_pin.sym} 2100 2630 0 0 {name=l232 sig_type=std_logic lab=P_z}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=CPC model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l233 sig_type=std_logic lab=P_z}
C {lab_pin.sym} 0 2890 0 0 {name=l234 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 420 2860 0 0 {name=CD_vfine_ref model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l235 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 420 2890 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2860 0 0 {name=CD_vrefn model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2830 0 0 {name=l237 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 840 2890 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 2860 0 0 {name=CD_vrefp model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 0 {name=l239 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1260 2890 0 0 {name=l240 sig_type=std_logic lab=vss}
T {10 pF, a 64 fC CDAC kick moves it 6 mV} 1200 2920 0 0 0.2 0.2 {}
C {capa.sym} 1680 2860 0 0 {name=cw_vbp m=1 value=10f}
C {lab_pin.sym} 1680 2830 0 0 {name=l241 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 2890 0 0 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2860 0 0 {name=cw_vbo m=1 value=10f}
C {lab_pin.sym} 2100 2830 0 0 {name=l243 sig_type=std_logic lab=vbo}
C {lab_pin.sym} 2100 2890 0 0 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 0 3120 0 0 {name=cw_vbn m=1 value=10f}
C {lab_pin.sym} 0 3090 0 0 {name=l245 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 3150 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 420 3120 0 0 {name=cw_vcn m=1 value=10f}
C {lab_pin.sym} 420 3090 0 0 {name=l247 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 3150 0 0 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 840 3120 0 0 {name=cw_vbh m=1 value=10f}
C {lab_pin.sym} 840 3090 0 0 {name=l249 sig_type=std_logic lab=vbh}
C {lab_pin.sym} 840 3150 0 0 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3120 0 0 {name=cw_vch m=1 value=10f}
C {lab_pin.sym} 1260 3090 0 0 {name=l251 sig_type=std_logic lab=vch}
C {lab_pin.sym} 1260 3150 0 0 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3120 0 0 {name=cw_ibias_cp m=1 value=20f}
C {lab_pin.sym} 1680 3090 0 0 {name=l253 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 1680 3150 0 0 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3120 0 0 {name=cw_ibias_tvc m=1 value=20f}
C {lab_pin.sym} 2100 3090 0 0 {name=l255 sig_type=std_logic lab=ibias_tvc}
C {lab_pin.sym} 2100 3150 0 0 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 0 3380 0 0 {name=cw_ibias_ring m=1 value=20f}
C {lab_pin.sym} 0 3350 0 0 {name=l257 sig_type=std_logic lab=ibias_ring}
C {lab_pin.sym} 0 3410 0 0 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 420 3380 0 0 {name=cw_ibias_dac m=1 value=20f}
C {lab_pin.sym} 420 3350 0 0 {name=l259 sig_type=std_logic lab=ibias_dac}
C {lab_pin.sym} 420 3410 0 0 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 840 3380 0 0 {name=cw_ibias_div2 m=1 value=20f}
C {lab_pin.sym} 840 3350 0 0 {name=l261 sig_type=std_logic lab=ibias_div2}
C {lab_pin.sym} 840 3410 0 0 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3380 0 0 {name=cw_ibias_c2c_out m=1 value=20f}
C {lab_pin.sym} 1260 3350 0 0 {name=l263 sig_type=std_logic lab=ibias_c2c_out}
C {lab_pin.sym} 1260 3410 0 0 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3380 0 0 {name=cw_ibias_c2c_fb m=1 value=20f}
C {lab_pin.sym} 1680 3350 0 0 {name=l265 sig_type=std_logic lab=ibias_c2c_fb}
C {lab_pin.sym} 1680 3410 0 0 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3380 0 0 {name=cw_vrefp m=1 value=30f}
C {lab_pin.sym} 2100 3350 0 0 {name=l267 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2100 3410 0 0 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 0 3640 0 0 {name=cw_vrefn m=1 value=30f}
C {lab_pin.sym} 0 3610 0 0 {name=l269 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 0 3670 0 0 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 420 3640 0 0 {name=cw_vfine_ref m=1 value=30f}
C {lab_pin.sym} 420 3610 0 0 {name=l271 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 420 3670 0 0 {name=l272 sig_type=std_logic lab=vss}
