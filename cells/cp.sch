v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 440 0 0 {name=p1 lab=up}
C {ipin.sym} -1000 600 0 0 {name=p2 lab=upb}
C {ipin.sym} -1000 760 0 0 {name=p3 lab=dn}
C {ipin.sym} -1000 920 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1000 1100 0 0 {name=p5 lab=mode1}
C {ipin.sym} -1000 1300 0 0 {name=p6 lab=mode0}
C {ipin.sym} 2000 -700 0 0 {name=p7 lab=trim4}
C {ipin.sym} 1560 -700 0 0 {name=p8 lab=trim3}
C {ipin.sym} 1120 -700 0 0 {name=p9 lab=trim2}
C {ipin.sym} 680 -700 0 0 {name=p10 lab=trim1}
C {ipin.sym} -20 -700 0 0 {name=p11 lab=trim0}
C {iopin.sym} -1000 -160 0 1 {name=p12 lab=ibias}
C {iopin.sym} 3850 -340 0 0 {name=p13 lab=vfine_ref}
C {iopin.sym} 3850 -170 0 0 {name=p14 lab=vfine}
C {iopin.sym} -1000 -600 0 1 {name=p15 lab=vdd}
C {iopin.sym} -1000 300 0 1 {name=p16 lab=vss}
N -1000 -600 -300 -600 {lab=vdd}
N -300 -600 -230 -600 {lab=vdd}
N -230 -600 -150 -600 {lab=vdd}
N -150 -600 140 -600 {lab=vdd}
N 140 -600 210 -600 {lab=vdd}
N 210 -600 840 -600 {lab=vdd}
N 840 -600 910 -600 {lab=vdd}
N 910 -600 1280 -600 {lab=vdd}
N 1280 -600 1350 -600 {lab=vdd}
N 1350 -600 1720 -600 {lab=vdd}
N 1720 -600 1790 -600 {lab=vdd}
N 1790 -600 2160 -600 {lab=vdd}
N 2160 -600 2230 -600 {lab=vdd}
N -1000 300 -720 300 {lab=vss}
N -720 300 -700 300 {lab=vss}
N -700 300 -300 300 {lab=vss}
N -300 300 -230 300 {lab=vss}
N -230 300 140 300 {lab=vss}
N 140 300 210 300 {lab=vss}
N 210 300 840 300 {lab=vss}
N 840 300 910 300 {lab=vss}
N 910 300 1280 300 {lab=vss}
N 1280 300 1350 300 {lab=vss}
N 1350 300 1720 300 {lab=vss}
N 1720 300 1790 300 {lab=vss}
N 1790 300 2160 300 {lab=vss}
N 2160 300 2230 300 {lab=vss}
N 2230 300 3500 300 {lab=vss}
N 3500 300 3750 300 {lab=vss}
T {bias mirrors} -990 -320 0 0 0.25 0.25 {}
N -1000 -160 -860 -160 {lab=ibias}
N -860 -160 -780 -160 {lab=ibias}
N -780 -160 -700 -160 {lab=ibias}
N -700 -160 -700 -130 {lab=ibias}
N -780 -160 -780 80 {lab=ibias}
N -780 80 -740 80 {lab=ibias}
C {sg13g2_pr/rppd.sym} -700 -100 0 0 {name=RC w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -860 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 80 0 0 {name=MNBC l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {10 kohm sets the cascode
gate 0.2 V above vbn} -760 -225 0 0 0.2 0.2 {}
N -700 -70 -700 0 {lab=vbn}
N -700 0 -700 50 {lab=vbn}
N -700 0 -620 0 {lab=vbn}
N -620 0 -620 200 {lab=vbn}
N -660 200 -620 200 {lab=vbn}
N -620 200 -340 200 {lab=vbn}
C {lab_pin.sym} -620 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 200 0 1 {name=MNB l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N -700 80 -680 80 {lab=vss}
C {lab_pin.sym} -680 80 0 1 {name=l3 sig_type=std_logic lab=vss}
T {cascodes: this nmos
has poor rout} -990 50 0 0 0.2 0.2 {}
N -700 110 -700 170 {lab=nbc}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 80 0 0 {name=MNCC l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N -700 230 -700 300 {lab=vss}
N -700 200 -720 200 {lab=vss}
N -720 200 -720 300 {lab=vss}
T {32 cells of 0.625 uA,
so the trim lands near
codes 12 to 20} -990 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 200 0 0 {name=MNC l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {up diode, 16 cells} -530 -510 0 0 0.2 0.2 {}
N -300 -510 -300 -600 {lab=vdd}
N -300 -480 -230 -480 {lab=vdd}
N -230 -480 -230 -600 {lab=vdd}
N -300 -450 -300 -400 {lab=vbp}
N -340 -480 -370 -480 {lab=vbp}
N -370 -480 -370 -400 {lab=vbp}
N -370 -400 -300 -400 {lab=vbp}
N -300 -400 -300 -340 {lab=vbp}
N -300 -340 -300 50 {lab=vbp}
N -300 -340 -150 -340 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -480 0 0 {name=MPB l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N -150 -430 -150 -600 {lab=vdd}
N -150 -370 -150 -340 {lab=vbp}
N -150 -340 -90 -340 {lab=vbp}
C {lab_pin.sym} -90 -340 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 -700 0 0 {name=xtrim0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 80 0 0 {name=l5 sig_type=std_logic lab=ibias}
N -300 80 -280 80 {lab=vss}
C {lab_pin.sym} -280 80 0 1 {name=l6 sig_type=std_logic lab=vss}
N -300 110 -300 170 {lab=ncc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 820 -700 0 0 {name=xtrim1 VDD=vdd VSS=vss prefix=sg13g2_}
N -300 230 -300 300 {lab=vss}
N -300 200 -230 200 {lab=vss}
N -230 200 -230 300 {lab=vss}
T {half copy, 10 uA for the up diode} -250 130 0 0 0.2 0.2 {}
T {binary segments, 5 cells per unit so I_unit = 3.125 uA} 0 -800 0 0 0.25 0.25 {}
N 20 -290 720 -290 {lab=pup}
N 720 -290 1160 -290 {lab=pup}
N 1160 -290 1600 -290 {lab=pup}
N 1600 -290 2040 -290 {lab=pup}
C {lab_pin.sym} 20 -290 0 0 {name=l7 sig_type=std_logic lab=pup}
N 20 -150 720 -150 {lab=ndn}
N 720 -150 1160 -150 {lab=ndn}
N 1160 -150 1600 -150 {lab=ndn}
N 1600 -150 2040 -150 {lab=ndn}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=ndn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 -700 0 0 {name=xtrim2 VDD=vdd VSS=vss prefix=sg13g2_}
N -20 -700 80 -700 {lab=trim0}
C {lab_pin.sym} 160 -700 0 1 {name=l10 sig_type=std_logic lab=trimb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 -700 0 0 {name=xtrim3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 100 -500 0 0 {name=l11 sig_type=std_logic lab=vbp}
T {up segment 1 units, gate never switched} 350 -540 0 0 0.2 0.2 {}
N 140 -530 140 -600 {lab=vdd}
N 140 -500 210 -500 {lab=vdd}
N 210 -500 210 -600 {lab=vdd}
N 140 -470 140 -440 {lab=pu0}
N 20 -440 140 -440 {lab=pu0}
N 140 -440 220 -440 {lab=pu0}
N 20 -440 20 -410 {lab=pu0}
N 220 -440 220 -410 {lab=pu0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2140 -700 0 0 {name=xtrim4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -20 -380 0 0 {name=l12 sig_type=std_logic lab=trimb0}
N 20 -380 40 -380 {lab=vdd}
C {lab_pin.sym} 40 -380 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {drain switch, 20 mV at full current} 350 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -500 0 0 {name=MPU0 l=2u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -380 0 1 {name=l14 sig_type=std_logic lab=trim0}
N 220 -380 200 -380 {lab=vdd}
C {lab_pin.sym} 200 -380 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {an unused segment runs into
vfine_ref, so no bias line is
kicked on a trim change} 350 -410 0 0 0.2 0.2 {}
N 20 -350 20 -290 {lab=pup}
N 220 -350 220 -320 {lab=vfine_ref}
C {lab_pin.sym} 220 -320 0 1 {name=l16 sig_type=std_logic lab=vfine_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MPT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l17 sig_type=std_logic lab=trim0}
N 20 -40 40 -40 {lab=vss}
C {lab_pin.sym} 40 -40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 80 0 0 {name=MNDC0 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -40 0 1 {name=l19 sig_type=std_logic lab=trimb0}
N 220 -40 200 -40 {lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l20 sig_type=std_logic lab=vss}
N 20 -70 20 -150 {lab=ndn}
N 220 -70 220 -100 {lab=vfine_ref}
C {lab_pin.sym} 220 -100 0 1 {name=l21 sig_type=std_logic lab=vfine_ref}
N 20 -10 20 20 {lab=nc0}
N 220 -10 220 20 {lab=nc0}
N 20 20 140 20 {lab=nc0}
N 140 20 220 20 {lab=nc0}
N 140 20 140 50 {lab=nc0}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MND0 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 80 0 0 {name=l22 sig_type=std_logic lab=ibias}
N 140 80 210 80 {lab=vss}
N 210 80 210 200 {lab=vss}
N 140 110 140 170 {lab=nd0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNT0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 200 0 0 {name=l23 sig_type=std_logic lab=vbn}
T {down segment 1 units} 350 190 0 0 0.2 0.2 {}
N 140 200 210 200 {lab=vss}
N 210 200 210 300 {lab=vss}
N 140 230 140 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -380 0 1 {name=MPTD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -700 780 -700 {lab=trim1}
C {lab_pin.sym} 860 -700 0 1 {name=l30 sig_type=std_logic lab=trimb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 1 {name=MNTD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -500 0 0 {name=l31 sig_type=std_logic lab=vbp}
N 840 -530 840 -600 {lab=vdd}
N 840 -500 910 -500 {lab=vdd}
N 910 -500 910 -600 {lab=vdd}
N 840 -470 840 -440 {lab=pu1}
N 720 -440 840 -440 {lab=pu1}
N 840 -440 920 -440 {lab=pu1}
N 720 -440 720 -410 {lab=pu1}
N 920 -440 920 -410 {lab=pu1}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -500 0 0 {name=MPU1 l=2u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -380 0 0 {name=l32 sig_type=std_logic lab=trimb1}
N 720 -380 740 -380 {lab=vdd}
C {lab_pin.sym} 740 -380 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=MPT1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -380 0 1 {name=l34 sig_type=std_logic lab=trim1}
N 920 -380 900 -380 {lab=vdd}
C {lab_pin.sym} 900 -380 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 720 -350 720 -290 {lab=pup}
N 920 -350 920 -320 {lab=vfine_ref}
C {lab_pin.sym} 920 -320 0 1 {name=l36 sig_type=std_logic lab=vfine_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 0 {name=MNDC1 l=2u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -40 0 0 {name=l37 sig_type=std_logic lab=trim1}
N 720 -40 740 -40 {lab=vss}
C {lab_pin.sym} 740 -40 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MND1 l=2u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -40 0 1 {name=l39 sig_type=std_logic lab=trimb1}
N 920 -40 900 -40 {lab=vss}
C {lab_pin.sym} 900 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
N 720 -70 720 -150 {lab=ndn}
N 920 -70 920 -100 {lab=vfine_ref}
C {lab_pin.sym} 920 -100 0 1 {name=l41 sig_type=std_logic lab=vfine_ref}
N 720 -10 720 20 {lab=nc1}
N 920 -10 920 20 {lab=nc1}
N 720 20 840 20 {lab=nc1}
N 840 20 920 20 {lab=nc1}
N 840 20 840 50 {lab=nc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MNT1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 80 0 0 {name=l42 sig_type=std_logic lab=ibias}
N 840 80 910 80 {lab=vss}
N 910 80 910 200 {lab=vss}
N 840 110 840 170 {lab=nd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -380 0 1 {name=MPTD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 200 0 0 {name=l43 sig_type=std_logic lab=vbn}
N 840 200 910 200 {lab=vss}
N 910 200 910 300 {lab=vss}
N 840 230 840 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 1 {name=MNTD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -700 1220 -700 {lab=trim2}
C {lab_pin.sym} 1300 -700 0 1 {name=l50 sig_type=std_logic lab=trimb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -500 0 0 {name=MPU2 l=2u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -500 0 0 {name=l51 sig_type=std_logic lab=vbp}
N 1280 -530 1280 -600 {lab=vdd}
N 1280 -500 1350 -500 {lab=vdd}
N 1350 -500 1350 -600 {lab=vdd}
N 1280 -470 1280 -440 {lab=pu2}
N 1160 -440 1280 -440 {lab=pu2}
N 1280 -440 1360 -440 {lab=pu2}
N 1160 -440 1160 -410 {lab=pu2}
N 1360 -440 1360 -410 {lab=pu2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -380 0 0 {name=MPT2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 0 {name=l52 sig_type=std_logic lab=trimb2}
N 1160 -380 1180 -380 {lab=vdd}
C {lab_pin.sym} 1180 -380 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 80 0 0 {name=MNDC2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -380 0 1 {name=l54 sig_type=std_logic lab=trim2}
N 1360 -380 1340 -380 {lab=vdd}
C {lab_pin.sym} 1340 -380 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 1160 -350 1160 -290 {lab=pup}
N 1360 -350 1360 -320 {lab=vfine_ref}
C {lab_pin.sym} 1360 -320 0 1 {name=l56 sig_type=std_logic lab=vfine_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MND2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -40 0 0 {name=l57 sig_type=std_logic lab=trim2}
N 1160 -40 1180 -40 {lab=vss}
C {lab_pin.sym} 1180 -40 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -40 0 0 {name=MNT2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -40 0 1 {name=l59 sig_type=std_logic lab=trimb2}
N 1360 -40 1340 -40 {lab=vss}
C {lab_pin.sym} 1340 -40 0 0 {name=l60 sig_type=std_logic lab=vss}
N 1160 -70 1160 -150 {lab=ndn}
N 1360 -70 1360 -100 {lab=vfine_ref}
C {lab_pin.sym} 1360 -100 0 1 {name=l61 sig_type=std_logic lab=vfine_ref}
N 1160 -10 1160 20 {lab=nc2}
N 1360 -10 1360 20 {lab=nc2}
N 1160 20 1280 20 {lab=nc2}
N 1280 20 1360 20 {lab=nc2}
N 1280 20 1280 50 {lab=nc2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -380 0 1 {name=MPTD2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 80 0 0 {name=l62 sig_type=std_logic lab=ibias}
N 1280 80 1350 80 {lab=vss}
N 1350 80 1350 200 {lab=vss}
N 1280 110 1280 170 {lab=nd2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -40 0 1 {name=MNTD2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l63 sig_type=std_logic lab=vbn}
N 1280 200 1350 200 {lab=vss}
N 1350 200 1350 300 {lab=vss}
N 1280 230 1280 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MPU3 l=2u w=4u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
N 1560 -700 1660 -700 {lab=trim3}
C {lab_pin.sym} 1740 -700 0 1 {name=l70 sig_type=std_logic lab=trimb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -380 0 0 {name=MPT3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -500 0 0 {name=l71 sig_type=std_logic lab=vbp}
N 1720 -530 1720 -600 {lab=vdd}
N 1720 -500 1790 -500 {lab=vdd}
N 1790 -500 1790 -600 {lab=vdd}
N 1720 -470 1720 -440 {lab=pu3}
N 1600 -440 1720 -440 {lab=pu3}
N 1720 -440 1800 -440 {lab=pu3}
N 1600 -440 1600 -410 {lab=pu3}
N 1800 -440 1800 -410 {lab=pu3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=MNDC3 l=2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -380 0 0 {name=l72 sig_type=std_logic lab=trimb3}
N 1600 -380 1620 -380 {lab=vdd}
C {lab_pin.sym} 1620 -380 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MND3 l=2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -380 0 1 {name=l74 sig_type=std_logic lab=trim3}
N 1800 -380 1780 -380 {lab=vdd}
C {lab_pin.sym} 1780 -380 0 0 {name=l75 sig_type=std_logic lab=vdd}
N 1600 -350 1600 -290 {lab=pup}
N 1800 -350 1800 -320 {lab=vfine_ref}
C {lab_pin.sym} 1800 -320 0 1 {name=l76 sig_type=std_logic lab=vfine_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -40 0 0 {name=MNT3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -40 0 0 {name=l77 sig_type=std_logic lab=trim3}
N 1600 -40 1620 -40 {lab=vss}
C {lab_pin.sym} 1620 -40 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -380 0 1 {name=MPTD3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -40 0 1 {name=l79 sig_type=std_logic lab=trimb3}
N 1800 -40 1780 -40 {lab=vss}
C {lab_pin.sym} 1780 -40 0 0 {name=l80 sig_type=std_logic lab=vss}
N 1600 -70 1600 -150 {lab=ndn}
N 1800 -70 1800 -100 {lab=vfine_ref}
C {lab_pin.sym} 1800 -100 0 1 {name=l81 sig_type=std_logic lab=vfine_ref}
N 1600 -10 1600 20 {lab=nc3}
N 1800 -10 1800 20 {lab=nc3}
N 1600 20 1720 20 {lab=nc3}
N 1720 20 1800 20 {lab=nc3}
N 1720 20 1720 50 {lab=nc3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -40 0 1 {name=MNTD3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 80 0 0 {name=l82 sig_type=std_logic lab=ibias}
N 1720 80 1790 80 {lab=vss}
N 1790 80 1790 200 {lab=vss}
N 1720 110 1720 170 {lab=nd3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -500 0 0 {name=MPU4 l=2u w=4u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l83 sig_type=std_logic lab=vbn}
N 1720 200 1790 200 {lab=vss}
N 1790 200 1790 300 {lab=vss}
N 1720 230 1720 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -380 0 0 {name=MPT4 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -700 2100 -700 {lab=trim4}
C {lab_pin.sym} 2180 -700 0 1 {name=l90 sig_type=std_logic lab=trimb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 80 0 0 {name=MNDC4 l=2u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -500 0 0 {name=l91 sig_type=std_logic lab=vbp}
N 2160 -530 2160 -600 {lab=vdd}
N 2160 -500 2230 -500 {lab=vdd}
N 2230 -500 2230 -600 {lab=vdd}
N 2160 -470 2160 -440 {lab=pu4}
N 2040 -440 2160 -440 {lab=pu4}
N 2160 -440 2240 -440 {lab=pu4}
N 2040 -440 2040 -410 {lab=pu4}
N 2240 -440 2240 -410 {lab=pu4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 200 0 0 {name=MND4 l=2u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -380 0 0 {name=l92 sig_type=std_logic lab=trimb4}
N 2040 -380 2060 -380 {lab=vdd}
C {lab_pin.sym} 2060 -380 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -40 0 0 {name=MNT4 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -380 0 1 {name=l94 sig_type=std_logic lab=trim4}
N 2240 -380 2220 -380 {lab=vdd}
C {lab_pin.sym} 2220 -380 0 0 {name=l95 sig_type=std_logic lab=vdd}
N 2040 -350 2040 -290 {lab=pup}
N 2240 -350 2240 -320 {lab=vfine_ref}
C {lab_pin.sym} 2240 -320 0 1 {name=l96 sig_type=std_logic lab=vfine_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -380 0 1 {name=MPTD4 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -40 0 0 {name=l97 sig_type=std_logic lab=trim4}
N 2040 -40 2060 -40 {lab=vss}
C {lab_pin.sym} 2060 -40 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -40 0 1 {name=MNTD4 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -40 0 1 {name=l99 sig_type=std_logic lab=trimb4}
N 2240 -40 2220 -40 {lab=vss}
C {lab_pin.sym} 2220 -40 0 0 {name=l100 sig_type=std_logic lab=vss}
N 2040 -70 2040 -150 {lab=ndn}
N 2240 -70 2240 -100 {lab=vfine_ref}
C {lab_pin.sym} 2240 -100 0 1 {name=l101 sig_type=std_logic lab=vfine_ref}
N 2040 -10 2040 20 {lab=nc4}
N 2240 -10 2240 20 {lab=nc4}
N 2040 20 2160 20 {lab=nc4}
N 2160 20 2240 20 {lab=nc4}
N 2160 20 2160 50 {lab=nc4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 1180 0 0 {name=xmode1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2120 80 0 0 {name=l102 sig_type=std_logic lab=ibias}
N 2160 80 2230 80 {lab=vss}
N 2230 80 2230 200 {lab=vss}
N 2160 110 2160 170 {lab=nd4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 1380 0 0 {name=xmode0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2120 200 0 0 {name=l103 sig_type=std_logic lab=vbn}
N 2160 200 2230 200 {lab=vss}
N 2230 200 2230 300 {lab=vss}
N 2160 230 2160 300 {lab=vss}
T {current steering, idle current goes to vfine_ref} 2450 -470 0 0 0.25 0.25 {}
N 2040 -290 2400 -290 {lab=pup}
N 2400 -290 2600 -290 {lab=pup}
N 2600 -290 2630 -290 {lab=pup}
N 2630 -290 2790 -290 {lab=pup}
N 2790 -290 2820 -290 {lab=pup}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -400 1120 0 0 {name=xenable VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2400 -230 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -400 1320 0 0 {name=xforce VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 -230 0 0 {name=l111 sig_type=std_logic lab=sw_up}
T {dump keeps pup near vfine} 2450 -340 0 0 0.2 0.2 {}
N 2600 -290 2600 -260 {lab=pup}
N 2600 -230 2630 -230 {lab=pup}
N 2630 -230 2630 -290 {lab=pup}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1120 0 0 {name=xenableb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2860 -230 0 1 {name=l112 sig_type=std_logic lab=sw_upb}
T {own well on pup, no body effect} 2720 -340 0 0 0.2 0.2 {}
N 2820 -290 2820 -260 {lab=pup}
N 2820 -230 2790 -230 {lab=pup}
N 2790 -230 2790 -290 {lab=pup}
N 2600 -200 2600 -120 {lab=vfine_ref}
N 2600 -120 2600 -70 {lab=vfine_ref}
C {lab_pin.sym} 2600 -120 0 0 {name=l113 sig_type=std_logic lab=vfine_ref}
N 2820 -200 2820 -170 {lab=vfine}
N 2820 -170 2960 -170 {lab=vfine}
N 2960 -170 3120 -170 {lab=vfine}
N 3120 -170 3120 -200 {lab=vfine}
N 2960 -170 2960 -280 {lab=vfine}
N 2960 -280 3120 -280 {lab=vfine}
N 3120 -280 3120 -260 {lab=vfine}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 1320 0 0 {name=xforceb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3080 -230 0 0 {name=l114 sig_type=std_logic lab=sw_up}
N 3120 -230 3150 -230 {lab=vdd}
C {lab_pin.sym} 3150 -230 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {half-size dummy cancels feedthrough} 2980 -370 0 0 0.2 0.2 {}
N 2040 -150 2400 -150 {lab=ndn}
N 2400 -150 2460 -150 {lab=ndn}
N 2460 -150 2460 30 {lab=ndn}
N 2460 30 2600 30 {lab=ndn}
N 2600 30 2600 -10 {lab=ndn}
N 2600 30 2820 30 {lab=ndn}
N 2820 30 2820 -10 {lab=ndn}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} -600 480 0 0 {name=xupd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2400 -90 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -600 640 0 0 {name=xupm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 -40 0 0 {name=l117 sig_type=std_logic lab=sw_dnb}
N 2600 -40 2620 -40 {lab=vss}
C {lab_pin.sym} 2620 -40 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} -600 800 0 0 {name=xdnm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2860 -40 0 1 {name=l119 sig_type=std_logic lab=sw_dn}
N 2820 -40 2800 -40 {lab=vss}
C {lab_pin.sym} 2800 -40 0 0 {name=l120 sig_type=std_logic lab=vss}
T {30 mV at 200 uA} 2700 45 0 0 0.2 0.2 {}
N 2820 -170 2820 -100 {lab=vfine}
N 2820 -100 2820 -70 {lab=vfine}
N 2820 -100 2960 -100 {lab=vfine}
N 2960 -100 3120 -100 {lab=vfine}
N 3120 -100 3120 -70 {lab=vfine}
N 3120 -10 3120 10 {lab=vfine}
N 3120 10 2960 10 {lab=vfine}
N 2960 10 2960 -100 {lab=vfine}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -600 960 0 0 {name=xdnd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3080 -40 0 0 {name=l121 sig_type=std_logic lab=sw_dnb}
N 3120 -40 3150 -40 {lab=vss}
C {lab_pin.sym} 3150 -40 0 1 {name=l122 sig_type=std_logic lab=vss}
T {half-size dummy} 3000 40 0 0 0.2 0.2 {}
T {ripple filter} 3250 -420 0 0 0.25 0.25 {}
N 3120 -170 3250 -170 {lab=vfine}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 480 0 0 {name=xsw_up VDD=vdd VSS=vss prefix=sg13g2_}
T {3.0 kohm, forced up reaches 0.29 V at trim 31,
in compliance at every corner} 3270 -330 0 0 0.2 0.2 {}
N 3250 -230 3250 -170 {lab=vfine}
N 3250 -290 3250 -340 {lab=vfine_ref}
N 3250 -340 3750 -340 {lab=vfine_ref}
N 3750 -340 3850 -340 {lab=vfine_ref}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 640 0 0 {name=xsw_upb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3750 -280 0 0 {name=l123 sig_type=std_logic lab=vss}
N 3250 -170 3500 -170 {lab=vfine}
N 3500 -170 3500 -130 {lab=vfine}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 800 0 0 {name=xsw_dn VDD=vdd VSS=vss prefix=sg13g2_}
T {2.65 pF, pole 20 MHz with R1} 3520 -40 0 0 0.2 0.2 {}
N 3500 -70 3500 300 {lab=vss}
N 3500 -170 3750 -170 {lab=vfine}
N 3750 -170 3750 -130 {lab=vfine}
N 3750 -170 3850 -170 {lab=vfine}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 960 0 0 {name=xsw_dnb VDD=vdd VSS=vss prefix=sg13g2_}
N 3750 -70 3750 300 {lab=vss}
T {switch drivers} -990 370 0 0 0.25 0.25 {}
N -1000 440 -680 440 {lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -230 0 1 {name=MSU l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 480 0 0 {name=l501 sig_type=std_logic lab=enable}
C {lab_pin.sym} -680 520 0 0 {name=l502 sig_type=std_logic lab=force}
N -520 480 -440 480 {lab=up_dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -230 0 0 {name=MSUD l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -360 480 -280 480 {lab=sw_up}
N -280 480 -200 480 {lab=sw_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -230 0 0 {name=MDU l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 540 0 0 {name=l503 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 480 0 1 {name=l504 sig_type=std_logic lab=sw_up}
T {one gate and one inverter on every path} -120 470 0 0 0.2 0.2 {}
N -1000 600 -680 600 {lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -40 0 1 {name=MSD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 640 0 0 {name=l505 sig_type=std_logic lab=enableb}
C {lab_pin.sym} -680 680 0 0 {name=l506 sig_type=std_logic lab=forceb}
N -520 640 -440 640 {lab=up_main}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -40 0 0 {name=MSDD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -360 640 -280 640 {lab=sw_upb}
N -280 640 -200 640 {lab=sw_upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -40 0 0 {name=MDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 700 0 0 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 640 0 1 {name=l508 sig_type=std_logic lab=sw_upb}
N -1000 760 -680 760 {lab=dn}
C {sg13g2_pr/rppd.sym} 3250 -260 0 0 {name=R1 w=2u l=22.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 800 0 0 {name=l509 sig_type=std_logic lab=enable}
C {lab_pin.sym} -680 840 0 0 {name=l510 sig_type=std_logic lab=vss}
N -520 800 -440 800 {lab=dn_main}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=C3 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
N -360 800 -280 800 {lab=sw_dn}
N -280 800 -200 800 {lab=sw_dn}
C {capa.sym} 3750 -100 0 0 {name=cw_vfine m=1 value=15f}
C {lab_pin.sym} -280 860 0 0 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 800 0 1 {name=l512 sig_type=std_logic lab=sw_dn}
N -1000 920 -680 920 {lab=dnb}
C {capa.sym} 3750 -310 0 0 {name=cw_vfine_ref m=1 value=15f}
C {lab_pin.sym} -680 960 0 0 {name=l513 sig_type=std_logic lab=enableb}
C {lab_pin.sym} -680 1000 0 0 {name=l514 sig_type=std_logic lab=vdd}
N -520 960 -440 960 {lab=dn_dump}
C {capa.sym} 2400 -260 0 0 {name=cw_pup m=1 value=3f}
N -360 960 -280 960 {lab=sw_dnb}
N -280 960 -200 960 {lab=sw_dnb}
C {capa.sym} 2400 -120 0 0 {name=cw_ndn m=1 value=3f}
C {lab_pin.sym} -280 1020 0 0 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 960 0 1 {name=l516 sig_type=std_logic lab=sw_dnb}
T {down keeps dumping in forced up, so vfine_ref nets zero} -120 950 0 0 0.2 0.2 {}
T {mode decode} -990 1040 0 0 0.25 0.25 {}
N -1000 1100 -800 1100 {lab=mode1}
N -800 1100 -460 1100 {lab=mode1}
N -800 1100 -800 1180 {lab=mode1}
N -800 1180 -740 1180 {lab=mode1}
C {capa.sym} -150 -400 2 0 {name=cw_vbp m=1 value=6f}
C {lab_pin.sym} -660 1180 0 1 {name=l517 sig_type=std_logic lab=mode1b}
C {capa.sym} -860 -130 0 0 {name=cw_ibias m=1 value=6f}
C {lab_pin.sym} -460 1140 0 0 {name=l518 sig_type=std_logic lab=mode0b}
N -340 1120 -260 1120 {lab=enable}
N -260 1120 -200 1120 {lab=enable}
C {lab_pin.sym} -260 1120 0 0 {name=l519 sig_type=std_logic lab=enable}
C {capa.sym} -280 510 0 0 {name=cw_sw_up m=1 value=3f}
C {lab_pin.sym} -120 1120 0 1 {name=l520 sig_type=std_logic lab=enableb}
N -1000 1300 -800 1300 {lab=mode0}
N -800 1300 -460 1300 {lab=mode0}
N -800 1300 -800 1380 {lab=mode0}
N -800 1380 -740 1380 {lab=mode0}
C {capa.sym} -280 670 0 0 {name=cw_sw_upb m=1 value=3f}
C {lab_pin.sym} -660 1380 0 1 {name=l521 sig_type=std_logic lab=mode0b}
C {capa.sym} -280 830 0 0 {name=cw_sw_dn m=1 value=3f}
C {lab_pin.sym} -460 1340 0 0 {name=l522 sig_type=std_logic lab=mode1b}
N -340 1320 -260 1320 {lab=force}
N -260 1320 -200 1320 {lab=force}
C {lab_pin.sym} -260 1320 0 0 {name=l523 sig_type=std_logic lab=force}
C {capa.sym} -280 990 0 0 {name=cw_sw_dnb m=1 value=3f}
C {lab_pin.sym} -120 1320 0 1 {name=l524 sig_type=std_logic lab=forceb}
