v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=mc}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three-high pull-up stack, wide} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=p2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=q1}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=p2}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=mc}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=p2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=q2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {q2 and mc in series make the third count} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=n1}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=mc}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M8 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l29 lab=y1}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vdd}
T {precharge while clk is low} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=q1}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=n3}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=y1}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M14P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 0 {name=l53 lab=q1b}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=q1}
C {lab_pin.sym} 320 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 520 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M14N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l57 lab=q1b}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 0 {name=l61 lab=p3}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 920 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 520 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M16 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l65 lab=x2}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=q1b}
C {lab_pin.sym} 1220 490 0 0 {name=l67 lab=p3}
C {lab_pin.sym} 1220 520 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=q1b}
C {lab_pin.sym} 1520 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M18 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=y2}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=x2}
C {lab_pin.sym} 320 810 0 0 {name=l79 lab=n4}
C {lab_pin.sym} 320 780 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l81 lab=n4}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 620 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 780 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=M21 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=y2}
C {lab_pin.sym} 920 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 920 780 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1220 810 0 0 {name=l91 lab=n5}
C {lab_pin.sym} 1220 780 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l93 lab=n5}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=y2}
C {lab_pin.sym} 1520 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 780 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M24P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=out}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=q1b}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
T {drives the counter clock tree} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=M24N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l101 lab=out}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=q1b}
C {lab_pin.sym} 320 1070 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l104 lab=vss}
C {capa.sym} 600 1040 0 0 {name=cw_clk m=1 value=4.5f}
C {lab_pin.sym} 600 1010 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 600 1070 0 0 {name=l106 lab=vss}
C {capa.sym} 900 1040 0 0 {name=cw_q1 m=1 value=2.25f}
C {lab_pin.sym} 900 1010 0 0 {name=l107 lab=q1}
C {lab_pin.sym} 900 1070 0 0 {name=l108 lab=vss}
C {capa.sym} 1200 1040 0 0 {name=cw_q2 m=1 value=2.25f}
C {lab_pin.sym} 1200 1010 0 0 {name=l109 lab=q2}
C {lab_pin.sym} 1200 1070 0 0 {name=l110 lab=vss}
C {capa.sym} 1500 1040 0 0 {name=cw_out m=1 value=9.0f}
C {lab_pin.sym} 1500 1010 0 0 {name=l111 lab=out}
C {lab_pin.sym} 1500 1070 0 0 {name=l112 lab=vss}
