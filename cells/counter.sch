v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=p2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=p1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=p0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=s}
C {ipin.sym} -400 200 0 0 {name=p6 lab=rst}
C {opin.sym} -400 240 0 0 {name=p7 lab=mc}
C {opin.sym} -400 280 0 0 {name=p8 lab=fb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=meas_en}
C {opin.sym} -400 360 0 0 {name=p10 lab=meas_count11}
C {opin.sym} -400 400 0 0 {name=p11 lab=meas_count10}
C {opin.sym} -400 440 0 0 {name=p12 lab=meas_count9}
C {opin.sym} -400 480 0 0 {name=p13 lab=meas_count8}
C {opin.sym} -400 520 0 0 {name=p14 lab=meas_count7}
C {opin.sym} -400 560 0 0 {name=p15 lab=meas_count6}
C {opin.sym} -400 600 0 0 {name=p16 lab=meas_count5}
C {opin.sym} -400 640 0 0 {name=p17 lab=meas_count4}
C {opin.sym} -400 680 0 0 {name=p18 lab=meas_count3}
C {opin.sym} -400 720 0 0 {name=p19 lab=meas_count2}
C {opin.sym} -400 760 0 0 {name=p20 lab=meas_count1}
C {opin.sym} -400 800 0 0 {name=p21 lab=meas_count0}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vdd}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=rstb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 -20 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 310 0 0 0 {name=l4 lab=d0}
C {lab_pin.sym} 310 20 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 490 -20 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 490 0 0 0 {name=l7 lab=c0n}
T {after reset the count runs from 7 once, then from p} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 -20 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 710 0 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 710 20 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 890 -20 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 890 0 0 0 {name=l12 lab=c1n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 -20 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1110 0 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 1110 20 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} 1290 -20 0 0 {name=l16 lab=c2}
C {lab_pin.sym} 1290 0 0 0 {name=l17 lab=c2n}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1600 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 -20 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 1540 20 0 0 {name=l19 lab=c0}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=dec1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l21 lab=c1}
C {lab_pin.sym} -60 320 0 0 {name=l22 lab=c0}
C {lab_pin.sym} 60 300 0 0 {name=l23 lab=borrow}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 400 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 280 0 0 {name=l24 lab=c2}
C {lab_pin.sym} 340 320 0 0 {name=l25 lab=borrow}
C {lab_pin.sym} 460 300 0 0 {name=l26 lab=dec2}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 800 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 280 0 0 {name=l27 lab=c0n}
C {lab_pin.sym} 760 320 0 0 {name=l28 lab=p0}
C {lab_pin.sym} 760 360 0 0 {name=l29 lab=tc}
C {lab_pin.sym} 840 300 0 0 {name=l30 lab=d0}
T {terminal count selects the reload} 840 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1200 300 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 280 0 0 {name=l31 lab=dec1}
C {lab_pin.sym} 1160 320 0 0 {name=l32 lab=p1}
C {lab_pin.sym} 1160 360 0 0 {name=l33 lab=tc}
C {lab_pin.sym} 1240 300 0 0 {name=l34 lab=d1}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1600 300 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 280 0 0 {name=l35 lab=dec2}
C {lab_pin.sym} 1560 320 0 0 {name=l36 lab=p2}
C {lab_pin.sym} 1560 360 0 0 {name=l37 lab=tc}
C {lab_pin.sym} 1640 300 0 0 {name=l38 lab=d2}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 600 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 560 0 0 {name=l39 lab=c2}
C {lab_pin.sym} -60 600 0 0 {name=l40 lab=c1n}
C {lab_pin.sym} -60 640 0 0 {name=l41 lab=c0}
C {lab_pin.sym} 60 600 0 0 {name=l42 lab=two}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 600 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 580 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 310 600 0 0 {name=l44 lab=two}
C {lab_pin.sym} 310 620 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 490 580 0 0 {name=l46 lab=tc}
C {lab_pin.sym} 490 600 0 0 {name=l47 lab=tcn}
T {high for the count of 1, one fb pulse per cycle} 440 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 600 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 580 0 0 {name=l48 lab=s}
C {lab_pin.sym} 740 620 0 0 {name=l49 lab=two}
C {lab_pin.sym} 860 600 0 0 {name=l50 lab=swallow}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 600 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 580 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 1110 600 0 0 {name=l52 lab=swallow}
C {lab_pin.sym} 1110 620 0 0 {name=l53 lab=rstb}
C {lab_pin.sym} 1290 580 0 0 {name=l54 lab=mc}
C {lab_pin.sym} 1290 600 0 0 {name=l55 lab=mcn}
T {divide by 3 in the same prescaler cycle as tc} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1600 600 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 600 0 0 {name=l56 lab=tc}
C {lab_pin.sym} 1640 600 0 0 {name=l57 lab=fb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 900 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 880 0 0 {name=l58 lab=clk}
C {lab_pin.sym} -90 900 0 0 {name=l59 lab=meas_en}
C {lab_pin.sym} -90 920 0 0 {name=l60 lab=rstb}
C {lab_pin.sym} 90 880 0 0 {name=l61 lab=en1}
C {lab_pin.sym} 90 900 0 0 {name=l62 lab=en1n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 900 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 880 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 310 900 0 0 {name=l64 lab=en1}
C {lab_pin.sym} 310 920 0 0 {name=l65 lab=rstb}
C {lab_pin.sym} 490 880 0 0 {name=l66 lab=en2}
C {lab_pin.sym} 490 900 0 0 {name=l67 lab=en2n}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 800 900 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 860 0 0 {name=l68 lab=en1}
C {lab_pin.sym} 720 900 0 0 {name=l69 lab=en2n}
C {lab_pin.sym} 720 940 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 880 900 0 0 {name=l71 lab=clearb}
T {clears the count for the one cycle between en1 and en2 rising} 840 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 900 0 0 {name=x32 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 880 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 1110 900 0 0 {name=l73 lab=en2}
C {lab_pin.sym} 1110 920 0 0 {name=l74 lab=rstb}
C {lab_pin.sym} 1290 880 0 0 {name=l75 lab=en3}
C {lab_pin.sym} 1290 900 0 0 {name=l76 lab=en3n}
T {counting starts a cycle after the clear ends, to meet the flops' reset recovery at ss} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1600 900 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 880 0 0 {name=l77 lab=meas_count0}
C {lab_pin.sym} 1540 920 0 0 {name=l78 lab=en3}
C {lab_pin.sym} 1660 900 0 0 {name=l79 lab=t0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1180 0 0 {name=l80 lab=clk}
C {lab_pin.sym} -90 1200 0 0 {name=l81 lab=t0}
C {lab_pin.sym} -90 1220 0 0 {name=l82 lab=clearb}
C {lab_pin.sym} 90 1180 0 0 {name=l83 lab=meas_count0}
C {lab_pin.sym} 90 1200 0 0 {name=l84 lab=m0n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 1200 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 1180 0 0 {name=l85 lab=m0n}
C {lab_pin.sym} 310 1200 0 0 {name=l86 lab=m1n}
C {lab_pin.sym} 310 1220 0 0 {name=l87 lab=clearb}
C {lab_pin.sym} 490 1180 0 0 {name=l88 lab=meas_count1}
C {lab_pin.sym} 490 1200 0 0 {name=l89 lab=m1n}
T {ripple stage, clocked by the falling edge of the bit below} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1200 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 1180 0 0 {name=l90 lab=m1n}
C {lab_pin.sym} 710 1200 0 0 {name=l91 lab=m2n}
C {lab_pin.sym} 710 1220 0 0 {name=l92 lab=clearb}
C {lab_pin.sym} 890 1180 0 0 {name=l93 lab=meas_count2}
C {lab_pin.sym} 890 1200 0 0 {name=l94 lab=m2n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1200 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 1180 0 0 {name=l95 lab=m2n}
C {lab_pin.sym} 1110 1200 0 0 {name=l96 lab=m3n}
C {lab_pin.sym} 1110 1220 0 0 {name=l97 lab=clearb}
C {lab_pin.sym} 1290 1180 0 0 {name=l98 lab=meas_count3}
C {lab_pin.sym} 1290 1200 0 0 {name=l99 lab=m3n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 1200 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 1180 0 0 {name=l100 lab=m3n}
C {lab_pin.sym} 1510 1200 0 0 {name=l101 lab=m4n}
C {lab_pin.sym} 1510 1220 0 0 {name=l102 lab=clearb}
C {lab_pin.sym} 1690 1180 0 0 {name=l103 lab=meas_count4}
C {lab_pin.sym} 1690 1200 0 0 {name=l104 lab=m4n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1500 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1480 0 0 {name=l105 lab=m4n}
C {lab_pin.sym} -90 1500 0 0 {name=l106 lab=m5n}
C {lab_pin.sym} -90 1520 0 0 {name=l107 lab=clearb}
C {lab_pin.sym} 90 1480 0 0 {name=l108 lab=meas_count5}
C {lab_pin.sym} 90 1500 0 0 {name=l109 lab=m5n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 1500 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 1480 0 0 {name=l110 lab=m5n}
C {lab_pin.sym} 310 1500 0 0 {name=l111 lab=m6n}
C {lab_pin.sym} 310 1520 0 0 {name=l112 lab=clearb}
C {lab_pin.sym} 490 1480 0 0 {name=l113 lab=meas_count6}
C {lab_pin.sym} 490 1500 0 0 {name=l114 lab=m6n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1500 0 0 {name=x27 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 1480 0 0 {name=l115 lab=m6n}
C {lab_pin.sym} 710 1500 0 0 {name=l116 lab=m7n}
C {lab_pin.sym} 710 1520 0 0 {name=l117 lab=clearb}
C {lab_pin.sym} 890 1480 0 0 {name=l118 lab=meas_count7}
C {lab_pin.sym} 890 1500 0 0 {name=l119 lab=m7n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1500 0 0 {name=x28 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 1480 0 0 {name=l120 lab=m7n}
C {lab_pin.sym} 1110 1500 0 0 {name=l121 lab=m8n}
C {lab_pin.sym} 1110 1520 0 0 {name=l122 lab=clearb}
C {lab_pin.sym} 1290 1480 0 0 {name=l123 lab=meas_count8}
C {lab_pin.sym} 1290 1500 0 0 {name=l124 lab=m8n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 1500 0 0 {name=x29 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 1480 0 0 {name=l125 lab=m8n}
C {lab_pin.sym} 1510 1500 0 0 {name=l126 lab=m9n}
C {lab_pin.sym} 1510 1520 0 0 {name=l127 lab=clearb}
C {lab_pin.sym} 1690 1480 0 0 {name=l128 lab=meas_count9}
C {lab_pin.sym} 1690 1500 0 0 {name=l129 lab=m9n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1800 0 0 {name=x30 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 1780 0 0 {name=l130 lab=m9n}
C {lab_pin.sym} -90 1800 0 0 {name=l131 lab=m10n}
C {lab_pin.sym} -90 1820 0 0 {name=l132 lab=clearb}
C {lab_pin.sym} 90 1780 0 0 {name=l133 lab=meas_count10}
C {lab_pin.sym} 90 1800 0 0 {name=l134 lab=m10n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 1800 0 0 {name=x31 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 1780 0 0 {name=l135 lab=m10n}
C {lab_pin.sym} 310 1800 0 0 {name=l136 lab=m11n}
C {lab_pin.sym} 310 1820 0 0 {name=l137 lab=clearb}
C {lab_pin.sym} 490 1780 0 0 {name=l138 lab=meas_count11}
C {lab_pin.sym} 490 1800 0 0 {name=l139 lab=m11n}
C {capa.sym} 600 1560 0 0 {name=cw_clk m=1 value=18.0f}
C {lab_pin.sym} 600 1530 0 0 {name=l140 lab=clk}
C {lab_pin.sym} 600 1590 0 0 {name=l141 lab=vss}
C {capa.sym} 900 1560 0 0 {name=cw_tc m=1 value=4.5f}
C {lab_pin.sym} 900 1530 0 0 {name=l142 lab=tc}
C {lab_pin.sym} 900 1590 0 0 {name=l143 lab=vss}
C {capa.sym} 1200 1560 0 0 {name=cw_mc m=1 value=6.0f}
C {lab_pin.sym} 1200 1530 0 0 {name=l144 lab=mc}
C {lab_pin.sym} 1200 1590 0 0 {name=l145 lab=vss}
C {capa.sym} 0 1820 0 0 {name=cw_fb m=1 value=9.0f}
C {lab_pin.sym} 0 1790 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 0 1850 0 0 {name=l147 lab=vss}
C {capa.sym} 300 1820 0 0 {name=cw_en3 m=1 value=3.0f}
C {lab_pin.sym} 300 1790 0 0 {name=l148 lab=en3}
C {lab_pin.sym} 300 1850 0 0 {name=l149 lab=vss}
