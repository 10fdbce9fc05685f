v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=inn}
C {opin.sym} 2400 -250 0 0 {name=p3 lab=outp}
C {opin.sym} 2400 -350 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 40 0 0 {name=p5 lab=ibias}
C {iopin.sym} 0 -480 0 1 {name=p6 lab=vcml}
C {iopin.sym} 0 200 0 1 {name=p7 lab=vss}
T {bias and clock followers} 20 -580 0 0 0.3 0.3 {}
T {master latch, transparent while ckp is high} 1000 -580 0 0 0.3 0.3 {}
T {slave latch, transparent while ckn is high} 1700 -580 0 0 0.3 0.3 {}
T {cw_ capacitors stand for the wiring, 0.15 fF per um} 1000 240 0 0 0.2 0.2 {}
N 0 -480 500 -480 {lab=vcml}
N 500 -480 720 -480 {lab=vcml}
N 720 -480 1020 -480 {lab=vcml}
N 1020 -480 1480 -480 {lab=vcml}
N 1480 -480 1720 -480 {lab=vcml}
N 1720 -480 2180 -480 {lab=vcml}
N 0 200 320 200 {lab=vss}
N 320 200 500 200 {lab=vss}
N 500 200 720 200 {lab=vss}
N 720 200 1240 200 {lab=vss}
N 1240 200 1940 200 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA reference diode,
long for matching} 40 70 0 0 0.2 0.2 {}
N 0 40 260 40 {lab=ibias}
N 260 40 320 40 {lab=ibias}
N 320 40 320 70 {lab=ibias}
N 260 40 260 100 {lab=ibias}
N 260 100 280 100 {lab=ibias}
N 320 100 340 100 {lab=vss}
C {lab_pin.sym} 340 100 0 1 {name=l1 lab=vss}
N 320 130 320 200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 -220 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {clock follower, drops
the ring level one vbe
for the clock pair} 520 -450 0 0 0.2 0.2 {}
N 0 -220 460 -220 {lab=inp}
N 500 -250 500 -480 {lab=vcml}
N 500 -220 520 -220 {lab=vss}
C {lab_pin.sym} 520 -220 0 1 {name=l2 lab=vss}
N 500 -190 500 -120 {lab=ckp}
N 500 -120 500 70 {lab=ckp}
N 500 -120 560 -120 {lab=ckp}
C {lab_pin.sym} 500 -120 0 0 {name=l3 lab=ckp}
C {sg13g2_pr/npn13G2.sym} 700 -220 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=M1 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {follower sink 160 uA} 510 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 100 0 0 {name=l5 lab=ibias}
N 500 100 520 100 {lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l6 lab=vss}
N 500 130 500 200 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M2 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 0 -300 660 -300 {lab=inn}
N 660 -300 660 -220 {lab=inn}
N 660 -220 680 -220 {lab=inn}
N 720 -250 720 -480 {lab=vcml}
N 720 -220 740 -220 {lab=vss}
C {lab_pin.sym} 740 -220 0 1 {name=l7 lab=vss}
N 720 -190 720 -120 {lab=ckn}
N 720 -120 720 70 {lab=ckn}
N 720 -120 780 -120 {lab=ckn}
C {lab_pin.sym} 720 -120 0 0 {name=l8 lab=ckn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 100 0 0 {name=M3 l=1u w=2u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 -80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=ibias}
N 720 100 740 100 {lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=vss}
N 720 130 720 200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -80 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {latch tail 300 uA} 1270 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 100 0 0 {name=l12 lab=ibias}
N 1240 100 1260 100 {lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l13 lab=vss}
N 1240 130 1240 200 {lab=vss}
N 1240 -20 1240 70 {lab=tm}
N 1100 -20 1240 -20 {lab=tm}
N 1240 -20 1380 -20 {lab=tm}
C {sg13g2_pr/npn13G2.sym} 1000 -220 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 1170 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -80 0 0 {name=l14 lab=ckp}
N 1100 -80 1120 -80 {lab=vss}
C {lab_pin.sym} 1120 -80 0 1 {name=l15 lab=vss}
N 1100 -50 1100 -20 {lab=tm}
C {sg13g2_pr/npn13G2.sym} 1160 -220 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -80 0 1 {name=l16 lab=ckn}
N 1380 -80 1360 -80 {lab=vss}
C {lab_pin.sym} 1360 -80 0 0 {name=l17 lab=vss}
N 1380 -50 1380 -20 {lab=tm}
C {sg13g2_pr/npn13G2.sym} 1340 -220 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
T {track pair} 1040 -175 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -220 0 0 {name=l18 lab=outn}
N 1020 -220 1040 -220 {lab=vss}
C {lab_pin.sym} 1040 -220 0 1 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1420 -220 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -220 0 0 {name=l20 lab=outp}
N 1180 -220 1200 -220 {lab=vss}
C {lab_pin.sym} 1200 -220 0 1 {name=l21 lab=vss}
N 1020 -190 1020 -140 {lab=mtrack}
N 1180 -190 1180 -140 {lab=mtrack}
N 1020 -140 1100 -140 {lab=mtrack}
N 1100 -140 1180 -140 {lab=mtrack}
N 1100 -110 1100 -140 {lab=mtrack}
C {sg13g2_pr/rppd.sym} 1020 -420 0 0 {name=R1 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {latch pair} 1335 -175 0 0 0.2 0.2 {}
N 1320 -220 1300 -220 {lab=vss}
C {lab_pin.sym} 1300 -220 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 1480 -420 0 0 {name=R2 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1440 -220 1460 -220 {lab=vss}
C {lab_pin.sym} 1460 -220 0 1 {name=l23 lab=vss}
N 1320 -190 1320 -140 {lab=mhold}
N 1440 -190 1440 -140 {lab=mhold}
N 1320 -140 1380 -140 {lab=mhold}
N 1380 -140 1440 -140 {lab=mhold}
N 1380 -110 1380 -140 {lab=mhold}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 100 0 0 {name=M4 l=1u w=2u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
T {load, swing under 0.4 V keeps
every base-collector junction off} 1050 -440 0 0 0.2 0.2 {}
N 1020 -450 1020 -480 {lab=vcml}
N 1020 -390 1020 -360 {lab=mp}
N 1020 -360 1020 -330 {lab=mp}
N 960 -360 1020 -360 {lab=mp}
C {sg13g2_pr/npn13G2.sym} 1780 -80 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 -80 0 1 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
N 1480 -450 1480 -480 {lab=vcml}
N 1480 -390 1480 -350 {lab=mn}
N 1020 -250 1020 -330 {lab=mp}
N 1020 -330 1320 -330 {lab=mp}
N 1320 -250 1320 -330 {lab=mp}
N 1320 -330 1400 -330 {lab=mp}
N 1400 -330 1400 -220 {lab=mp}
N 1180 -250 1180 -350 {lab=mn}
N 1180 -350 1360 -350 {lab=mn}
N 1360 -350 1440 -350 {lab=mn}
N 1360 -220 1360 -350 {lab=mn}
N 1440 -250 1440 -350 {lab=mn}
N 1440 -350 1480 -350 {lab=mn}
N 1400 -330 1540 -330 {lab=mp}
N 1540 -330 1540 -220 {lab=mp}
N 1540 -220 1680 -220 {lab=mp}
N 1480 -350 1580 -350 {lab=mn}
N 1580 -350 1580 -170 {lab=mn}
N 1580 -170 1640 -170 {lab=mn}
N 1640 -170 1820 -170 {lab=mn}
N 1820 -170 1820 -220 {lab=mn}
N 1820 -220 1840 -220 {lab=mn}
C {sg13g2_pr/npn13G2.sym} 1700 -220 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 -110 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1540 -330 0 1 {name=l26 lab=mp}
C {lab_pin.sym} 1580 -350 0 1 {name=l27 lab=mn}
C {sg13g2_pr/npn13G2.sym} 1860 -220 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
T {latch tail 300 uA} 1970 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 100 0 0 {name=l28 lab=ibias}
N 1940 100 1960 100 {lab=vss}
C {lab_pin.sym} 1960 100 0 1 {name=l29 lab=vss}
N 1940 130 1940 200 {lab=vss}
N 1940 -20 1940 70 {lab=ts}
N 1800 -20 1940 -20 {lab=ts}
N 1940 -20 2080 -20 {lab=ts}
C {sg13g2_pr/npn13G2.sym} 2040 -220 0 1 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -80 0 0 {name=l30 lab=ckn}
N 1800 -80 1820 -80 {lab=vss}
C {lab_pin.sym} 1820 -80 0 1 {name=l31 lab=vss}
N 1800 -50 1800 -20 {lab=ts}
C {sg13g2_pr/npn13G2.sym} 2120 -220 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -80 0 1 {name=l32 lab=ckp}
N 2080 -80 2060 -80 {lab=vss}
C {lab_pin.sym} 2060 -80 0 0 {name=l33 lab=vss}
N 2080 -50 2080 -20 {lab=ts}
C {sg13g2_pr/rppd.sym} 1720 -420 0 0 {name=R3 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1720 -220 1740 -220 {lab=vss}
C {lab_pin.sym} 1740 -220 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 2180 -420 0 0 {name=R4 w=1u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1880 -220 1900 -220 {lab=vss}
C {lab_pin.sym} 1900 -220 0 1 {name=l35 lab=vss}
N 1720 -190 1720 -140 {lab=strack}
N 1880 -190 1880 -140 {lab=strack}
N 1720 -140 1800 -140 {lab=strack}
N 1800 -140 1880 -140 {lab=strack}
N 1800 -110 1800 -140 {lab=strack}
C {capa.sym} 560 -90 0 0 {name=cw_ckp m=1 value=3.0f}
N 2020 -220 2000 -220 {lab=vss}
C {lab_pin.sym} 2000 -220 0 0 {name=l36 lab=vss}
C {capa.sym} 780 -90 0 0 {name=cw_ckn m=1 value=3.0f}
N 2140 -220 2160 -220 {lab=vss}
C {lab_pin.sym} 2160 -220 0 1 {name=l37 lab=vss}
N 2020 -190 2020 -140 {lab=shold}
N 2140 -190 2140 -140 {lab=shold}
N 2020 -140 2080 -140 {lab=shold}
N 2080 -140 2140 -140 {lab=shold}
N 2080 -110 2080 -140 {lab=shold}
C {capa.sym} 960 -330 0 0 {name=cw_mp m=1 value=3.75f}
N 1720 -450 1720 -480 {lab=vcml}
N 1720 -390 1720 -330 {lab=outp}
C {capa.sym} 1640 -140 0 0 {name=cw_mn m=1 value=3.75f}
N 2180 -450 2180 -480 {lab=vcml}
N 2180 -390 2180 -350 {lab=outn}
N 1720 -250 1720 -330 {lab=outp}
N 1720 -330 2020 -330 {lab=outp}
N 2020 -250 2020 -330 {lab=outp}
N 2020 -330 2100 -330 {lab=outp}
N 2100 -330 2100 -220 {lab=outp}
N 1880 -250 1880 -350 {lab=outn}
N 1880 -350 2060 -350 {lab=outn}
N 2060 -350 2140 -350 {lab=outn}
N 2060 -220 2060 -350 {lab=outn}
N 2140 -250 2140 -350 {lab=outn}
N 2140 -350 2180 -350 {lab=outn}
N 2100 -330 2240 -330 {lab=outp}
N 2240 -330 2240 -250 {lab=outp}
N 2240 -250 2320 -250 {lab=outp}
N 2320 -250 2400 -250 {lab=outp}
C {capa.sym} 2320 -220 0 0 {name=cw_outp m=1 value=6.0f}
C {lab_pin.sym} 2320 -190 0 1 {name=l38 lab=vss}
N 2180 -350 2300 -350 {lab=outn}
N 2300 -350 2400 -350 {lab=outn}
C {capa.sym} 2300 -320 0 0 {name=cw_outn m=1 value=6.0f}
C {lab_pin.sym} 2300 -290 0 1 {name=l39 lab=vss}
