v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vinp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vinn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=sample}
C {opin.sym} -480 -400 0 0 {name=p6 lab=code3}
C {opin.sym} -480 -360 0 0 {name=p7 lab=code2}
C {opin.sym} -480 -320 0 0 {name=p8 lab=code1}
C {opin.sym} -480 -280 0 0 {name=p9 lab=code0}
C {opin.sym} -480 -240 0 0 {name=p10 lab=done}
C {iopin.sym} -600 -180 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p12 lab=vss}
T {double-tail comparator behind the preamplifier} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MT l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 220 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=vdd}
T {first stage tail} 240 -400 0 0 0.2 0.2 {}
N 220 -270 220 -240 {lab=tail}
C {lab_pin.sym} 220 -240 0 1 {name=l237 lab=tail}
N 100 -240 220 -240 {lab=tail}
N 220 -240 340 -240 {lab=tail}
N 100 -240 100 -210 {lab=tail}
N 340 -240 340 -210 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -180 0 0 {name=MIP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -180 0 0 {name=l4 lab=an}
C {lab_pin.sym} 100 -180 0 1 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -180 0 0 {name=MIN l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 340 -180 0 1 {name=l7 lab=vdd}
T {2 / 0.2 um, a small load on the preamp; its offset is divided by the preamp gain} 380 -200 0 0 0.2 0.2 {}
N 100 -150 100 -130 {lab=dp}
N 100 -130 100 -110 {lab=dp}
C {lab_pin.sym} 100 -130 0 1 {name=l8 lab=dp}
N 340 -150 340 -130 {lab=dn}
N 340 -130 340 -110 {lab=dn}
C {lab_pin.sym} 340 -130 0 1 {name=l9 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -80 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -80 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 100 -80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 100 -50 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -80 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 340 -80 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 340 -50 0 0 {name=l15 lab=vss}
T {first stage reset low} 380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MHP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l16 lab=dp}
C {lab_pin.sym} 580 -300 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MLP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=on}
C {lab_pin.sym} 720 -300 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=MLN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -300 0 0 {name=l20 lab=op}
C {lab_pin.sym} 880 -300 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MHN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 1020 -300 0 1 {name=l23 lab=vdd}
T {hold outputs high until released} 520 -400 0 0 0.2 0.2 {}
T {latch holds the winner high} 700 -370 0 0 0.2 0.2 {}
N 580 -330 720 -330 {lab=vdd}
N 720 -330 880 -330 {lab=vdd}
N 880 -330 1020 -330 {lab=vdd}
C {lab_pin.sym} 580 -330 0 0 {name=l24 lab=vdd}
N 580 -270 580 -240 {lab=op}
N 580 -240 720 -240 {lab=op}
N 720 -270 720 -240 {lab=op}
N 720 -240 720 -210 {lab=op}
C {lab_pin.sym} 580 -240 0 0 {name=l25 lab=op}
N 880 -270 880 -240 {lab=on}
N 880 -240 1020 -240 {lab=on}
N 1020 -270 1020 -240 {lab=on}
N 880 -240 880 -210 {lab=on}
C {lab_pin.sym} 1020 -240 0 1 {name=l26 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -180 0 0 {name=l27 lab=on}
C {lab_pin.sym} 720 -180 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -180 0 0 {name=l29 lab=op}
C {lab_pin.sym} 880 -180 0 1 {name=l30 lab=vss}
T {latch pulls down the later output} 900 -160 0 0 0.2 0.2 {}
N 720 -150 720 -90 {lab=xlp}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MGP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l31 lab=dp}
C {lab_pin.sym} 720 -60 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=vss}
N 880 -150 880 -90 {lab=xln}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -60 0 0 {name=MGN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -60 0 0 {name=l238 lab=dn}
C {lab_pin.sym} 880 -60 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 880 -30 0 0 {name=l254 lab=vss}
T {each latch side pulls down only as its own first-stage output rises, so the
first stage sets the decision and the latch pair adds little offset} 920 -80 0 0 0.2 0.2 {}
T {preamplifier} 0 40 0 0 0.3 0.3 {}
T {always on, so the msb compare sees a settled input, and its outputs sit near 0.3 V where the
comparator pair is fast. A gain of about 3 divides the comparator offset.} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MPT l=0.6u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 340 160 0 1 {name=l257 lab=vdd}
N 320 160 340 160 {lab=vdd}
T {tail about 95 uA with its gate at vss. A tail biased from vrefn left
the two-instance source deck without an operating point at ff.} 360 110 0 0 0.2 0.2 {}
N 320 190 320 220 {lab=ptail}
N 220 220 320 220 {lab=ptail}
N 320 220 440 220 {lab=ptail}
N 440 220 560 220 {lab=ptail}
N 560 220 560 190 {lab=ptail}
C {sg13g2_pr/cap_cmim.sym} 560 160 0 0 {name=CPT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 560 130 0 0 {name=l258 lab=vdd}
T {holds ptail against the kicks of the comparator} 590 150 0 0 0.2 0.2 {}
N 220 220 220 250 {lab=ptail}
N 440 220 440 250 {lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MPP l=0.2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 280 0 0 {name=l259 lab=vinp}
C {lab_pin.sym} 240 280 0 1 {name=l260 lab=vdd}
N 220 280 240 280 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=MPN l=0.2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 280 0 0 {name=l261 lab=vinn}
C {lab_pin.sym} 460 280 0 1 {name=l262 lab=vdd}
N 440 280 460 280 {lab=vdd}
T {5 / 0.2 um, 1 um2 for 3 mV offset, small beside the island} 480 300 0 0 0.2 0.2 {}
N 220 310 220 330 {lab=ap}
N 220 330 220 350 {lab=ap}
C {lab_pin.sym} 220 330 0 0 {name=l263 lab=ap}
N 440 310 440 330 {lab=an}
N 440 330 440 350 {lab=an}
C {lab_pin.sym} 440 330 0 1 {name=l264 lab=an}
C {sg13g2_pr/rppd.sym} 220 380 0 0 {name=RLP w=1e-6 l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 410 0 0 {name=l265 lab=vss}
C {sg13g2_pr/rppd.sym} 440 380 0 0 {name=RLN w=1e-6 l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 410 0 0 {name=l266 lab=vss}
T {6 kOhm loads, output pole above 1.5 GHz} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 280 0 0 {name=CNP model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 700 250 0 0 {name=l267 lab=vinp}
C {lab_pin.sym} 700 310 0 0 {name=l268 lab=an}
C {sg13g2_pr/cap_cmim.sym} 820 280 0 0 {name=CNN model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 820 250 0 0 {name=l269 lab=vinn}
C {lab_pin.sym} 820 310 0 0 {name=l270 lab=ap}
T {cross caps cancel the pair's Miller charge, so the tvc node
shows the same capacitance at 1 GHz as in a short pulse} 860 270 0 0 0.2 0.2 {}
T {decision rails} 1160 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MHIGHP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MHIGHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l37 lab=vss}
N 1220 -270 1220 -250 {lab=high}
N 1220 -250 1220 -230 {lab=high}
N 1220 -250 1280 -250 {lab=high}
C {lab_pin.sym} 1280 -250 0 1 {name=l38 lab=high}
N 1180 -300 1180 -250 {lab=on}
N 1180 -250 1180 -200 {lab=on}
N 1140 -250 1180 -250 {lab=on}
C {lab_pin.sym} 1140 -250 0 0 {name=l39 lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MLOWP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MLOWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l43 lab=vss}
N 1420 -270 1420 -250 {lab=low}
N 1420 -250 1420 -230 {lab=low}
N 1420 -250 1480 -250 {lab=low}
C {lab_pin.sym} 1480 -250 0 1 {name=l44 lab=low}
N 1380 -300 1380 -250 {lab=op}
N 1380 -250 1380 -200 {lab=op}
N 1340 -250 1380 -250 {lab=op}
C {lab_pin.sym} 1340 -250 0 0 {name=l45 lab=op}
T {3 um / 1 um, rises early in the decision so the rail stacks turn on sooner} 1160 -440 0 0 0.2 0.2 {}
T {comparator clock} 1600 -480 0 0 0.3 0.3 {}
T {op and on take both stack positions, so the two outputs see the same load. The 1 um pull-down
fires only once op and on are back near vdd, which clears the latch and gives the cdac 160 ps to settle} 1600 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MCP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l46 lab=op}
C {lab_pin.sym} 1620 -300 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -300 0 0 {name=MCP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -300 0 0 {name=l48 lab=on}
C {lab_pin.sym} 1760 -300 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 0 {name=MCP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -300 0 0 {name=l50 lab=sample}
C {lab_pin.sym} 1900 -300 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -300 0 0 {name=MCP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -300 0 0 {name=l52 lab=doneb}
C {lab_pin.sym} 2040 -300 0 1 {name=l53 lab=vdd}
N 1620 -330 1760 -330 {lab=vdd}
N 1760 -330 1900 -330 {lab=vdd}
N 1900 -330 2040 -330 {lab=vdd}
C {lab_pin.sym} 1620 -330 0 0 {name=l54 lab=vdd}
N 1620 -270 1620 -240 {lab=clkb}
N 1760 -270 1760 -240 {lab=clkb}
N 1900 -270 1900 -240 {lab=clkb}
N 2040 -270 2040 -240 {lab=clkb}
N 1620 -240 1760 -240 {lab=clkb}
N 1760 -240 1900 -240 {lab=clkb}
N 1900 -240 2040 -240 {lab=clkb}
N 2040 -240 2100 -240 {lab=clkb}
N 1620 -240 1620 -190 {lab=clkb}
N 1760 -240 1760 -190 {lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=MCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -160 0 0 {name=l55 lab=op}
C {lab_pin.sym} 1620 -160 0 1 {name=l56 lab=vss}
N 1620 -130 1620 -110 {lab=clock1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=MCN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -80 0 0 {name=l57 lab=on}
C {lab_pin.sym} 1620 -80 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -160 0 0 {name=MCN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -160 0 0 {name=l59 lab=on}
C {lab_pin.sym} 1760 -160 0 1 {name=l60 lab=vss}
N 1760 -130 1760 -110 {lab=clock3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -80 0 0 {name=MCN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 0 {name=l61 lab=op}
C {lab_pin.sym} 1760 -80 0 1 {name=l62 lab=vss}
N 1620 -50 1620 -20 {lab=clock2}
N 1620 -20 1690 -20 {lab=clock2}
N 1760 -50 1760 -20 {lab=clock2}
N 1760 -20 1690 -20 {lab=clock2}
N 1690 -20 1690 10 {lab=clock2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 40 0 0 {name=MCN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 40 0 0 {name=l63 lab=sample}
C {lab_pin.sym} 1690 40 0 1 {name=l64 lab=vss}
N 1690 70 1690 90 {lab=clock4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 120 0 0 {name=MCN6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1650 120 0 0 {name=l65 lab=doneb}
C {lab_pin.sym} 1690 120 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1690 150 0 0 {name=l67 lab=vss}
T {runs only while sample is high and done low} 1720 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2140 -240 0 0 {name=xclk VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2180 -240 0 1 {name=l68 lab=clk}
T {inv_2, clk arms the bits} 2100 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -240 0 1 {name=l69 lab=clkb}
T {sample phases} 1600 200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1700 260 0 0 {name=xsampleb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 260 0 0 {name=l70 lab=sample}
T {inv_2, drives keep and four code gates} 1640 220 0 0 0.2 0.2 {}
N 1740 260 1800 260 {lab=sampleb}
C {lab_pin.sym} 1740 260 0 0 {name=l71 lab=sampleb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1840 260 0 0 {name=xkeep VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1880 260 0 1 {name=l72 lab=keep}
T {keep lifts the island with sample and drops about 50 ps after it, once the code gates have closed.
It stays an inv_2, because the impedance behind the fixed caps at 1 GHz is part of the tvc node capacitance.} 1600 310 0 0 0.2 0.2 {}
T {bits, armed in turn} 0 400 0 0 0.3 0.3 {}
T {an armed bit captures the next decision. The bit above arms it when the comparator fires again,
and every rail precharges while keep is low.} 0 430 0 0 0.2 0.2 {}
C {sar_bit.sym} 200 600 0 0 {name=xbit3}
C {lab_pin.sym} 100 520 0 0 {name=l73 lab=high}
C {lab_pin.sym} 100 560 0 0 {name=l74 lab=low}
C {lab_pin.sym} 100 600 0 0 {name=l75 lab=keep}
C {lab_pin.sym} 100 640 0 0 {name=l76 lab=keep}
C {lab_pin.sym} 300 520 0 1 {name=l77 lab=h3b}
C {lab_pin.sym} 300 560 0 1 {name=l78 lab=l3b}
C {lab_pin.sym} 200 460 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 200 740 0 0 {name=l80 lab=vss}
T {msb, armed by keep} 120 760 0 0 0.2 0.2 {}
N 300 600 360 600 {lab=h3}
N 360 600 360 580 {lab=h3}
C {lab_pin.sym} 360 600 0 1 {name=l247 lab=h3}
N 360 580 420 580 {lab=h3}
N 300 640 380 640 {lab=l3}
N 380 640 380 620 {lab=l3}
N 380 620 420 620 {lab=l3}
C {lab_pin.sym} 380 640 0 1 {name=l81 lab=l3}
C {sar_arm.sym} 520 600 0 0 {name=xarm2}
C {lab_pin.sym} 420 540 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 420 660 0 0 {name=l83 lab=keep}
C {lab_pin.sym} 520 500 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 520 700 0 0 {name=l85 lab=vss}
N 620 600 680 600 {lab=arm2}
N 680 600 740 600 {lab=arm2}
C {lab_pin.sym} 680 600 0 1 {name=l250 lab=arm2}
C {sar_bit.sym} 840 600 0 0 {name=xbit2}
C {lab_pin.sym} 740 520 0 0 {name=l86 lab=high}
C {lab_pin.sym} 740 560 0 0 {name=l87 lab=low}
C {lab_pin.sym} 740 640 0 0 {name=l88 lab=keep}
C {lab_pin.sym} 940 520 0 1 {name=l89 lab=h2b}
C {lab_pin.sym} 940 560 0 1 {name=l90 lab=l2b}
C {lab_pin.sym} 840 460 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 840 740 0 0 {name=l92 lab=vss}
N 940 600 1000 600 {lab=h2}
N 1000 600 1000 580 {lab=h2}
C {lab_pin.sym} 1000 600 0 1 {name=l248 lab=h2}
N 1000 580 1060 580 {lab=h2}
N 940 640 1020 640 {lab=l2}
N 1020 640 1020 620 {lab=l2}
N 1020 620 1060 620 {lab=l2}
C {lab_pin.sym} 1020 640 0 1 {name=l93 lab=l2}
C {sar_arm.sym} 1160 600 0 0 {name=xarm1}
C {lab_pin.sym} 1060 540 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1060 660 0 0 {name=l95 lab=keep}
C {lab_pin.sym} 1160 500 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1160 700 0 0 {name=l97 lab=vss}
N 1260 600 1320 600 {lab=arm1}
N 1320 600 1380 600 {lab=arm1}
C {lab_pin.sym} 1320 600 0 1 {name=l251 lab=arm1}
C {sar_bit.sym} 1480 600 0 0 {name=xbit1}
C {lab_pin.sym} 1380 520 0 0 {name=l98 lab=high}
C {lab_pin.sym} 1380 560 0 0 {name=l99 lab=low}
C {lab_pin.sym} 1380 640 0 0 {name=l100 lab=keep}
C {lab_pin.sym} 1580 520 0 1 {name=l101 lab=h1b}
C {lab_pin.sym} 1580 560 0 1 {name=l102 lab=l1b}
C {lab_pin.sym} 1480 460 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1480 740 0 0 {name=l104 lab=vss}
N 1580 600 1640 600 {lab=h1}
N 1640 600 1640 580 {lab=h1}
C {lab_pin.sym} 1640 600 0 1 {name=l249 lab=h1}
N 1640 580 1700 580 {lab=h1}
N 1580 640 1660 640 {lab=l1}
N 1660 640 1660 620 {lab=l1}
N 1660 620 1700 620 {lab=l1}
C {lab_pin.sym} 1660 640 0 1 {name=l105 lab=l1}
C {sar_arm.sym} 1800 600 0 0 {name=xarm0}
C {lab_pin.sym} 1700 540 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 1700 660 0 0 {name=l107 lab=keep}
C {lab_pin.sym} 1800 500 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1800 700 0 0 {name=l109 lab=vss}
N 1900 600 1960 600 {lab=arm0}
N 1960 600 2020 600 {lab=arm0}
C {lab_pin.sym} 1960 600 0 1 {name=l252 lab=arm0}
C {sar_bit.sym} 2120 600 0 0 {name=xbit0}
C {lab_pin.sym} 2020 520 0 0 {name=l110 lab=high}
C {lab_pin.sym} 2020 560 0 0 {name=l111 lab=low}
C {lab_pin.sym} 2020 640 0 0 {name=l112 lab=keep}
C {lab_pin.sym} 2220 520 0 1 {name=l113 lab=h0b}
C {lab_pin.sym} 2220 560 0 1 {name=l114 lab=l0b}
C {lab_pin.sym} 2220 600 0 1 {name=l115 lab=h0}
C {lab_pin.sym} 2220 640 0 1 {name=l116 lab=l0}
C {lab_pin.sym} 2120 460 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 740 0 0 {name=l118 lab=vss}
T {cdac raises the lower side by 4, 2 and 1 lsb, every bottom plate at vrefn while keep is low} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MD2pP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l119 lab=vrefp}
C {lab_pin.sym} 120 1000 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MD2pN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1130 0 0 {name=l121 lab=vrefn}
C {lab_pin.sym} 120 1100 0 1 {name=l122 lab=vss}
N 120 1030 120 1050 {lab=d2p}
N 120 1050 120 1070 {lab=d2p}
N 120 1050 160 1050 {lab=d2p}
N 160 1050 200 1050 {lab=d2p}
C {lab_pin.sym} 160 1050 0 1 {name=l239 lab=d2p}
N 80 1000 80 1050 {lab=l3b}
N 80 1050 80 1100 {lab=l3b}
N 40 1050 80 1050 {lab=l3b}
C {lab_pin.sym} 40 1050 0 0 {name=l123 lab=l3b}
C {sg13g2_pr/cap_cmim.sym} 200 1020 0 0 {name=C2p model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 990 0 0 {name=l124 lab=vinp}
T {bottom plate driver, settles in 50 ps} 0 1160 0 0 0.2 0.2 {}
T {4 x 5 fF} 220 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MD2nP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l125 lab=vrefp}
C {lab_pin.sym} 420 1000 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MD2nN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 0 {name=l127 lab=vrefn}
C {lab_pin.sym} 420 1100 0 1 {name=l128 lab=vss}
N 420 1030 420 1050 {lab=d2n}
N 420 1050 420 1070 {lab=d2n}
N 420 1050 460 1050 {lab=d2n}
N 460 1050 500 1050 {lab=d2n}
C {lab_pin.sym} 460 1050 0 1 {name=l240 lab=d2n}
N 380 1000 380 1050 {lab=h3b}
N 380 1050 380 1100 {lab=h3b}
N 340 1050 380 1050 {lab=h3b}
C {lab_pin.sym} 340 1050 0 0 {name=l129 lab=h3b}
C {sg13g2_pr/cap_cmim.sym} 500 1020 0 0 {name=C2n model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 990 0 0 {name=l130 lab=vinn}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MD1pP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l131 lab=vrefp}
C {lab_pin.sym} 720 1000 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MD1pN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1130 0 0 {name=l133 lab=vrefn}
C {lab_pin.sym} 720 1100 0 1 {name=l134 lab=vss}
N 720 1030 720 1050 {lab=d1p}
N 720 1050 720 1070 {lab=d1p}
N 720 1050 760 1050 {lab=d1p}
N 760 1050 800 1050 {lab=d1p}
C {lab_pin.sym} 760 1050 0 1 {name=l241 lab=d1p}
N 680 1000 680 1050 {lab=l2b}
N 680 1050 680 1100 {lab=l2b}
N 640 1050 680 1050 {lab=l2b}
C {lab_pin.sym} 640 1050 0 0 {name=l135 lab=l2b}
C {sg13g2_pr/cap_cmim.sym} 800 1020 0 0 {name=C1p model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 800 990 0 0 {name=l136 lab=vinp}
T {2 x 5 fF} 820 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MD1nP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l137 lab=vrefp}
C {lab_pin.sym} 1020 1000 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MD1nN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l139 lab=vrefn}
C {lab_pin.sym} 1020 1100 0 1 {name=l140 lab=vss}
N 1020 1030 1020 1050 {lab=d1n}
N 1020 1050 1020 1070 {lab=d1n}
N 1020 1050 1060 1050 {lab=d1n}
N 1060 1050 1100 1050 {lab=d1n}
C {lab_pin.sym} 1060 1050 0 1 {name=l242 lab=d1n}
N 980 1000 980 1050 {lab=h2b}
N 980 1050 980 1100 {lab=h2b}
N 940 1050 980 1050 {lab=h2b}
C {lab_pin.sym} 940 1050 0 0 {name=l141 lab=h2b}
C {sg13g2_pr/cap_cmim.sym} 1100 1020 0 0 {name=C1n model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 990 0 0 {name=l142 lab=vinn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MD0pP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l143 lab=vrefp}
C {lab_pin.sym} 1320 1000 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MD0pN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l145 lab=vrefn}
C {lab_pin.sym} 1320 1100 0 1 {name=l146 lab=vss}
N 1320 1030 1320 1050 {lab=d0p}
N 1320 1050 1320 1070 {lab=d0p}
N 1320 1050 1360 1050 {lab=d0p}
N 1360 1050 1400 1050 {lab=d0p}
C {lab_pin.sym} 1360 1050 0 1 {name=l243 lab=d0p}
N 1280 1000 1280 1050 {lab=l1b}
N 1280 1050 1280 1100 {lab=l1b}
N 1240 1050 1280 1050 {lab=l1b}
C {lab_pin.sym} 1240 1050 0 0 {name=l147 lab=l1b}
C {sg13g2_pr/cap_cmim.sym} 1400 1020 0 0 {name=C0p model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 990 0 0 {name=l148 lab=vinp}
T {1 x 5 fF} 1420 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MD0nP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l149 lab=vrefp}
C {lab_pin.sym} 1620 1000 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MD0nN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 0 {name=l151 lab=vrefn}
C {lab_pin.sym} 1620 1100 0 1 {name=l152 lab=vss}
N 1620 1030 1620 1050 {lab=d0n}
N 1620 1050 1620 1070 {lab=d0n}
N 1620 1050 1660 1050 {lab=d0n}
N 1660 1050 1700 1050 {lab=d0n}
C {lab_pin.sym} 1660 1050 0 1 {name=l244 lab=d0n}
N 1580 1000 1580 1050 {lab=h1b}
N 1580 1050 1580 1100 {lab=h1b}
N 1540 1050 1580 1050 {lab=h1b}
C {lab_pin.sym} 1540 1050 0 0 {name=l153 lab=h1b}
C {sg13g2_pr/cap_cmim.sym} 1700 1020 0 0 {name=C0n model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 990 0 0 {name=l154 lab=vinn}
C {sg13g2_pr/cap_cmim.sym} 1900 1020 0 0 {name=CFP model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 990 0 0 {name=l155 lab=vinp}
C {lab_pin.sym} 1900 1050 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1020 0 0 {name=CFN model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 990 0 0 {name=l157 lab=vinn}
C {lab_pin.sym} 2040 1050 0 0 {name=l158 lab=vss}
T {fixed part to vss, so with the cdac, the preamp gate and the tvc switches the island
holds 16 units and the lsb is 25 mV} 1860 1080 0 0 0.2 0.2 {}
T {timeout and done} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1500 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 120 1500 0 1 {name=l160 lab=vdd}
T {charged while sample is low} 140 1460 0 0 0.2 0.2 {}
N 120 1530 120 1550 {lab=timeout}
N 120 1550 120 1570 {lab=timeout}
N 120 1550 240 1550 {lab=timeout}
N 80 1500 80 1550 {lab=sample}
N 80 1550 80 1600 {lab=sample}
N 40 1550 80 1550 {lab=sample}
C {lab_pin.sym} 40 1550 0 0 {name=l161 lab=sample}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1600 0 1 {name=l162 lab=vss}
T {1 um switch, small beside 11.5 kOhm} 140 1600 0 0 0.2 0.2 {}
N 120 1630 120 1660 {lab=timer}
C {lab_pin.sym} 120 1630 0 1 {name=l246 lab=timer}
C {sg13g2_pr/rppd.sym} 120 1690 0 0 {name=RT w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 120 1720 0 0 {name=l163 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1580 0 0 {name=CT model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1610 0 0 {name=l164 lab=vss}
T {150 fF through 11.5 kOhm of rppd times out 2.7 ns after sample (3.6 ns at ss, 2.0 ns at ff).
The resistor hangs from vss, because an rppd driven from sample stopped the ss operating point with NaN.} 140 1740 0 0 0.2 0.2 {}
N 240 1550 280 1550 {lab=timeout}
N 280 1550 280 1590 {lab=timeout}
C {lab_pin.sym} 280 1550 0 1 {name=l245 lab=timeout}
N 280 1590 360 1590 {lab=timeout}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 420 1550 0 0 {name=xdone VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1510 0 0 {name=l165 lab=h0b}
C {lab_pin.sym} 360 1550 0 0 {name=l166 lab=l0b}
T {done once bit 0 is set or the timeout node falls} 360 1460 0 0 0.2 0.2 {}
N 480 1550 540 1550 {lab=done}
C {lab_pin.sym} 480 1550 0 0 {name=l167 lab=done}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 1550 0 0 {name=xdoneb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 620 1550 0 1 {name=l168 lab=doneb}
T {code, held from done to the next ref edge} 1000 1400 0 0 0.3 0.3 {}
C {sar_code.sym} 1100 1560 0 0 {name=xcode3}
C {lab_pin.sym} 1000 1520 0 0 {name=l169 lab=l3}
C {lab_pin.sym} 1000 1560 0 0 {name=l170 lab=sample}
C {lab_pin.sym} 1000 1600 0 0 {name=l171 lab=sampleb}
C {lab_pin.sym} 1200 1540 0 1 {name=l172 lab=code3}
C {lab_pin.sym} 1200 1580 0 1 {name=l173 lab=hold3}
C {lab_pin.sym} 1100 1480 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1100 1640 0 0 {name=l175 lab=vss}
C {sar_code.sym} 1400 1560 0 0 {name=xcode2}
C {lab_pin.sym} 1300 1520 0 0 {name=l176 lab=l2}
C {lab_pin.sym} 1300 1560 0 0 {name=l177 lab=sample}
C {lab_pin.sym} 1300 1600 0 0 {name=l178 lab=sampleb}
C {lab_pin.sym} 1500 1540 0 1 {name=l179 lab=code2}
C {lab_pin.sym} 1500 1580 0 1 {name=l180 lab=hold2}
C {lab_pin.sym} 1400 1480 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1400 1640 0 0 {name=l182 lab=vss}
C {sar_code.sym} 1700 1560 0 0 {name=xcode1}
C {lab_pin.sym} 1600 1520 0 0 {name=l183 lab=l1}
C {lab_pin.sym} 1600 1560 0 0 {name=l184 lab=sample}
C {lab_pin.sym} 1600 1600 0 0 {name=l185 lab=sampleb}
C {lab_pin.sym} 1800 1540 0 1 {name=l186 lab=code1}
C {lab_pin.sym} 1800 1580 0 1 {name=l187 lab=hold1}
C {lab_pin.sym} 1700 1480 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1700 1640 0 0 {name=l189 lab=vss}
C {sar_code.sym} 2000 1560 0 0 {name=xcode0}
C {lab_pin.sym} 1900 1520 0 0 {name=l190 lab=l0}
C {lab_pin.sym} 1900 1560 0 0 {name=l191 lab=sample}
C {lab_pin.sym} 1900 1600 0 0 {name=l192 lab=sampleb}
C {lab_pin.sym} 2100 1540 0 1 {name=l193 lab=code0}
C {lab_pin.sym} 2100 1580 0 1 {name=l194 lab=hold0}
C {lab_pin.sym} 2000 1480 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 2000 1640 0 0 {name=l196 lab=vss}
T {a hold node with only an open gate on it has no level at dc. Once sample has stayed low for 25 ns
(15 ns at ff, 43 ns at ss) the code parks at 1000, which reads as zero phase error.} 1000 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1800 0 0 {name=MSP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1120 1800 0 1 {name=l198 lab=vdd}
T {0.15 / 5 um, stays under 0.3 V within a cycle at ff} 1140 1760 0 0 0.2 0.2 {}
N 1120 1830 1120 1850 {lab=stopped}
N 1120 1850 1120 1870 {lab=stopped}
N 1120 1850 1240 1850 {lab=stopped}
N 1080 1800 1080 1850 {lab=sample}
N 1080 1850 1080 1900 {lab=sample}
N 1040 1850 1080 1850 {lab=sample}
C {lab_pin.sym} 1040 1850 0 0 {name=l199 lab=sample}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1900 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1900 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1120 1930 0 0 {name=l201 lab=vss}
T {clears the stop timer at every conversion} 1140 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1880 0 0 {name=CS model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1910 0 0 {name=l202 lab=vss}
N 1240 1850 1300 1850 {lab=stopped}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1340 1850 0 0 {name=xstoppedb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1300 1850 0 0 {name=l203 lab=stopped}
C {lab_pin.sym} 1380 1850 0 1 {name=l204 lab=stoppedb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MPARK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1900 0 0 {name=l205 lab=stopped}
C {lab_pin.sym} 1520 1870 0 1 {name=l206 lab=hold3}
C {lab_pin.sym} 1520 1900 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1520 1930 0 0 {name=l208 lab=vss}
T {parks, 0.15 um, only set the level at dc} 1480 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1800 0 0 {name=MPARK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1800 0 0 {name=l209 lab=stoppedb}
C {lab_pin.sym} 1660 1770 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1660 1800 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1660 1830 0 1 {name=l212 lab=hold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1800 0 0 {name=MPARK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1800 0 0 {name=l213 lab=stoppedb}
C {lab_pin.sym} 1800 1770 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1800 1800 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1800 1830 0 1 {name=l216 lab=hold1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1800 0 0 {name=MPARK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1800 0 0 {name=l217 lab=stoppedb}
C {lab_pin.sym} 1940 1770 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1940 1800 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1940 1830 0 1 {name=l220 lab=hold0}
T {estimated wire loads, 0.15 fF/um} 0 2000 0 0 0.3 0.3 {}
C {capa.sym} 100 2100 0 0 {name=cw_vinp m=1 value=2f}
C {lab_pin.sym} 100 2070 0 0 {name=l221 lab=vinp}
C {lab_pin.sym} 100 2130 0 0 {name=l222 lab=vss}
C {capa.sym} 250 2100 0 0 {name=cw_vinn m=1 value=2f}
C {lab_pin.sym} 250 2070 0 0 {name=l223 lab=vinn}
C {lab_pin.sym} 250 2130 0 0 {name=l224 lab=vss}
C {capa.sym} 400 2100 0 0 {name=cw_keep m=1 value=6f}
C {lab_pin.sym} 400 2070 0 0 {name=l225 lab=keep}
C {lab_pin.sym} 400 2130 0 0 {name=l226 lab=vss}
T {40 um along the bits} 360 2150 0 0 0.2 0.2 {}
C {capa.sym} 550 2100 0 0 {name=cw_high m=1 value=4f}
C {lab_pin.sym} 550 2070 0 0 {name=l227 lab=high}
C {lab_pin.sym} 550 2130 0 0 {name=l228 lab=vss}
C {capa.sym} 700 2100 0 0 {name=cw_low m=1 value=4f}
C {lab_pin.sym} 700 2070 0 0 {name=l229 lab=low}
C {lab_pin.sym} 700 2130 0 0 {name=l230 lab=vss}
T {27 um along the bits} 520 2150 0 0 0.2 0.2 {}
C {capa.sym} 850 2100 0 0 {name=cw_clk m=1 value=3f}
C {lab_pin.sym} 850 2070 0 0 {name=l231 lab=clk}
C {lab_pin.sym} 850 2130 0 0 {name=l232 lab=vss}
C {capa.sym} 1000 2100 0 0 {name=cw_clkb m=1 value=3f}
C {lab_pin.sym} 1000 2070 0 0 {name=l233 lab=clkb}
C {lab_pin.sym} 1000 2130 0 0 {name=l234 lab=vss}
C {capa.sym} 1150 2100 0 0 {name=cw_sample m=1 value=3f}
C {lab_pin.sym} 1150 2070 0 0 {name=l235 lab=sample}
C {lab_pin.sym} 1150 2130 0 0 {name=l236 lab=vss}
