v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=done}
C {opin.sym} -300 -560 0 0 {name=p7 lab=sample}
C {opin.sym} -300 -520 0 0 {name=p8 lab=vinp}
C {opin.sym} -300 -480 0 0 {name=p9 lab=vinn}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -260 0 1 {name=p11 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p12 lab=vss}
T {bias, 20 uA in, self-cascoded reference for both sources} -60 -640 0 0 0.3 0.3 {}
N -100 -500 220 -500 {lab=vdd}
N 220 -500 260 -500 {lab=vdd}
N 260 -500 420 -500 {lab=vdd}
N 420 -500 460 -500 {lab=vdd}
C {lab_pin.sym} -100 -500 0 0 {name=l1 lab=vdd}
N -100 -60 20 -60 {lab=vss}
N 20 -60 220 -60 {lab=vss}
N 220 -60 420 -60 {lab=vss}
C {lab_pin.sym} -100 -60 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA diode, strong inversion for a flat mirror} -160 -110 0 0 0.2 0.2 {}
N 20 -190 20 -240 {lab=ibias}
N -40 -240 20 -240 {lab=ibias}
N -40 -240 -40 -160 {lab=ibias}
N -40 -160 -20 -160 {lab=ibias}
C {lab_pin.sym} -40 -240 0 0 {name=l3 lab=ibias}
N 20 -160 40 -160 {lab=vss}
C {lab_pin.sym} 40 -160 0 1 {name=l4 lab=vss}
N 20 -130 20 -60 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -420 0 0 {name=l5 lab=pbias}
T {reference, 1:10 to each source} 40 -470 0 0 0.2 0.2 {}
N 220 -500 220 -450 {lab=vdd}
N 220 -420 260 -420 {lab=vdd}
N 260 -420 260 -500 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MB2C l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -320 0 0 {name=l6 lab=pcas}
T {cascoded, holds its drain where the sources sit} 40 -290 0 0 0.2 0.2 {}
N 220 -390 220 -350 {lab=xref}
N 220 -320 260 -320 {lab=vdd}
N 260 -320 260 -420 {lab=vdd}
N 220 -290 220 -240 {lab=pbias}
N 220 -240 220 -190 {lab=pbias}
C {lab_pin.sym} 220 -240 0 1 {name=l7 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l8 lab=ibias}
N 220 -160 240 -160 {lab=vss}
C {lab_pin.sym} 240 -160 0 1 {name=l9 lab=vss}
N 220 -130 220 -60 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=MB3 l=1.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode bias, sources 0.3 V from vdd} 480 -450 0 0 0.2 0.2 {}
N 420 -500 420 -450 {lab=vdd}
N 420 -420 460 -420 {lab=vdd}
N 460 -420 460 -500 {lab=vdd}
N 420 -390 420 -370 {lab=pcas}
N 380 -420 360 -420 {lab=pcas}
N 360 -420 360 -370 {lab=pcas}
N 360 -370 420 -370 {lab=pcas}
N 420 -370 420 -240 {lab=pcas}
N 420 -240 420 -190 {lab=pcas}
C {lab_pin.sym} 420 -240 0 1 {name=l10 lab=pcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l11 lab=ibias}
N 420 -160 440 -160 {lab=vss}
C {lab_pin.sym} 440 -160 0 1 {name=l12 lab=vss}
N 420 -130 420 -60 {lab=vss}
T {integrating sides: vinp takes up.dnb, vinn takes dn.upb} 780 -640 0 0 0.3 0.3 {}
C {tvc_side.sym} 900 -380 0 0 {name=xsidep}
C {lab_pin.sym} 800 -460 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 800 -440 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 800 -420 0 0 {name=l15 lab=up}
C {lab_pin.sym} 800 -400 0 0 {name=l16 lab=upb}
C {lab_pin.sym} 800 -380 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 800 -360 0 0 {name=l18 lab=dnb}
C {lab_pin.sym} 800 -320 0 0 {name=l19 lab=track}
C {lab_pin.sym} 800 -300 0 0 {name=l20 lab=reset}
C {lab_pin.sym} 1000 -380 0 1 {name=l21 lab=vinp}
C {lab_pin.sym} 900 -500 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 900 -260 0 0 {name=l23 lab=vss}
C {tvc_side.sym} 900 -80 0 0 {name=xsiden}
C {lab_pin.sym} 800 -160 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 800 -140 0 0 {name=l25 lab=pcas}
C {lab_pin.sym} 800 -120 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 800 -100 0 0 {name=l27 lab=dnb}
C {lab_pin.sym} 800 -80 0 0 {name=l28 lab=up}
C {lab_pin.sym} 800 -60 0 0 {name=l29 lab=upb}
C {lab_pin.sym} 800 -20 0 0 {name=l30 lab=track}
C {lab_pin.sym} 800 0 0 0 {name=l31 lab=reset}
C {lab_pin.sym} 1000 -80 0 1 {name=l32 lab=vinn}
C {lab_pin.sym} 900 -200 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l34 lab=vss}
T {timing, every edge from the rising edge of ref: sample about 1.0 ns after ref, cleared by done;
reset from done until the reset timer runs out, and again once sample has stayed low for about 20 ns,
so at dc and with ref stopped the nodes are held at vss} -100 220 0 0 0.3 0.3 {}
N -100 400 20 400 {lab=vdd}
N 20 400 50 400 {lab=vdd}
N 50 400 320 400 {lab=vdd}
N 320 400 350 400 {lab=vdd}
N 350 400 470 400 {lab=vdd}
N 470 400 500 400 {lab=vdd}
N 500 400 600 400 {lab=vdd}
N 600 400 1020 400 {lab=vdd}
N 1020 400 1050 400 {lab=vdd}
N 1050 400 1170 400 {lab=vdd}
N 1170 400 1320 400 {lab=vdd}
N 1320 400 1520 400 {lab=vdd}
N 1520 400 1720 400 {lab=vdd}
N 1720 400 2020 400 {lab=vdd}
N 2020 400 2320 400 {lab=vdd}
N 2320 400 2720 400 {lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=l35 lab=vdd}
N -100 900 20 900 {lab=vss}
N 20 900 120 900 {lab=vss}
N 120 900 320 900 {lab=vss}
N 320 900 470 900 {lab=vss}
N 470 900 600 900 {lab=vss}
N 600 900 1020 900 {lab=vss}
N 1020 900 1170 900 {lab=vss}
N 1170 900 1320 900 {lab=vss}
N 1320 900 1520 900 {lab=vss}
N 1520 900 1720 900 {lab=vss}
N 1720 900 1820 900 {lab=vss}
N 1820 900 2020 900 {lab=vss}
N 2020 900 2120 900 {lab=vss}
N 2120 900 2320 900 {lab=vss}
N 2320 900 2470 900 {lab=vss}
N 2470 900 2720 900 {lab=vss}
N 2720 900 2870 900 {lab=vss}
C {lab_pin.sym} -100 900 0 0 {name=l36 lab=vss}
T {sample delay} -60 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MD1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MD2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.55 um pair loads ref like the pfd's dummy on fb, so ref and fb edges arrive together} -360 440 0 0 0.2 0.2 {}
N -20 480 -60 480 {lab=ref}
N -60 480 -60 530 {lab=ref}
N -60 530 -60 580 {lab=ref}
N -60 580 -20 580 {lab=ref}
C {lab_pin.sym} -60 530 0 0 {name=l37 lab=ref}
N 20 400 20 450 {lab=vdd}
N 20 480 50 480 {lab=vdd}
N 50 480 50 400 {lab=vdd}
N 20 510 20 530 {lab=x}
N 20 530 20 550 {lab=x}
N 20 530 120 530 {lab=x}
N 120 530 120 590 {lab=x}
C {lab_pin.sym} 120 530 0 1 {name=l38 lab=x}
N 20 580 40 580 {lab=vss}
C {lab_pin.sym} 40 580 0 1 {name=l39 lab=vss}
N 20 610 20 650 {lab=xr}
C {sg13g2_pr/rppd.sym} 20 680 0 0 {name=RD w=0.5e-6 l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
T {13 kOhm with x gives 1.0 ns to sample at tt, 1.35 ns at ss} -240 700 0 0 0.2 0.2 {}
N 20 710 20 900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 620 0 0 {name=CD l=3.5u w=3.5u m=1 model=cap_cmim spiceprefix=X}
N 120 650 120 900 {lab=vss}
T {arm} 280 320 0 0 0.25 0.25 {}
T {set while ref is low and no conversion runs, so a late
done cannot let the same ref edge start a second conversion} 280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 480 0 0 {name=l40 lab=track}
N 320 400 320 450 {lab=vdd}
N 320 480 350 480 {lab=vdd}
N 350 480 350 400 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 480 0 0 {name=MAK1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 480 0 0 {name=l41 lab=arbn}
N 470 400 470 450 {lab=vdd}
N 470 480 500 480 {lab=vdd}
N 500 480 500 400 {lab=vdd}
N 320 510 320 540 {lab=arb}
N 320 540 320 570 {lab=arb}
N 470 510 470 540 {lab=arb}
N 320 540 470 540 {lab=arb}
C {lab_pin.sym} 320 540 0 0 {name=l42 lab=arb}
N 470 540 470 570 {lab=arb}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MAK2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 600 0 0 {name=l97 lab=arbn}
N 470 600 490 600 {lab=vss}
C {lab_pin.sym} 490 600 0 1 {name=l98 lab=vss}
N 470 630 470 900 {lab=vss}
T {keeper, 0.3 / 1 um, holds arb low from the
fall of x until track falls, then high until
ref falls; MA3 and the MA1, MA2 stack
overpower it. No pull-up may race MS1 here,
because below Vthn + |Vthp| MA1 lets go of
arb before MS1 turns on} 640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 480 0 0 {name=MAI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 400 600 450 {lab=vdd}
N 600 480 620 480 {lab=vdd}
C {lab_pin.sym} 620 480 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 600 0 0 {name=MAI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 600 620 600 {lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l100 lab=vss}
N 600 630 600 900 {lab=vss}
N 470 540 540 540 {lab=arb}
N 540 480 540 540 {lab=arb}
N 540 540 540 600 {lab=arb}
N 540 480 560 480 {lab=arb}
N 540 600 560 600 {lab=arb}
N 600 510 600 540 {lab=arbn}
N 600 540 600 570 {lab=arbn}
C {lab_pin.sym} 600 540 0 1 {name=l101 lab=arbn}
T {0.3 um inverter for the keeper} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l43 lab=x}
N 320 600 340 600 {lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l44 lab=vss}
N 320 630 320 670 {lab=as}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l45 lab=track}
N 320 700 340 700 {lab=vss}
C {lab_pin.sym} 340 700 0 1 {name=l46 lab=vss}
N 320 730 320 900 {lab=vss}
T {sample latch} 980 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l47 lab=x}
N 1020 400 1020 450 {lab=vdd}
N 1020 480 1050 480 {lab=vdd}
N 1050 480 1050 400 {lab=vdd}
N 1020 510 1020 550 {lab=ss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 580 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 580 0 0 {name=l48 lab=arb}
C {lab_pin.sym} 1040 580 0 1 {name=l49 lab=vdd}
N 1020 580 1040 580 {lab=vdd}
T {2 um stack sets sq once x falls, while arb still holds} 840 620 0 0 0.2 0.2 {}
N 1020 610 1020 650 {lab=sq}
N 1020 650 1020 690 {lab=sq}
N 1020 650 1170 650 {lab=sq}
C {lab_pin.sym} 1020 650 0 0 {name=l96 lab=sq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 720 0 0 {name=l50 lab=done}
N 1020 720 1040 720 {lab=vss}
C {lab_pin.sym} 1040 720 0 1 {name=l51 lab=vss}
N 1020 750 1020 900 {lab=vss}
T {done clears sq} 860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 580 0 0 {name=MK1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 580 0 0 {name=l52 lab=track}
N 1170 400 1170 550 {lab=vdd}
N 1170 580 1190 580 {lab=vdd}
C {lab_pin.sym} 1190 580 0 1 {name=l53 lab=vdd}
N 1170 610 1170 650 {lab=sq}
N 1170 650 1170 690 {lab=sq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 720 0 0 {name=MK2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 720 0 0 {name=l54 lab=track}
N 1170 720 1190 720 {lab=vss}
C {lab_pin.sym} 1190 720 0 1 {name=l55 lab=vss}
N 1170 750 1170 900 {lab=vss}
T {keeper, 0.3 / 1 um, weak against both} 1180 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MT1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=MT2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track drives both 4 um bottom plates} 1280 450 0 0 0.2 0.2 {}
N 1280 520 1260 520 {lab=sq}
N 1260 520 1260 580 {lab=sq}
N 1260 580 1260 640 {lab=sq}
N 1260 640 1280 640 {lab=sq}
C {lab_pin.sym} 1260 580 0 0 {name=l56 lab=sq}
N 1320 400 1320 490 {lab=vdd}
N 1320 520 1340 520 {lab=vdd}
C {lab_pin.sym} 1340 520 0 1 {name=l57 lab=vdd}
N 1320 550 1320 580 {lab=track}
N 1320 580 1320 610 {lab=track}
C {lab_pin.sym} 1320 580 0 1 {name=l58 lab=track}
N 1320 640 1340 640 {lab=vss}
C {lab_pin.sym} 1340 640 0 1 {name=l59 lab=vss}
N 1320 670 1320 900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MO1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sample drives the sar, rises one gate after the bottom plates open} 1480 450 0 0 0.2 0.2 {}
N 1480 520 1460 520 {lab=track}
N 1460 520 1460 580 {lab=track}
N 1460 580 1460 640 {lab=track}
N 1460 640 1480 640 {lab=track}
C {lab_pin.sym} 1460 580 0 0 {name=l60 lab=track}
N 1520 400 1520 490 {lab=vdd}
N 1520 520 1540 520 {lab=vdd}
C {lab_pin.sym} 1540 520 0 1 {name=l61 lab=vdd}
N 1520 550 1520 580 {lab=sample}
N 1520 580 1520 610 {lab=sample}
C {lab_pin.sym} 1520 580 0 1 {name=l62 lab=sample}
N 1520 640 1540 640 {lab=vss}
C {lab_pin.sym} 1540 640 0 1 {name=l63 lab=vss}
N 1520 670 1520 900 {lab=vss}
T {reset timer} 1680 320 0 0 0.25 0.25 {}
T {hold is charged during the conversion and runs down through 25 kOhm after done:
1.5 ns of reset at tt, 2.0 ns at ss (ends by 6.8 ns), 1.15 ns at ff} 1680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 520 1660 520 {lab=track}
N 1660 520 1660 580 {lab=track}
N 1660 580 1660 640 {lab=track}
N 1660 640 1680 640 {lab=track}
C {lab_pin.sym} 1660 580 0 0 {name=l64 lab=track}
N 1720 400 1720 490 {lab=vdd}
N 1720 520 1740 520 {lab=vdd}
C {lab_pin.sym} 1740 520 0 1 {name=l65 lab=vdd}
N 1720 550 1720 580 {lab=hold}
N 1720 580 1720 610 {lab=hold}
N 1720 580 1820 580 {lab=hold}
N 1820 580 1820 610 {lab=hold}
C {lab_pin.sym} 1820 580 0 1 {name=l66 lab=hold}
N 1720 640 1740 640 {lab=vss}
C {lab_pin.sym} 1740 640 0 1 {name=l67 lab=vss}
N 1720 670 1720 710 {lab=hr}
C {sg13g2_pr/rppd.sym} 1720 740 0 0 {name=RH w=0.5e-6 l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1720 770 1720 900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 640 0 0 {name=CH l=5u w=5u m=1 model=cap_cmim spiceprefix=X}
N 1820 670 1820 900 {lab=vss}
T {stop timer} 1980 320 0 0 0.25 0.25 {}
T {cleared by every sample, reaches the gate threshold
about 20 ns after the last one (10 ns at ff)} 1980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MQ1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 520 1960 520 {lab=sample}
N 1960 520 1960 580 {lab=sample}
N 1960 580 1960 640 {lab=sample}
N 1960 640 1980 640 {lab=sample}
C {lab_pin.sym} 1960 580 0 0 {name=l68 lab=sample}
N 2020 400 2020 490 {lab=vdd}
N 2020 520 2040 520 {lab=vdd}
C {lab_pin.sym} 2040 520 0 1 {name=l69 lab=vdd}
N 2020 550 2020 580 {lab=stopped}
N 2020 580 2020 610 {lab=stopped}
N 2020 580 2120 580 {lab=stopped}
N 2120 580 2120 610 {lab=stopped}
C {lab_pin.sym} 2120 580 0 1 {name=l70 lab=stopped}
N 2020 640 2040 640 {lab=vss}
C {lab_pin.sym} 2040 640 0 1 {name=l71 lab=vss}
N 2020 670 2020 900 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2120 640 0 0 {name=CQ l=6u w=6u m=1 model=cap_cmim spiceprefix=X}
N 2120 670 2120 900 {lab=vss}
T {window, open once hold has run down and until the stop timer fires} 2280 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 480 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 480 0 0 {name=l72 lab=hold}
N 2320 400 2320 450 {lab=vdd}
N 2320 480 2340 480 {lab=vdd}
C {lab_pin.sym} 2340 480 0 1 {name=l73 lab=vdd}
N 2320 510 2320 550 {lab=w1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 580 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 580 0 0 {name=l74 lab=stopped}
N 2320 580 2340 580 {lab=vdd}
C {lab_pin.sym} 2340 580 0 1 {name=l75 lab=vdd}
N 2320 610 2320 650 {lab=window}
N 2320 650 2320 690 {lab=window}
N 2320 650 2470 650 {lab=window}
N 2470 650 2470 690 {lab=window}
C {lab_pin.sym} 2470 650 0 1 {name=l76 lab=window}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 720 0 0 {name=MW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 720 0 0 {name=l77 lab=hold}
N 2320 720 2340 720 {lab=vss}
C {lab_pin.sym} 2340 720 0 1 {name=l78 lab=vss}
N 2320 750 2320 900 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 720 0 0 {name=MW4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 720 0 0 {name=l79 lab=stopped}
N 2470 720 2490 720 {lab=vss}
C {lab_pin.sym} 2490 720 0 1 {name=l80 lab=vss}
N 2470 750 2470 900 {lab=vss}
T {reset, whenever no window is open and no conversion runs} 2680 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 480 0 0 {name=MR1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 480 0 0 {name=l81 lab=sample}
N 2720 400 2720 450 {lab=vdd}
N 2720 480 2740 480 {lab=vdd}
C {lab_pin.sym} 2740 480 0 1 {name=l82 lab=vdd}
N 2720 510 2720 550 {lab=r1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 580 0 0 {name=MR2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 580 0 0 {name=l83 lab=window}
N 2720 580 2740 580 {lab=vdd}
C {lab_pin.sym} 2740 580 0 1 {name=l84 lab=vdd}
T {3 um series pull-up drives both 2 um reset switches} 2760 620 0 0 0.2 0.2 {}
N 2720 610 2720 650 {lab=reset}
N 2720 650 2720 690 {lab=reset}
N 2720 650 2870 650 {lab=reset}
N 2870 650 2870 690 {lab=reset}
C {lab_pin.sym} 2870 650 0 1 {name=l85 lab=reset}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 720 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 720 0 0 {name=l86 lab=sample}
N 2720 720 2740 720 {lab=vss}
C {lab_pin.sym} 2740 720 0 1 {name=l87 lab=vss}
N 2720 750 2720 900 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 720 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 720 0 0 {name=l88 lab=window}
N 2870 720 2890 720 {lab=vss}
C {lab_pin.sym} 2890 720 0 1 {name=l89 lab=vss}
N 2870 750 2870 900 {lab=vss}
T {estimated wire loads, 0.15 fF/um} 1300 -640 0 0 0.3 0.3 {}
C {capa.sym} 1400 -520 0 0 {name=cw_vinp m=1 value=3f}
C {lab_pin.sym} 1400 -550 0 0 {name=l90 lab=vinp}
C {lab_pin.sym} 1400 -490 0 0 {name=l91 lab=vss}
C {capa.sym} 1550 -520 0 0 {name=cw_vinn m=1 value=3f}
C {lab_pin.sym} 1550 -550 0 0 {name=l92 lab=vinn}
C {lab_pin.sym} 1550 -490 0 0 {name=l93 lab=vss}
C {capa.sym} 1700 -520 0 0 {name=cw_sample m=1 value=6f}
C {lab_pin.sym} 1700 -550 0 0 {name=l94 lab=sample}
C {lab_pin.sym} 1700 -490 0 0 {name=l95 lab=vss}
T {20 um to the sar island} 1350 -460 0 0 0.2 0.2 {}
T {40 um to the sar} 1650 -460 0 0 0.2 0.2 {}
