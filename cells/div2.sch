v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcml}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA reference diode, long for matching} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcml}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ckp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {clock follower, drops the ring level one vbe for the clock pair} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vcml}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ckn}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {follower sink 160 uA} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M3 l=1u w=2u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=tm}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {latch tail 300 uA} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=mtrack}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=tm}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {clock pair} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=mhold}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=tm}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=mp}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=mtrack}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=vss}
T {track pair} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=mn}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=mtrack}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=mp}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=mn}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=mhold}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=vss}
T {latch pair} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=mn}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=mp}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=mhold}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R1 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l49 lab=vcml}
C {lab_pin.sym} 0 550 0 0 {name=l50 lab=mp}
T {load, swing under 0.4 V keeps every base-collector junction off} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R2 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l51 lab=vcml}
C {lab_pin.sym} 300 550 0 0 {name=l52 lab=mn}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=M4 l=1u w=2u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l53 lab=ts}
C {lab_pin.sym} 580 520 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 620 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 490 0 0 {name=l57 lab=strack}
C {lab_pin.sym} 880 520 0 0 {name=l58 lab=ckn}
C {lab_pin.sym} 920 550 0 0 {name=l59 lab=ts}
C {lab_pin.sym} 920 520 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 490 0 0 {name=l61 lab=shold}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=ckp}
C {lab_pin.sym} 1220 550 0 0 {name=l63 lab=ts}
C {lab_pin.sym} 1220 520 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 490 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1480 520 0 0 {name=l66 lab=mp}
C {lab_pin.sym} 1520 550 0 0 {name=l67 lab=strack}
C {lab_pin.sym} 1520 520 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=outn}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=mn}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=strack}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 780 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 750 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 280 780 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 320 810 0 0 {name=l75 lab=shold}
C {lab_pin.sym} 320 780 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 750 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 580 780 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 620 810 0 0 {name=l79 lab=shold}
C {lab_pin.sym} 620 780 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R3 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 0 {name=l81 lab=vcml}
C {lab_pin.sym} 900 810 0 0 {name=l82 lab=outp}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=R4 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l83 lab=vcml}
C {lab_pin.sym} 1200 810 0 0 {name=l84 lab=outn}
C {capa.sym} 1500 780 0 0 {name=cw_ckp m=1 value=3.0f}
C {lab_pin.sym} 1500 750 0 0 {name=l85 lab=ckp}
C {lab_pin.sym} 1500 810 0 0 {name=l86 lab=vss}
C {capa.sym} 0 1040 0 0 {name=cw_ckn m=1 value=3.0f}
C {lab_pin.sym} 0 1010 0 0 {name=l87 lab=ckn}
C {lab_pin.sym} 0 1070 0 0 {name=l88 lab=vss}
C {capa.sym} 300 1040 0 0 {name=cw_mp m=1 value=3.75f}
C {lab_pin.sym} 300 1010 0 0 {name=l89 lab=mp}
C {lab_pin.sym} 300 1070 0 0 {name=l90 lab=vss}
C {capa.sym} 600 1040 0 0 {name=cw_mn m=1 value=3.75f}
C {lab_pin.sym} 600 1010 0 0 {name=l91 lab=mn}
C {lab_pin.sym} 600 1070 0 0 {name=l92 lab=vss}
C {capa.sym} 900 1040 0 0 {name=cw_outp m=1 value=6.0f}
C {lab_pin.sym} 900 1010 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 900 1070 0 0 {name=l94 lab=vss}
C {capa.sym} 1200 1040 0 0 {name=cw_outn m=1 value=6.0f}
C {lab_pin.sym} 1200 1010 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 1200 1070 0 0 {name=l96 lab=vss}
