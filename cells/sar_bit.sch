v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two precharged rails per bit, hb falls when vinp is above vinn and lb when it is below} -400 -400 0 0 0.3 0.3 {}
T {arm sits in the middle of the stack and the other rail at the bottom, so the device on the other
rail never sees its source move when arm switches. With arm at the bottom the other rail dipped
90 mV as keep rose and offset the msb compare.} -400 -360 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=high}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=low}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=arm}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=keep}
C {opin.sym} -300 -200 0 0 {name=p5 lab=hb}
C {opin.sym} -300 -160 0 0 {name=p6 lab=lb}
C {opin.sym} -300 -120 0 0 {name=p7 lab=h}
C {opin.sym} -300 -80 0 0 {name=p8 lab=l}
C {iopin.sym} -400 -20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=keep}
C {lab_pin.sym} 20 -220 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -250 0 0 {name=l3 lab=vdd}
T {precharge 2 um, holds the cdac driver gates firm while the tvc integrates} -160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MKH l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -220 0 0 {name=l4 lab=h}
C {lab_pin.sym} 180 -220 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -250 0 1 {name=l6 lab=vdd}
T {keeper, weak against the stack} 190 -280 0 0 0.2 0.2 {}
N 20 -190 20 -160 {lab=hb}
N 20 -160 180 -160 {lab=hb}
N 180 -160 180 -190 {lab=hb}
N 180 -160 260 -160 {lab=hb}
N 20 -160 20 -130 {lab=hb}
N 180 -160 180 -130 {lab=hb}
C {lab_pin.sym} 260 -160 0 1 {name=l7 lab=hb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNH1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=high}
C {lab_pin.sym} 20 -100 0 1 {name=l9 lab=vss}
T {stack 2.5 um, sets the rail inside one decision pulse} -270 -60 0 0 0.2 0.2 {}
N 20 -70 20 -50 {lab=sh1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNH2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -20 0 0 {name=l10 lab=arm}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=vss}
N 20 10 20 30 {lab=sh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNH3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l12 lab=lb}
C {lab_pin.sym} 20 60 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l14 lab=vss}
T {cut once lb falls, so the rails exclude each other} -270 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=MHH l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -100 0 0 {name=l15 lab=h}
C {lab_pin.sym} 180 -100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 180 -70 0 1 {name=l17 lab=vss}
T {hold, finishes a rail the pulse only started} 190 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -160 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -160 0 1 {name=l18 lab=h}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MPL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -220 0 0 {name=l19 lab=keep}
C {lab_pin.sym} 620 -220 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 -250 0 0 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -220 0 0 {name=MKL l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -220 0 0 {name=l22 lab=l}
C {lab_pin.sym} 780 -220 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 780 -250 0 1 {name=l24 lab=vdd}
N 620 -190 620 -160 {lab=lb}
N 620 -160 780 -160 {lab=lb}
N 780 -160 780 -190 {lab=lb}
N 780 -160 860 -160 {lab=lb}
N 620 -160 620 -130 {lab=lb}
N 780 -160 780 -130 {lab=lb}
C {lab_pin.sym} 860 -160 0 1 {name=l25 lab=lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNL1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=low}
C {lab_pin.sym} 620 -100 0 1 {name=l27 lab=vss}
N 620 -70 620 -50 {lab=sl1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=MNL2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -20 0 0 {name=l28 lab=arm}
C {lab_pin.sym} 620 -20 0 1 {name=l29 lab=vss}
N 620 10 620 30 {lab=sl2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNL3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l30 lab=hb}
C {lab_pin.sym} 620 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=MHL l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -100 0 0 {name=l33 lab=l}
C {lab_pin.sym} 780 -100 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 780 -70 0 1 {name=l35 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -160 0 0 {name=xl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 -160 0 1 {name=l36 lab=l}
