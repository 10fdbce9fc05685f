v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -100 -560 0 0 {name=p2 lab=p2}
C {ipin.sym} -100 -520 0 0 {name=p3 lab=p1}
C {ipin.sym} -100 -480 0 0 {name=p4 lab=p0}
C {ipin.sym} -100 -440 0 0 {name=p5 lab=s}
C {ipin.sym} -100 -400 0 0 {name=p6 lab=rstb}
C {opin.sym} 2280 -260 0 0 {name=p7 lab=mc}
C {opin.sym} 2280 -300 0 0 {name=p8 lab=fb}
C {iopin.sym} -100 -700 0 1 {name=p9 lab=vdd}
C {iopin.sym} -100 -660 0 1 {name=p10 lab=vss}
T {program counter: c counts down from p to 1 and reloads p, the flops hold y = not c} 100 -780 0 0 0.25 0.25 {}
T {reset holds c = 0, so the first count runs 7 to 1 and fb first rises on the seventh clk edge} 100 -750 0 0 0.25 0.25 {}
C {counter_mux.sym} 160 -400 0 0 {name=x1}
C {counter_tspc.sym} 300 -400 0 0 {name=x2}
N 210 -400 240 -400 {lab=da}
C {lab_pin.sym} 110 -420 0 0 {name=l1 lab=y0}
C {lab_pin.sym} 110 -380 0 0 {name=l2 lab=p0}
C {lab_pin.sym} 150 -460 0 0 {name=l3 lab=fb}
C {lab_pin.sym} 170 -460 0 1 {name=l4 lab=tn}
C {lab_pin.sym} 150 -340 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 170 -340 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 -420 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 240 -380 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 300 -460 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -340 0 1 {name=l10 lab=vss}
N 360 -400 400 -400 {lab=y0}
C {lab_pin.sym} 400 -400 0 1 {name=l11 lab=y0}
T {bit 0 toggles, no logic} 120 -520 0 0 0.2 0.2 {}
C {counter_mux.sym} 860 -400 0 0 {name=x3}
C {counter_tspc.sym} 1000 -400 0 0 {name=x4}
N 910 -400 940 -400 {lab=db}
C {lab_pin.sym} 810 -380 0 0 {name=l12 lab=p1}
C {lab_pin.sym} 850 -460 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 870 -460 0 1 {name=l14 lab=tn}
C {lab_pin.sym} 850 -340 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 870 -340 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 940 -420 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 940 -380 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 1000 -460 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 -340 0 1 {name=l20 lab=vss}
N 1060 -400 1100 -400 {lab=y1}
C {lab_pin.sym} 1100 -400 0 1 {name=l21 lab=y1}
T {bit 1 takes xnor(y1, y0)} 820 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -120 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {counter_xor.sym} 700 -200 0 0 {name=x6}
C {lab_pin.sym} 520 -120 0 0 {name=l22 lab=y1}
N 600 -120 620 -120 {lab=y1n}
N 620 -120 620 -180 {lab=y1n}
N 620 -180 640 -180 {lab=y1n}
C {lab_pin.sym} 620 -120 0 1 {name=l23 lab=y1n}
C {lab_pin.sym} 640 -220 0 0 {name=l24 lab=y0}
C {lab_pin.sym} 680 -260 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 700 -260 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 700 -140 0 1 {name=l27 lab=vss}
N 760 -200 780 -200 {lab=x1}
N 780 -200 780 -420 {lab=x1}
N 780 -420 810 -420 {lab=x1}
C {counter_mux.sym} 1560 -400 0 0 {name=x7}
C {counter_tspc.sym} 1700 -400 0 0 {name=x8}
N 1610 -400 1640 -400 {lab=dc}
C {lab_pin.sym} 1510 -380 0 0 {name=l28 lab=p2}
C {lab_pin.sym} 1550 -460 0 0 {name=l29 lab=fb}
C {lab_pin.sym} 1570 -460 0 1 {name=l30 lab=tn}
C {lab_pin.sym} 1550 -340 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1570 -340 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1640 -420 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 1640 -380 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 1700 -460 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1700 -340 0 1 {name=l36 lab=vss}
N 1760 -400 1800 -400 {lab=y2}
C {lab_pin.sym} 1800 -400 0 1 {name=l37 lab=y2}
T {bit 2 takes y2 xor nand(y1, y0), the borrow} 1420 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1240 -40 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1380 40 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {counter_xor.sym} 1400 -200 0 0 {name=x11}
C {lab_pin.sym} 1180 -60 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 1180 -20 0 0 {name=l39 lab=y0}
N 1300 -40 1320 -40 {lab=nab}
N 1320 -180 1320 40 {lab=nab}
N 1320 -180 1340 -180 {lab=nab}
N 1320 40 1340 40 {lab=nab}
N 1420 40 1440 40 {lab=nb}
C {lab_pin.sym} 1440 40 0 1 {name=l40 lab=nb}
C {lab_pin.sym} 1380 -260 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 1340 -220 0 0 {name=l42 lab=y2}
C {lab_pin.sym} 1400 -260 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1400 -140 0 1 {name=l44 lab=vss}
N 1460 -200 1480 -200 {lab=x2}
N 1480 -200 1480 -420 {lab=x2}
N 1480 -420 1510 -420 {lab=x2}
C {counter_term.sym} 2100 -300 0 0 {name=x12}
C {lab_pin.sym} 2020 -360 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 2020 -320 0 0 {name=l46 lab=y2}
C {lab_pin.sym} 2020 -300 0 0 {name=l47 lab=y1n}
C {lab_pin.sym} 2020 -280 0 0 {name=l48 lab=y0}
C {lab_pin.sym} 2020 -260 0 0 {name=l49 lab=s}
C {lab_pin.sym} 2020 -240 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 2100 -400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2100 -200 0 1 {name=l52 lab=vss}
N 2180 -340 2220 -340 {lab=tn}
C {lab_pin.sym} 2220 -340 0 1 {name=l53 lab=tn}
N 2180 -300 2280 -300 {lab=fb}
N 2180 -260 2280 -260 {lab=mc}
T {fb and tn select the load in all three muxes} 1960 -460 0 0 0.2 0.2 {}
C {capa.sym} 2400 -380 0 0 {name=cw_tn m=1 value=4.5f}
C {lab_pin.sym} 2400 -410 0 1 {name=l54 lab=tn}
C {lab_pin.sym} 2400 -350 0 1 {name=l55 lab=vss}
T {30 um to the muxes} 2420 -400 0 0 0.2 0.2 {}
