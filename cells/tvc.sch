v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=up}
C {ipin.sym} -400 80 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 200 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 240 0 0 {name=p6 lab=done}
C {opin.sym} -400 280 0 0 {name=p7 lab=sample}
C {opin.sym} -400 320 0 0 {name=p8 lab=vinp}
C {opin.sym} -400 360 0 0 {name=p9 lab=vinn}
C {ipin.sym} -400 400 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA bias diode, strong inversion for a flat mirror} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pcas}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=xref}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {reference, 1:10 to each source} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB2C l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=xref}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {cascoded reference holds its drain where the sources sit} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB3 l=1.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=pcas}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {cascode bias, sources 0.3 V from vdd} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSP l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {200 uA source} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MCP l=0.13u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=xp}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {cascode, small drain so s adds little to the integrating cap} 330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MSN l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MCN l=0.13u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=dnb}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=sp2}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {steering, 2 switches in every path} 1230 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=dumpp}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=dumpp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {matches the drop of the other paths} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=sp2}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=up}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=vinp}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=sp2}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=upb}
C {lab_pin.sym} 920 430 0 0 {name=l63 lab=sn2}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=sn}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=up}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=dumpn}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=dumpn}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=sn2}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vinn}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 lab=sn2}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CP model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l81 lab=vinp}
C {lab_pin.sym} 600 630 0 0 {name=l82 lab=bottomp}
T {with sp and the sar island, 200 fF at vinp} 630 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CN model=cap_cmim w=7.4u l=7.4u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l83 lab=vinn}
C {lab_pin.sym} 900 630 0 0 {name=l84 lab=bottomn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=bottomp}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=track}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {bottom plate, opens first} 1230 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l89 lab=bottomn}
C {lab_pin.sym} 1480 600 0 0 {name=l90 lab=track}
C {lab_pin.sym} 1520 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=vinp}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vss}
T {reset to vss} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l97 lab=vinn}
C {lab_pin.sym} 280 800 0 0 {name=l98 lab=reset}
C {lab_pin.sym} 320 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l100 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 800 0 0 {name=xsd0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 800 0 0 {name=l101 lab=ref}
C {lab_pin.sym} 640 800 0 0 {name=l102 lab=sd1}
T {1.5 ns sample delay} 630 730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 800 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 800 0 0 {name=l103 lab=sd1}
C {lab_pin.sym} 940 800 0 0 {name=l104 lab=sd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 800 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 800 0 0 {name=l105 lab=sd2}
C {lab_pin.sym} 1240 800 0 0 {name=l106 lab=sd3}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1500 800 0 0 {name=xsd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 800 0 0 {name=l107 lab=sd3}
C {lab_pin.sym} 1540 800 0 0 {name=l108 lab=sd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1000 0 0 {name=xdoneb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1000 0 0 {name=l109 lab=done}
C {lab_pin.sym} 40 1000 0 0 {name=l110 lab=doneb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 1000 0 0 {name=xsample VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 390 980 0 0 {name=l111 lab=sampled}
C {lab_pin.sym} 390 1000 0 0 {name=l112 lab=track}
C {lab_pin.sym} 210 980 0 0 {name=l113 lab=sd4}
C {lab_pin.sym} 210 1000 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 210 1020 0 0 {name=l115 lab=doneb}
T {sample set by delayed ref, cleared by done} 330 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 1000 0 0 {name=xbsample VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 1000 0 0 {name=l116 lab=sampled}
C {lab_pin.sym} 640 1000 0 0 {name=l117 lab=sample}
T {sar clock and clear, after the bottom plates open} 630 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 1000 0 0 {name=xrd0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1000 0 0 {name=l118 lab=sample}
C {lab_pin.sym} 940 1000 0 0 {name=l119 lab=rd1}
T {0.9 ns reset, ends before 7.5 ns after a timeout at ss} 930 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 1000 0 0 {name=xrd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1000 0 0 {name=l120 lab=rd1}
C {lab_pin.sym} 1240 1000 0 0 {name=l121 lab=rd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1500 1000 0 0 {name=xrd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 1000 0 0 {name=l122 lab=rd2}
C {lab_pin.sym} 1540 1000 0 0 {name=l123 lab=rd4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 1200 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1200 0 0 {name=l124 lab=reset}
C {lab_pin.sym} -60 1180 0 0 {name=l125 lab=track}
C {lab_pin.sym} -60 1220 0 0 {name=l126 lab=rd4}
C {capa.sym} 300 1200 0 0 {name=cw_vinp m=1 value=3f}
C {lab_pin.sym} 300 1170 0 0 {name=l127 lab=vinp}
C {lab_pin.sym} 300 1230 0 0 {name=l128 lab=vss}
C {capa.sym} 600 1200 0 0 {name=cw_vinn m=1 value=3f}
C {lab_pin.sym} 600 1170 0 0 {name=l129 lab=vinn}
C {lab_pin.sym} 600 1230 0 0 {name=l130 lab=vss}
C {capa.sym} 900 1200 0 0 {name=cw_sample m=1 value=6f}
C {lab_pin.sym} 900 1170 0 0 {name=l131 lab=sample}
C {lab_pin.sym} 900 1230 0 0 {name=l132 lab=vss}
