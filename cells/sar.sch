v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vinn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 200 0 0 {name=p5 lab=sample}
C {opin.sym} -400 240 0 0 {name=p6 lab=code3}
C {opin.sym} -400 280 0 0 {name=p7 lab=code2}
C {opin.sym} -400 320 0 0 {name=p8 lab=code1}
C {opin.sym} -400 360 0 0 {name=p9 lab=code0}
C {opin.sym} -400 400 0 0 {name=p10 lab=done}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage tail} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MIP l=0.34u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vinp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {input pair, 1 um2 for 3 mV offset} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MIN l=0.34u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vinn}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {first stage reset low} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MHP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=op}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=dp}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {hold outputs high until released} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MHN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=on}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MLP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=op}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=on}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {latch holds the winner high} 330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MLN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=on}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=op}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=op}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=on}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=latch}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
T {latch pulls down the later output} 930 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=on}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=op}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=latch}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MT2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=latch}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {latch tail} 1530 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 400 0 0 {name=xhigh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l49 lab=on}
C {lab_pin.sym} 40 400 0 0 {name=l50 lab=high}
T {high: vinp above vinn} 30 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 400 0 0 {name=xlow VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 400 0 0 {name=l51 lab=op}
C {lab_pin.sym} 340 400 0 0 {name=l52 lab=low}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 400 0 0 {name=xidle VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 400 0 0 {name=l53 lab=idle}
C {lab_pin.sym} 540 380 0 0 {name=l54 lab=on}
C {lab_pin.sym} 540 420 0 0 {name=l55 lab=op}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 400 0 0 {name=xrun VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 400 0 0 {name=l56 lab=running}
C {lab_pin.sym} 840 380 0 0 {name=l57 lab=finished}
C {lab_pin.sym} 840 420 0 0 {name=l58 lab=t8}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 400 0 0 {name=xenable VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 400 0 0 {name=l59 lab=enableb}
C {lab_pin.sym} 1140 380 0 0 {name=l60 lab=sample}
C {lab_pin.sym} 1140 420 0 0 {name=l61 lab=running}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1500 400 0 0 {name=xgo VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 400 0 0 {name=l62 lab=go}
C {lab_pin.sym} 1440 380 0 0 {name=l63 lab=on}
C {lab_pin.sym} 1440 420 0 0 {name=l64 lab=op}
T {next compare once both outputs are high again} 1530 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 600 0 0 {name=xfire VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 600 0 0 {name=l65 lab=fire}
C {lab_pin.sym} -60 580 0 0 {name=l66 lab=go}
C {lab_pin.sym} -60 620 0 0 {name=l67 lab=enableb}
T {light load, fast edge into the tail drivers} 30 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 600 0 0 {name=xclkb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 600 0 0 {name=l68 lab=fire}
C {lab_pin.sym} 340 600 0 0 {name=l69 lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 600 0 0 {name=xclk VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 600 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 640 600 0 0 {name=l71 lab=clk}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 600 0 0 {name=xf3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 990 580 0 0 {name=l72 lab=f3}
C {lab_pin.sym} 990 600 0 0 {name=l73 lab=f3b}
C {lab_pin.sym} 810 580 0 0 {name=l74 lab=idle}
C {lab_pin.sym} 810 600 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 810 620 0 0 {name=l76 lab=sample}
T {decision count} 930 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 600 0 0 {name=xf2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1290 580 0 0 {name=l77 lab=f2}
C {lab_pin.sym} 1290 600 0 0 {name=l78 lab=f2b}
C {lab_pin.sym} 1110 580 0 0 {name=l79 lab=idle}
C {lab_pin.sym} 1110 600 0 0 {name=l80 lab=f3}
C {lab_pin.sym} 1110 620 0 0 {name=l81 lab=sample}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 600 0 0 {name=xf1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1590 580 0 0 {name=l82 lab=f1}
C {lab_pin.sym} 1590 600 0 0 {name=l83 lab=f1b}
C {lab_pin.sym} 1410 580 0 0 {name=l84 lab=idle}
C {lab_pin.sym} 1410 600 0 0 {name=l85 lab=f2}
C {lab_pin.sym} 1410 620 0 0 {name=l86 lab=sample}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 800 0 0 {name=xs3h VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 800 0 0 {name=l87 lab=s3h}
C {lab_pin.sym} -60 780 0 0 {name=l88 lab=high}
C {lab_pin.sym} -60 820 0 0 {name=l89 lab=f3b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 800 0 0 {name=xs3l VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 800 0 0 {name=l90 lab=s3l}
C {lab_pin.sym} 240 780 0 0 {name=l91 lab=low}
C {lab_pin.sym} 240 820 0 0 {name=l92 lab=f3b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 600 800 0 0 {name=xs2h VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 800 0 0 {name=l93 lab=s2h}
C {lab_pin.sym} 540 760 0 0 {name=l94 lab=high}
C {lab_pin.sym} 540 800 0 0 {name=l95 lab=f3}
C {lab_pin.sym} 540 840 0 0 {name=l96 lab=f2b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 800 0 0 {name=xs2l VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 800 0 0 {name=l97 lab=s2l}
C {lab_pin.sym} 840 760 0 0 {name=l98 lab=low}
C {lab_pin.sym} 840 800 0 0 {name=l99 lab=f3}
C {lab_pin.sym} 840 840 0 0 {name=l100 lab=f2b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1200 800 0 0 {name=xs1h VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 800 0 0 {name=l101 lab=s1h}
C {lab_pin.sym} 1140 760 0 0 {name=l102 lab=high}
C {lab_pin.sym} 1140 800 0 0 {name=l103 lab=f2}
C {lab_pin.sym} 1140 840 0 0 {name=l104 lab=f1b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 800 0 0 {name=xs1l VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 800 0 0 {name=l105 lab=s1l}
C {lab_pin.sym} 1440 760 0 0 {name=l106 lab=low}
C {lab_pin.sym} 1440 800 0 0 {name=l107 lab=f2}
C {lab_pin.sym} 1440 840 0 0 {name=l108 lab=f1b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1000 0 0 {name=xs0h VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1000 0 0 {name=l109 lab=s0h}
C {lab_pin.sym} -60 980 0 0 {name=l110 lab=high}
C {lab_pin.sym} -60 1020 0 0 {name=l111 lab=f1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 1000 0 0 {name=xs0l VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1000 0 0 {name=l112 lab=s0l}
C {lab_pin.sym} 240 980 0 0 {name=l113 lab=low}
C {lab_pin.sym} 240 1020 0 0 {name=l114 lab=f1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 600 1000 0 0 {name=xkeep0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 1000 0 0 {name=l115 lab=sample}
C {lab_pin.sym} 640 1000 0 0 {name=l116 lab=sampled}
T {bits clear 0.1 ns after sample falls, so the code latch closes first} 630 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 900 1000 0 0 {name=xkeep VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1000 0 0 {name=l117 lab=keep}
C {lab_pin.sym} 840 980 0 0 {name=l118 lab=sample}
C {lab_pin.sym} 840 1020 0 0 {name=l119 lab=sampled}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1000 0 0 {name=xh3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 1000 0 0 {name=l120 lab=h3}
C {lab_pin.sym} 1140 980 0 0 {name=l121 lab=s3h}
C {lab_pin.sym} 1140 1020 0 0 {name=l122 lab=h3b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1500 1000 0 0 {name=xh3b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1000 0 0 {name=l123 lab=h3b}
C {lab_pin.sym} 1440 980 0 0 {name=l124 lab=h3}
C {lab_pin.sym} 1440 1020 0 0 {name=l125 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1200 0 0 {name=xl3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1200 0 0 {name=l126 lab=l3}
C {lab_pin.sym} -60 1180 0 0 {name=l127 lab=s3l}
C {lab_pin.sym} -60 1220 0 0 {name=l128 lab=l3b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 1200 0 0 {name=xl3b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1200 0 0 {name=l129 lab=l3b}
C {lab_pin.sym} 240 1180 0 0 {name=l130 lab=l3}
C {lab_pin.sym} 240 1220 0 0 {name=l131 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1200 0 0 {name=xh2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 1200 0 0 {name=l132 lab=h2}
C {lab_pin.sym} 540 1180 0 0 {name=l133 lab=s2h}
C {lab_pin.sym} 540 1220 0 0 {name=l134 lab=h2b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 1200 0 0 {name=xh2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1200 0 0 {name=l135 lab=h2b}
C {lab_pin.sym} 840 1180 0 0 {name=l136 lab=h2}
C {lab_pin.sym} 840 1220 0 0 {name=l137 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1200 0 0 {name=xl2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 1200 0 0 {name=l138 lab=l2}
C {lab_pin.sym} 1140 1180 0 0 {name=l139 lab=s2l}
C {lab_pin.sym} 1140 1220 0 0 {name=l140 lab=l2b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1500 1200 0 0 {name=xl2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1200 0 0 {name=l141 lab=l2b}
C {lab_pin.sym} 1440 1180 0 0 {name=l142 lab=l2}
C {lab_pin.sym} 1440 1220 0 0 {name=l143 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1400 0 0 {name=xh1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1400 0 0 {name=l144 lab=h1}
C {lab_pin.sym} -60 1380 0 0 {name=l145 lab=s1h}
C {lab_pin.sym} -60 1420 0 0 {name=l146 lab=h1b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 1400 0 0 {name=xh1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1400 0 0 {name=l147 lab=h1b}
C {lab_pin.sym} 240 1380 0 0 {name=l148 lab=h1}
C {lab_pin.sym} 240 1420 0 0 {name=l149 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1400 0 0 {name=xl1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 1400 0 0 {name=l150 lab=l1}
C {lab_pin.sym} 540 1380 0 0 {name=l151 lab=s1l}
C {lab_pin.sym} 540 1420 0 0 {name=l152 lab=l1b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 1400 0 0 {name=xl1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1400 0 0 {name=l153 lab=l1b}
C {lab_pin.sym} 840 1380 0 0 {name=l154 lab=l1}
C {lab_pin.sym} 840 1420 0 0 {name=l155 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1400 0 0 {name=xh0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 1400 0 0 {name=l156 lab=h0}
C {lab_pin.sym} 1140 1380 0 0 {name=l157 lab=s0h}
C {lab_pin.sym} 1140 1420 0 0 {name=l158 lab=h0b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1400 0 0 {name=xh0b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1400 0 0 {name=l159 lab=h0b}
C {lab_pin.sym} 1440 1380 0 0 {name=l160 lab=h0}
C {lab_pin.sym} 1440 1420 0 0 {name=l161 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1600 0 0 {name=xl0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1600 0 0 {name=l162 lab=l0}
C {lab_pin.sym} -60 1580 0 0 {name=l163 lab=s0l}
C {lab_pin.sym} -60 1620 0 0 {name=l164 lab=l0b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 1600 0 0 {name=xl0b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1600 0 0 {name=l165 lab=l0b}
C {lab_pin.sym} 240 1580 0 0 {name=l166 lab=l0}
C {lab_pin.sym} 240 1620 0 0 {name=l167 lab=keep}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1600 0 0 {name=xfinished VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 1600 0 0 {name=l168 lab=finished}
C {lab_pin.sym} 540 1580 0 0 {name=l169 lab=h0b}
C {lab_pin.sym} 540 1620 0 0 {name=l170 lab=l0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MD2pP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 0 {name=l171 lab=d2p}
C {lab_pin.sym} 880 1600 0 0 {name=l172 lab=l3b}
C {lab_pin.sym} 920 1570 0 0 {name=l173 lab=vrefp}
C {lab_pin.sym} 920 1600 0 0 {name=l174 lab=vdd}
T {bottom plate driver, settles in 50 ps} 930 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MD2pN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l175 lab=d2p}
C {lab_pin.sym} 1180 1600 0 0 {name=l176 lab=l3b}
C {lab_pin.sym} 1220 1630 0 0 {name=l177 lab=vrefn}
C {lab_pin.sym} 1220 1600 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=C2p model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l179 lab=vinp}
C {lab_pin.sym} 1500 1630 0 0 {name=l180 lab=d2p}
T {4 x 5 fF} 1530 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MD2nP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l181 lab=d2n}
C {lab_pin.sym} -20 1800 0 0 {name=l182 lab=h3b}
C {lab_pin.sym} 20 1770 0 0 {name=l183 lab=vrefp}
C {lab_pin.sym} 20 1800 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MD2nN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l185 lab=d2n}
C {lab_pin.sym} 280 1800 0 0 {name=l186 lab=h3b}
C {lab_pin.sym} 320 1830 0 0 {name=l187 lab=vrefn}
C {lab_pin.sym} 320 1800 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=C2n model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l189 lab=vinn}
C {lab_pin.sym} 600 1830 0 0 {name=l190 lab=d2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MD1pP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l191 lab=d1p}
C {lab_pin.sym} 880 1800 0 0 {name=l192 lab=l2b}
C {lab_pin.sym} 920 1770 0 0 {name=l193 lab=vrefp}
C {lab_pin.sym} 920 1800 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MD1pN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l195 lab=d1p}
C {lab_pin.sym} 1180 1800 0 0 {name=l196 lab=l2b}
C {lab_pin.sym} 1220 1830 0 0 {name=l197 lab=vrefn}
C {lab_pin.sym} 1220 1800 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=C1p model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l199 lab=vinp}
C {lab_pin.sym} 1500 1830 0 0 {name=l200 lab=d1p}
T {2 x 5 fF} 1530 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MD1nP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l201 lab=d1n}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=h2b}
C {lab_pin.sym} 20 1970 0 0 {name=l203 lab=vrefp}
C {lab_pin.sym} 20 2000 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MD1nN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l205 lab=d1n}
C {lab_pin.sym} 280 2000 0 0 {name=l206 lab=h2b}
C {lab_pin.sym} 320 2030 0 0 {name=l207 lab=vrefn}
C {lab_pin.sym} 320 2000 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=C1n model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l209 lab=vinn}
C {lab_pin.sym} 600 2030 0 0 {name=l210 lab=d1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MD0pP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 0 {name=l211 lab=d0p}
C {lab_pin.sym} 880 2000 0 0 {name=l212 lab=l1b}
C {lab_pin.sym} 920 1970 0 0 {name=l213 lab=vrefp}
C {lab_pin.sym} 920 2000 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MD0pN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l215 lab=d0p}
C {lab_pin.sym} 1180 2000 0 0 {name=l216 lab=l1b}
C {lab_pin.sym} 1220 2030 0 0 {name=l217 lab=vrefn}
C {lab_pin.sym} 1220 2000 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=C0p model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l219 lab=vinp}
C {lab_pin.sym} 1500 2030 0 0 {name=l220 lab=d0p}
T {1 x 5 fF} 1530 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MD0nP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l221 lab=d0n}
C {lab_pin.sym} -20 2200 0 0 {name=l222 lab=h1b}
C {lab_pin.sym} 20 2170 0 0 {name=l223 lab=vrefp}
C {lab_pin.sym} 20 2200 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MD0nN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l225 lab=d0n}
C {lab_pin.sym} 280 2200 0 0 {name=l226 lab=h1b}
C {lab_pin.sym} 320 2230 0 0 {name=l227 lab=vrefn}
C {lab_pin.sym} 320 2200 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=C0n model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l229 lab=vinn}
C {lab_pin.sym} 600 2230 0 0 {name=l230 lab=d0n}
C {sg13g2_pr/cap_cmim.sym} 900 2200 0 0 {name=CFP model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l231 lab=vinp}
C {lab_pin.sym} 900 2230 0 0 {name=l232 lab=keep}
T {fixed part, island of 16 units. on keep it lifts the island 0.5 V so the input pair leaves heavy inversion, and drops back once the tvc reset is on} 930 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CFN model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l233 lab=vinn}
C {lab_pin.sym} 1200 2230 0 0 {name=l234 lab=keep}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1500 2200 0 0 {name=xt0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 2200 0 0 {name=l235 lab=sample}
C {lab_pin.sym} 1540 2200 0 0 {name=l236 lab=t1}
T {2.3 ns timeout} 1530 2130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 2400 0 0 {name=xt1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2400 0 0 {name=l237 lab=t1}
C {lab_pin.sym} 40 2400 0 0 {name=l238 lab=t2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 2400 0 0 {name=xt2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 2400 0 0 {name=l239 lab=t2}
C {lab_pin.sym} 340 2400 0 0 {name=l240 lab=t3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 2400 0 0 {name=xt3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 2400 0 0 {name=l241 lab=t3}
C {lab_pin.sym} 640 2400 0 0 {name=l242 lab=t4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 2400 0 0 {name=xt4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 2400 0 0 {name=l243 lab=t4}
C {lab_pin.sym} 940 2400 0 0 {name=l244 lab=t5}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 2400 0 0 {name=xt5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 2400 0 0 {name=l245 lab=t5}
C {lab_pin.sym} 1240 2400 0 0 {name=l246 lab=t6}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1500 2400 0 0 {name=xt6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 2400 0 0 {name=l247 lab=t6}
C {lab_pin.sym} 1540 2400 0 0 {name=l248 lab=t7}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 2600 0 0 {name=xt7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2600 0 0 {name=l249 lab=t7}
C {lab_pin.sym} 40 2600 0 0 {name=l250 lab=t8}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 2600 0 0 {name=xstop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2600 0 0 {name=l251 lab=stop}
C {lab_pin.sym} 240 2580 0 0 {name=l252 lab=finished}
C {lab_pin.sym} 240 2620 0 0 {name=l253 lab=t8}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 2600 0 0 {name=xdone VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 2600 0 0 {name=l254 lab=done}
C {lab_pin.sym} 540 2580 0 0 {name=l255 lab=sample}
C {lab_pin.sym} 540 2620 0 0 {name=l256 lab=stop}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 900 2600 0 0 {name=xc3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 990 2580 0 0 {name=l257 lab=code3}
C {lab_pin.sym} 810 2620 0 0 {name=l258 lab=h3}
C {lab_pin.sym} 810 2580 0 0 {name=l259 lab=done}
T {code follows the bits while done is high and holds through the next ref edge} 930 2530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 2600 0 0 {name=xc2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1290 2580 0 0 {name=l260 lab=code2}
C {lab_pin.sym} 1110 2620 0 0 {name=l261 lab=h2}
C {lab_pin.sym} 1110 2580 0 0 {name=l262 lab=done}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1500 2600 0 0 {name=xc1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1590 2580 0 0 {name=l263 lab=code1}
C {lab_pin.sym} 1410 2620 0 0 {name=l264 lab=h1}
C {lab_pin.sym} 1410 2580 0 0 {name=l265 lab=done}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 2800 0 0 {name=xc0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 90 2780 0 0 {name=l266 lab=code0}
C {lab_pin.sym} -90 2820 0 0 {name=l267 lab=h0}
C {lab_pin.sym} -90 2780 0 0 {name=l268 lab=done}
C {capa.sym} 300 2800 0 0 {name=cw_vinp m=1 value=2f}
C {lab_pin.sym} 300 2770 0 0 {name=l269 lab=vinp}
C {lab_pin.sym} 300 2830 0 0 {name=l270 lab=vss}
C {capa.sym} 600 2800 0 0 {name=cw_vinn m=1 value=2f}
C {lab_pin.sym} 600 2770 0 0 {name=l271 lab=vinn}
C {lab_pin.sym} 600 2830 0 0 {name=l272 lab=vss}
