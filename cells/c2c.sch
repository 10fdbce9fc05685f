v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The followers isolate the ring from the coupling network. The cascoded gain stage lets the swing reach 0.9 V
with every junction inside its limits, and two ac-coupled stages follow it, each held at its own trip point.} -400 -760 0 0 0.25 0.25 {}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} 2000 200 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=vcml}
C {iopin.sym} -400 -640 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 320 0 1 {name=p7 lab=vss}

N -400 -520 20 -520 {lab=vcml}
N 20 -520 360 -520 {lab=vcml}
N 360 -520 480 -520 {lab=vcml}
N 480 -520 560 -520 {lab=vcml}
N 560 -520 680 -520 {lab=vcml}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 1 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -220 -70 0 0 {name=l2 lab=vss}
T {20 uA reference diode} -340 -40 0 0 0.2 0.2 {}
N -400 -160 -220 -160 {lab=ibias}
N -220 -160 -220 -130 {lab=ibias}
N -220 -160 -140 -160 {lab=ibias}
N -140 -160 -140 -100 {lab=ibias}
N -180 -100 -140 -100 {lab=ibias}
N -140 -100 40 -100 {lab=ibias}

C {sg13g2_pr/npn13G2.sym} 0 -280 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 -280 0 1 {name=l3 lab=vss}
T {follower, 80 uA} -170 -330 0 0 0.2 0.2 {}
N -400 -280 -20 -280 {lab=inp}
N 20 -520 20 -310 {lab=vcml}
N 20 -280 40 -280 {lab=vss}
N 20 -250 20 -180 {lab=fp}
N 20 -180 80 -180 {lab=fp}
N 80 -180 160 -180 {lab=fp}
N 160 -180 320 -180 {lab=fp}
C {lab_wire.sym} 160 -180 0 0 {name=l72 lab=fp}

C {sg13g2_pr/npn13G2.sym} 0 40 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 80 -70 0 1 {name=l5 lab=vss}
N 80 -180 80 -130 {lab=fp}

C {sg13g2_pr/sg13_hv_nmos.sym} 60 -100 0 0 {name=M1 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -90 0 1 {name=l6 lab=vss}
N 160 -180 160 -150 {lab=fp}

C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 0 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l7 lab=vcml}
C {lab_pin.sym} 40 40 0 1 {name=l8 lab=vss}
N -400 40 -20 40 {lab=inn}
N 20 40 40 40 {lab=vss}
N 20 70 20 120 {lab=fn}
N 20 120 80 120 {lab=fn}
N 80 120 160 120 {lab=fn}
N 160 120 720 120 {lab=fn}
N 720 120 720 -180 {lab=fn}
C {lab_wire.sym} 720 120 0 0 {name=l73 lab=fn}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 -40 0 0 {name=M3 l=1u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 200 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 80 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 80 230 0 1 {name=l11 lab=vss}
N 80 120 80 170 {lab=fn}

C {sg13g2_pr/npn13G2.sym} 340 -180 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 210 0 1 {name=l12 lab=vss}
N 160 120 160 150 {lab=fn}

C {sg13g2_pr/npn13G2.sym} 700 -180 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -180 0 1 {name=l13 lab=vss}
T {input pair} 190 -240 0 0 0.2 0.2 {}
N 360 -180 380 -180 {lab=vss}
N 360 -210 360 -290 {lab=kn}
N 360 -150 360 -100 {lab=tail}

C {sg13g2_pr/npn13G2.sym} 380 -320 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -180 0 0 {name=l14 lab=vss}
N 680 -180 660 -180 {lab=vss}
N 680 -210 680 -290 {lab=kp}
N 680 -150 680 -100 {lab=tail}

C {sg13g2_pr/npn13G2.sym} 660 -320 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -40 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 520 -40 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 520 -10 0 1 {name=l17 lab=vss}
T {pair tail 400 uA} 430 10 0 0 0.2 0.2 {}
N 360 -100 520 -100 {lab=tail}
N 520 -100 680 -100 {lab=tail}
N 520 -100 520 -70 {lab=tail}
C {lab_wire.sym} 520 -100 0 0 {name=l74 lab=tail}

C {sg13g2_pr/rppd.sym} 680 -440 0 0 {name=R1 w=1u l=5.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -320 0 0 {name=l18 lab=vss}
T {cascode, takes the large
collector swing} 70 -360 0 0 0.2 0.2 {}
N 360 -320 340 -320 {lab=vss}

C {sg13g2_pr/rppd.sym} 360 -440 0 0 {name=R2 w=1u l=5.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -320 0 1 {name=l19 lab=vss}
N 680 -320 700 -320 {lab=vss}

C {sg13g2_pr/rppd.sym} 480 -440 0 0 {name=R3 w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.6 V swing} 700 -460 0 0 0.2 0.2 {}
N 680 -520 680 -470 {lab=vcml}
N 680 -410 680 -380 {lab=gp}
N 680 -380 680 -350 {lab=gp}
N 680 -380 780 -380 {lab=gp}
N 780 -380 830 -380 {lab=gp}
C {lab_wire.sym} 780 -380 0 0 {name=l76 lab=gp}

C {sg13g2_pr/rppd.sym} 520 -240 0 0 {name=R4 w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -520 360 -470 {lab=vcml}
N 360 -410 360 -380 {lab=gn}
N 360 -380 360 -350 {lab=gn}
N 360 -380 240 -380 {lab=gn}
C {lab_pin.sym} 240 -380 0 0 {name=l20 lab=gn}

C {sg13g2_pr/cap_cmim.sym} 560 -440 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {divider puts the cascode base 0.3 V
below vcml at any rppd corner} 440 -610 0 0 0.2 0.2 {}
N 480 -520 480 -470 {lab=vcml}
N 480 -410 480 -320 {lab=vcas}

C {sg13g2_pr/cap_cmim.sym} 860 -380 3 0 {name=C1p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 560 -520 560 -470 {lab=vcml}
N 560 -410 560 -320 {lab=vcas}

N 400 -320 480 -320 {lab=vcas}
N 480 -320 520 -320 {lab=vcas}
N 520 -320 560 -320 {lab=vcas}
N 560 -320 640 -320 {lab=vcas}
C {lab_wire.sym} 640 -320 0 0 {name=l75 lab=vcas}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=M1pP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l21 lab=vss}
N 520 -320 520 -270 {lab=vcas}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=M1pN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -290 0 1 {name=l22 lab=vss}
N 780 -380 780 -350 {lab=gp}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 1 {name=MF1pN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {coupling into the
1.2 V domain} 800 -560 0 0 0.2 0.2 {}
N 890 -380 920 -380 {lab=ap}
N 920 -380 980 -380 {lab=ap}
N 980 -440 980 -380 {lab=ap}
N 980 -380 980 -320 {lab=ap}
C {lab_wire.sym} 920 -380 0 0 {name=l77 lab=ap}

C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 2 0 {name=MF1pP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -440 0 1 {name=l24 lab=vdd}
T {self-biased, so the
mean input sits at
the trip point; 8/4 um,
FO2 into the next stage} 990 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -380 3 0 {name=C2p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -320 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1020 -290 0 1 {name=l26 lab=vss}
N 1020 -410 1020 -380 {lab=bp}
N 1020 -380 1020 -350 {lab=bp}
N 1020 -380 1120 -380 {lab=bp}
N 1120 -380 1210 -380 {lab=bp}
N 1210 -380 1250 -380 {lab=bp}
C {lab_wire.sym} 1210 -380 0 0 {name=l78 lab=bp}

C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -440 0 0 {name=M2pP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 980 -160 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -320 0 0 {name=M2pN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -160 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1120 -160 0 0 {name=l30 lab=vdd}
T {pass gate as the bias resistor, 0.25 um long
so the bias settles in about 3 ns at ss
(1 um took over 20 ns)} 920 -100 0 0 0.2 0.2 {}
N 980 -190 1120 -190 {lab=bp}
N 1120 -190 1120 -380 {lab=bp}
N 980 -130 1120 -130 {lab=ap}
N 980 -130 920 -130 {lab=ap}
N 920 -130 920 -380 {lab=ap}

C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -160 0 1 {name=MF2pN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 -290 0 1 {name=l31 lab=vss}
N 1210 -380 1210 -350 {lab=bp}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -160 2 0 {name=MF2pP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {blocks the mean shift
of the first stage; 8 x 8 um
as C1, so the 12 um gates
behind it take little swing} 1230 -600 0 0 0.2 0.2 {}
N 1310 -380 1340 -380 {lab=cp}
N 1340 -380 1400 -380 {lab=cp}
N 1400 -440 1400 -380 {lab=cp}
N 1400 -380 1400 -320 {lab=cp}
C {lab_wire.sym} 1340 -380 0 0 {name=l79 lab=cp}

C {sg13g2_pr/cap_cmim.sym} 860 200 3 0 {name=C1n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -470 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1440 -440 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=M1nP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -320 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1440 -290 0 1 {name=l35 lab=vss}
N 1440 -410 1440 -380 {lab=dp}
N 1440 -380 1440 -350 {lab=dp}
N 1440 -380 1540 -380 {lab=dp}
N 1540 -380 1630 -380 {lab=dp}
N 1630 -380 1700 -380 {lab=dp}
C {lab_wire.sym} 1630 -380 0 0 {name=l80 lab=dp}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M1nN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -160 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1400 -160 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 1 {name=MF1nN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1540 -160 0 0 {name=l39 lab=vdd}
N 1400 -190 1540 -190 {lab=dp}
N 1540 -190 1540 -380 {lab=dp}
N 1400 -130 1540 -130 {lab=cp}
N 1400 -130 1340 -130 {lab=cp}
N 1340 -130 1340 -380 {lab=cp}

C {sg13g2_pr/sg13_lv_pmos.sym} 1140 420 2 0 {name=MF1nP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -290 0 1 {name=l40 lab=vss}
N 1630 -380 1630 -350 {lab=dp}

N 1700 -440 1700 -380 {lab=dp}
N 1700 -380 1700 -320 {lab=dp}
C {sg13g2_pr/cap_cmim.sym} 1280 200 3 0 {name=C2n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1740 -440 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1740 -410 0 1 {name=l43 lab=vdd}
T {gate load only, gives dp
the load that dn drives} 1680 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 140 0 0 {name=M2nP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -350 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1740 -320 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1740 -290 0 1 {name=l46 lab=vss}

C {lab_pin.sym} 740 200 0 0 {name=l47 lab=gn}
N 740 200 780 200 {lab=gn}
N 780 200 830 200 {lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 0 {name=M2nN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 290 0 1 {name=l48 lab=vss}
N 780 200 780 230 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1420 420 0 1 {name=MF2nN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 890 200 920 200 {lab=an}
N 920 200 980 200 {lab=an}
N 980 140 980 200 {lab=an}
N 980 200 980 260 {lab=an}
C {lab_wire.sym} 920 200 0 0 {name=l81 lab=an}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 2 0 {name=MF2nP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 140 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 140 0 0 {name=M6P l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 260 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 290 0 1 {name=l52 lab=vss}
N 1020 170 1020 200 {lab=bn}
N 1020 200 1020 230 {lab=bn}
N 1020 200 1120 200 {lab=bn}
N 1120 200 1210 200 {lab=bn}
N 1210 200 1250 200 {lab=bn}
C {lab_wire.sym} 1210 200 0 0 {name=l82 lab=bn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1720 260 0 0 {name=M6N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 980 420 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -440 0 0 {name=M5P l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 420 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 420 0 0 {name=l56 lab=vdd}
N 980 390 1120 390 {lab=bn}
N 1120 390 1120 200 {lab=bn}
N 980 450 1120 450 {lab=an}
N 980 450 920 450 {lab=an}
N 920 450 920 200 {lab=an}

C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -320 0 0 {name=M5N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 290 0 1 {name=l57 lab=vss}
N 1210 200 1210 230 {lab=bn}

C {capa.sym} 160 -120 0 0 {name=cw_fp m=1 value=3.0f}
N 1310 200 1340 200 {lab=cn}
N 1340 200 1400 200 {lab=cn}
N 1400 140 1400 200 {lab=cn}
N 1400 200 1400 260 {lab=cn}
C {lab_wire.sym} 1340 200 0 0 {name=l83 lab=cn}

C {capa.sym} 160 180 0 0 {name=cw_fn m=1 value=3.0f}
C {lab_pin.sym} 1440 110 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1440 140 0 1 {name=l59 lab=vdd}
C {capa.sym} 780 -320 0 0 {name=cw_gp m=1 value=3.0f}
C {lab_pin.sym} 1440 260 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1440 290 0 1 {name=l61 lab=vss}
N 1440 170 1440 200 {lab=dn}
N 1440 200 1440 230 {lab=dn}
N 1440 200 1540 200 {lab=dn}
N 1540 200 1630 200 {lab=dn}
N 1630 200 1700 200 {lab=dn}
C {lab_wire.sym} 1630 200 0 0 {name=l84 lab=dn}

C {capa.sym} 780 260 0 0 {name=cw_gn m=1 value=3.0f}
C {lab_pin.sym} 1440 420 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1400 420 0 0 {name=l63 lab=vss}
C {capa.sym} 1210 -320 0 0 {name=cw_bp m=1 value=1.5f}
C {lab_pin.sym} 1580 420 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1540 420 0 0 {name=l65 lab=vdd}
N 1400 390 1540 390 {lab=dn}
N 1540 390 1540 200 {lab=dn}
N 1400 450 1540 450 {lab=cn}
N 1400 450 1340 450 {lab=cn}
N 1340 450 1340 200 {lab=cn}

C {capa.sym} 1210 260 0 0 {name=cw_bn m=1 value=1.5f}
C {lab_pin.sym} 1630 290 0 1 {name=l66 lab=vss}
N 1630 200 1630 230 {lab=dn}

N 1700 140 1700 200 {lab=dn}
N 1700 200 1700 260 {lab=dn}
C {capa.sym} 1630 -320 0 0 {name=cw_dp m=1 value=1.5f}
C {lab_pin.sym} 1740 110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1740 140 0 1 {name=l68 lab=vdd}
T {drives a buf_16 clock-tree
root and 50 fF, or the
prescaler clock; 20/8 um
for equal rise and fall} 1680 0 0 0 0.2 0.2 {}
C {capa.sym} 1630 260 0 0 {name=cw_dn m=1 value=1.5f}
C {lab_pin.sym} 1740 260 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1740 290 0 1 {name=l70 lab=vss}
N 1740 170 1740 200 {lab=out}
N 1740 200 1740 230 {lab=out}
N 1740 200 1860 200 {lab=out}
N 1860 200 2000 200 {lab=out}

C {capa.sym} 1860 260 0 0 {name=cw_out m=1 value=6.0f}
C {lab_pin.sym} 1860 290 0 1 {name=l71 lab=vss}
N 1860 200 1860 230 {lab=out}
