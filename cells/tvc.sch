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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA bias diode} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB1 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {pmos reference, 1:10 to each source} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MSP l=0.5u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {200 uA, small drain so sp adds little to the integrating cap} 930 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSN l=0.5u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=sp2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {steering, 2 switches in every path} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=sp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=dumpp}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=dumpp}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {matches the drop of the other paths} 330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=sp2}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=up}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=vinp}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=sp2}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=upb}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=sn2}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=sn}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=up}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=dumpn}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=dumpn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=sn2}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=vinn}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=sn2}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CP model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l61 lab=vinp}
C {lab_pin.sym} 900 430 0 0 {name=l62 lab=bottomp}
T {with sp and the sar island, 200 fF at vinp} 930 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CN model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l63 lab=vinn}
C {lab_pin.sym} 1200 430 0 0 {name=l64 lab=bottomn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l65 lab=bottomp}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=track}
C {lab_pin.sym} 1520 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l68 lab=vss}
T {bottom plate, opens first} 1530 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l69 lab=bottomn}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=track}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l73 lab=vinp}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 320 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l76 lab=vss}
T {reset to vss} 330 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=vinn}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 620 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 600 0 0 {name=xsd0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 600 0 0 {name=l81 lab=ref}
C {lab_pin.sym} 940 600 0 0 {name=l82 lab=sd1}
T {1.5 ns sample delay} 930 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 600 0 0 {name=xsd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l83 lab=sd1}
C {lab_pin.sym} 1240 600 0 0 {name=l84 lab=sd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1500 600 0 0 {name=xsd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 600 0 0 {name=l85 lab=sd2}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=sd3}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 800 0 0 {name=xsd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=l87 lab=sd3}
C {lab_pin.sym} 40 800 0 0 {name=l88 lab=sd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 800 0 0 {name=xdoneb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 800 0 0 {name=l89 lab=done}
C {lab_pin.sym} 340 800 0 0 {name=l90 lab=doneb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 800 0 0 {name=xsample VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 690 780 0 0 {name=l91 lab=sampled}
C {lab_pin.sym} 690 800 0 0 {name=l92 lab=track}
C {lab_pin.sym} 510 780 0 0 {name=l93 lab=sd4}
C {lab_pin.sym} 510 800 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 510 820 0 0 {name=l95 lab=doneb}
T {sample set by delayed ref, cleared by done} 630 730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 900 800 0 0 {name=xbsample VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 800 0 0 {name=l96 lab=sampled}
C {lab_pin.sym} 940 800 0 0 {name=l97 lab=sample}
T {sar clock and clear, after the bottom plates open} 930 730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 800 0 0 {name=xrd0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 800 0 0 {name=l98 lab=sample}
C {lab_pin.sym} 1240 800 0 0 {name=l99 lab=rd1}
T {1.2 ns reset} 1230 730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1500 800 0 0 {name=xrd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 800 0 0 {name=l100 lab=rd1}
C {lab_pin.sym} 1540 800 0 0 {name=l101 lab=rd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 1000 0 0 {name=xrd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1000 0 0 {name=l102 lab=rd2}
C {lab_pin.sym} 40 1000 0 0 {name=l103 lab=rd3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 300 1000 0 0 {name=xrd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 1000 0 0 {name=l104 lab=rd3}
C {lab_pin.sym} 340 1000 0 0 {name=l105 lab=rd4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 1000 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 1000 0 0 {name=l106 lab=reset}
C {lab_pin.sym} 540 980 0 0 {name=l107 lab=track}
C {lab_pin.sym} 540 1020 0 0 {name=l108 lab=rd4}
C {capa.sym} 900 1000 0 0 {name=cw_vinp m=1 value=3f}
C {lab_pin.sym} 900 970 0 0 {name=l109 lab=vinp}
C {lab_pin.sym} 900 1030 0 0 {name=l110 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=cw_vinn m=1 value=3f}
C {lab_pin.sym} 1200 970 0 0 {name=l111 lab=vinn}
C {lab_pin.sym} 1200 1030 0 0 {name=l112 lab=vss}
C {capa.sym} 1500 1000 0 0 {name=cw_sample m=1 value=6f}
C {lab_pin.sym} 1500 970 0 0 {name=l113 lab=sample}
C {lab_pin.sym} 1500 1030 0 0 {name=l114 lab=vss}
