v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=mode1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=mode0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=ibias}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vfine_ref}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vfine}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RC w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vbn}
T {10 kohm sets the cascode gate 0.2 V above vbn} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNBC l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {cascodes: this nmos has poor rout} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNB l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l7 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {32 cells of 0.625 uA, so the trim lands near codes 12 to 20} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNCC l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=ncc}
C {lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNC l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=ncc}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {half copy, 10 uA for the up diode} 1620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {up diode, 16 cells} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=xtrim0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 260 0 0 {name=l23 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 40 260 0 0 {name=l24 sig_type=std_logic lab=trimb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 260 0 0 {name=xtrim1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 260 0 0 {name=l25 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 460 260 0 0 {name=l26 sig_type=std_logic lab=trimb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 260 0 0 {name=xtrim2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 260 0 0 {name=l27 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 880 260 0 0 {name=l28 sig_type=std_logic lab=trimb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 260 0 0 {name=xtrim3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 260 0 0 {name=l29 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1300 260 0 0 {name=l30 sig_type=std_logic lab=trimb3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 260 0 0 {name=xtrim4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 260 0 0 {name=l31 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1720 260 0 0 {name=l32 sig_type=std_logic lab=trimb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPU0 l=2u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l33 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 2080 260 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {up segment 1 units, gate never switched} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l37 sig_type=std_logic lab=pup}
C {lab_pin.sym} -20 520 0 0 {name=l38 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 20 490 0 0 {name=l39 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 20 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {drain switch, 20 mV at full current} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNDC0 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l41 sig_type=std_logic lab=nc0}
C {lab_pin.sym} 400 520 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 550 0 0 {name=l43 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 440 520 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MND0 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l45 sig_type=std_logic lab=nd0}
C {lab_pin.sym} 820 520 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 550 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {down segment 1 units} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MNT0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l49 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1240 520 0 0 {name=l50 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1280 550 0 0 {name=l51 sig_type=std_logic lab=nc0}
C {lab_pin.sym} 1280 520 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPTD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l53 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 1660 520 0 0 {name=l54 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1700 490 0 0 {name=l55 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 1700 520 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {an unused segment runs into vfine_ref, so no bias line is kicked on a trim change} 1620 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNTD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l57 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 2080 520 0 0 {name=l58 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 2120 550 0 0 {name=l59 sig_type=std_logic lab=nc0}
C {lab_pin.sym} 2120 520 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPU1 l=2u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l61 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 750 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MPT1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l65 sig_type=std_logic lab=pup}
C {lab_pin.sym} 400 780 0 0 {name=l66 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 440 750 0 0 {name=l67 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 440 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MNDC1 l=2u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l69 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 820 780 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 810 0 0 {name=l71 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 860 780 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MND1 l=2u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l73 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1240 780 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 810 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MNT1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l77 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1660 780 0 0 {name=l78 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1700 810 0 0 {name=l79 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1700 780 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPTD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l81 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 2080 780 0 0 {name=l82 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2120 750 0 0 {name=l83 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 2120 780 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNTD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l85 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} -20 1040 0 0 {name=l86 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 20 1070 0 0 {name=l87 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 20 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MPU2 l=2u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l89 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 400 1040 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1010 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MPT2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l93 sig_type=std_logic lab=pup}
C {lab_pin.sym} 820 1040 0 0 {name=l94 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 860 1010 0 0 {name=l95 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 860 1040 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MNDC2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l97 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1240 1040 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 1070 0 0 {name=l99 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1280 1040 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MND2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l101 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1660 1040 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 1070 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1040 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MNT2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l105 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 2080 1040 0 0 {name=l106 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2120 1070 0 0 {name=l107 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 2120 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPTD2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l109 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 1270 0 0 {name=l111 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 20 1300 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MNTD2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l113 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 400 1300 0 0 {name=l114 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 440 1330 0 0 {name=l115 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 440 1300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MPU3 l=2u w=4u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l117 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 820 1300 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 1270 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1300 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MPT3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l121 sig_type=std_logic lab=pup}
C {lab_pin.sym} 1240 1300 0 0 {name=l122 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1280 1270 0 0 {name=l123 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 1280 1300 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MNDC3 l=2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l125 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 1660 1300 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 1330 0 0 {name=l127 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 1700 1300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MND3 l=2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l129 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 2080 1300 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 1330 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNT3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l133 sig_type=std_logic lab=ndn}
C {lab_pin.sym} -20 1560 0 0 {name=l134 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 1590 0 0 {name=l135 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 20 1560 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MPTD3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 0 {name=l137 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 400 1560 0 0 {name=l138 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 440 1530 0 0 {name=l139 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 440 1560 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MNTD3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l141 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 820 1560 0 0 {name=l142 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 860 1590 0 0 {name=l143 sig_type=std_logic lab=nc3}
C {lab_pin.sym} 860 1560 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=MPU4 l=2u w=4u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l145 sig_type=std_logic lab=pu4}
C {lab_pin.sym} 1240 1560 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1530 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1560 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MPT4 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 0 {name=l149 sig_type=std_logic lab=pup}
C {lab_pin.sym} 1660 1560 0 0 {name=l150 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1700 1530 0 0 {name=l151 sig_type=std_logic lab=pu4}
C {lab_pin.sym} 1700 1560 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNDC4 l=2u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l153 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 2080 1560 0 0 {name=l154 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 1590 0 0 {name=l155 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 2120 1560 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MND4 l=2u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l157 sig_type=std_logic lab=nd4}
C {lab_pin.sym} -20 1820 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1850 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MNT4 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l161 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 400 1820 0 0 {name=l162 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 440 1850 0 0 {name=l163 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 440 1820 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MPTD4 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 0 {name=l165 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 820 1820 0 0 {name=l166 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 860 1790 0 0 {name=l167 sig_type=std_logic lab=pu4}
C {lab_pin.sym} 860 1820 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MNTD4 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l169 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 1240 1820 0 0 {name=l170 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1280 1850 0 0 {name=l171 sig_type=std_logic lab=nc4}
C {lab_pin.sym} 1280 1820 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 1820 0 0 {name=xmode1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 1820 0 0 {name=l173 sig_type=std_logic lab=mode1}
C {lab_pin.sym} 1720 1820 0 0 {name=l174 sig_type=std_logic lab=mode1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 1820 0 0 {name=xmode0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 1820 0 0 {name=l175 sig_type=std_logic lab=mode0}
C {lab_pin.sym} 2140 1820 0 0 {name=l176 sig_type=std_logic lab=mode0b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2080 0 0 {name=xenable VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 2060 0 0 {name=l177 sig_type=std_logic lab=mode1}
C {lab_pin.sym} -60 2100 0 0 {name=l178 sig_type=std_logic lab=mode0b}
C {lab_pin.sym} 60 2080 0 0 {name=l179 sig_type=std_logic lab=enable}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 420 2080 0 0 {name=xforce VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2060 0 0 {name=l180 sig_type=std_logic lab=mode0}
C {lab_pin.sym} 360 2100 0 0 {name=l181 sig_type=std_logic lab=mode1b}
C {lab_pin.sym} 480 2080 0 0 {name=l182 sig_type=std_logic lab=force}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 2080 0 0 {name=xenableb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 2080 0 0 {name=l183 sig_type=std_logic lab=enable}
C {lab_pin.sym} 880 2080 0 0 {name=l184 sig_type=std_logic lab=enableb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 2080 0 0 {name=xforceb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 2080 0 0 {name=l185 sig_type=std_logic lab=force}
C {lab_pin.sym} 1300 2080 0 0 {name=l186 sig_type=std_logic lab=forceb}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1680 2080 0 0 {name=xupd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1600 2040 0 0 {name=l187 sig_type=std_logic lab=up}
C {lab_pin.sym} 1600 2080 0 0 {name=l188 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1600 2120 0 0 {name=l189 sig_type=std_logic lab=force}
C {lab_pin.sym} 1760 2080 0 0 {name=l190 sig_type=std_logic lab=up_dump}
T {one gate and one inverter on every path} 1620 2140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2100 2080 0 0 {name=xupm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2020 2040 0 0 {name=l191 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2020 2080 0 0 {name=l192 sig_type=std_logic lab=enableb}
C {lab_pin.sym} 2020 2120 0 0 {name=l193 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 2180 2080 0 0 {name=l194 sig_type=std_logic lab=up_main}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 2340 0 0 {name=xdnm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 2300 0 0 {name=l195 sig_type=std_logic lab=dn}
C {lab_pin.sym} -80 2340 0 0 {name=l196 sig_type=std_logic lab=enable}
C {lab_pin.sym} -80 2380 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2340 0 0 {name=l198 sig_type=std_logic lab=dn_main}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 420 2340 0 0 {name=xdnd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 2300 0 0 {name=l199 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 340 2340 0 0 {name=l200 sig_type=std_logic lab=enableb}
C {lab_pin.sym} 340 2380 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2340 0 0 {name=l202 sig_type=std_logic lab=dn_dump}
T {down keeps dumping in forced up, so vfine_ref nets zero} 360 2400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 840 2340 0 0 {name=xsw_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 2340 0 0 {name=l203 sig_type=std_logic lab=up_dump}
C {lab_pin.sym} 880 2340 0 0 {name=l204 sig_type=std_logic lab=sw_up}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1260 2340 0 0 {name=xsw_upb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 2340 0 0 {name=l205 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 1300 2340 0 0 {name=l206 sig_type=std_logic lab=sw_upb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1680 2340 0 0 {name=xsw_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 2340 0 0 {name=l207 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 1720 2340 0 0 {name=l208 sig_type=std_logic lab=sw_dn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2100 2340 0 0 {name=xsw_dnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 2340 0 0 {name=l209 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} 2140 2340 0 0 {name=l210 sig_type=std_logic lab=sw_dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MSU l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l211 sig_type=std_logic lab=vfine}
C {lab_pin.sym} -20 2600 0 0 {name=l212 sig_type=std_logic lab=sw_upb}
C {lab_pin.sym} 20 2570 0 0 {name=l213 sig_type=std_logic lab=pup}
C {lab_pin.sym} 20 2600 0 0 {name=l214 sig_type=std_logic lab=pup}
T {own well on pup, no body effect} -60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=MSUD l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2630 0 0 {name=l215 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 400 2600 0 0 {name=l216 sig_type=std_logic lab=sw_up}
C {lab_pin.sym} 440 2570 0 0 {name=l217 sig_type=std_logic lab=pup}
C {lab_pin.sym} 440 2600 0 0 {name=l218 sig_type=std_logic lab=pup}
T {dump keeps pup near vfine} 360 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=MDU l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l219 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 820 2600 0 0 {name=l220 sig_type=std_logic lab=sw_up}
C {lab_pin.sym} 860 2570 0 0 {name=l221 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 860 2600 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {half-size dummy cancels feedthrough} 780 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=MSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l223 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 1240 2600 0 0 {name=l224 sig_type=std_logic lab=sw_dn}
C {lab_pin.sym} 1280 2630 0 0 {name=l225 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1280 2600 0 0 {name=l226 sig_type=std_logic lab=vss}
T {30 mV at 200 uA} 1200 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MSDD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l227 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 1660 2600 0 0 {name=l228 sig_type=std_logic lab=sw_dnb}
C {lab_pin.sym} 1700 2630 0 0 {name=l229 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1700 2600 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l231 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 2080 2600 0 0 {name=l232 sig_type=std_logic lab=sw_dnb}
C {lab_pin.sym} 2120 2630 0 0 {name=l233 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 2120 2600 0 0 {name=l234 sig_type=std_logic lab=vss}
T {half-size dummy} 2040 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=R1 w=2u l=22.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l235 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 0 2890 0 0 {name=l236 sig_type=std_logic lab=vfine}
T {3.0 kohm, forced up reaches 0.29 V at trim 31, in compliance at every corner} -60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2860 0 0 {name=C3 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l237 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 420 2890 0 0 {name=l238 sig_type=std_logic lab=vss}
T {2.65 pF, pole 20 MHz with R1} 360 2920 0 0 0.2 0.2 {}
C {capa.sym} 840 2860 0 0 {name=cw_vfine m=1 value=15f}
C {lab_pin.sym} 840 2830 0 0 {name=l239 sig_type=std_logic lab=vfine}
C {lab_pin.sym} 840 2890 0 0 {name=l240 sig_type=std_logic lab=vss}
C {capa.sym} 1260 2860 0 0 {name=cw_vfine_ref m=1 value=15f}
C {lab_pin.sym} 1260 2830 0 0 {name=l241 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 1260 2890 0 0 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2860 0 0 {name=cw_pup m=1 value=3f}
C {lab_pin.sym} 1680 2830 0 0 {name=l243 sig_type=std_logic lab=pup}
C {lab_pin.sym} 1680 2890 0 0 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2860 0 0 {name=cw_ndn m=1 value=3f}
C {lab_pin.sym} 2100 2830 0 0 {name=l245 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 2100 2890 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 0 3120 0 0 {name=cw_vbp m=1 value=6f}
C {lab_pin.sym} 0 3090 0 0 {name=l247 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 3150 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {capa.sym} 420 3120 0 0 {name=cw_ibias m=1 value=6f}
C {lab_pin.sym} 420 3090 0 0 {name=l249 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 3150 0 0 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 840 3120 0 0 {name=cw_sw_up m=1 value=3f}
C {lab_pin.sym} 840 3090 0 0 {name=l251 sig_type=std_logic lab=sw_up}
C {lab_pin.sym} 840 3150 0 0 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 1260 3120 0 0 {name=cw_sw_upb m=1 value=3f}
C {lab_pin.sym} 1260 3090 0 0 {name=l253 sig_type=std_logic lab=sw_upb}
C {lab_pin.sym} 1260 3150 0 0 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1680 3120 0 0 {name=cw_sw_dn m=1 value=3f}
C {lab_pin.sym} 1680 3090 0 0 {name=l255 sig_type=std_logic lab=sw_dn}
C {lab_pin.sym} 1680 3150 0 0 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3120 0 0 {name=cw_sw_dnb m=1 value=3f}
C {lab_pin.sym} 2100 3090 0 0 {name=l257 sig_type=std_logic lab=sw_dnb}
C {lab_pin.sym} 2100 3150 0 0 {name=l258 sig_type=std_logic lab=vss}
