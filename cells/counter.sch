v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -180 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -140 0 0 {name=p2 lab=p2}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=p1}
C {ipin.sym} -700 -100 0 0 {name=p4 lab=p0}
C {ipin.sym} -700 -80 0 0 {name=p5 lab=s}
C {ipin.sym} -700 320 0 0 {name=p6 lab=rst}
C {opin.sym} -200 -120 0 0 {name=p7 lab=mc}
C {opin.sym} -40 -80 0 0 {name=p8 lab=fb}
C {ipin.sym} -700 280 0 0 {name=p9 lab=meas_en}
C {opin.sym} 2180 200 3 0 {name=p10 lab=meas_count11}
C {opin.sym} 1980 200 3 0 {name=p11 lab=meas_count10}
C {opin.sym} 1780 200 3 0 {name=p12 lab=meas_count9}
C {opin.sym} 1580 200 3 0 {name=p13 lab=meas_count8}
C {opin.sym} 1380 200 3 0 {name=p14 lab=meas_count7}
C {opin.sym} 1180 200 3 0 {name=p15 lab=meas_count6}
C {opin.sym} 980 200 3 0 {name=p16 lab=meas_count5}
C {opin.sym} 780 200 3 0 {name=p17 lab=meas_count4}
C {opin.sym} 580 200 3 0 {name=p18 lab=meas_count3}
C {opin.sym} 380 200 3 0 {name=p19 lab=meas_count2}
C {opin.sym} 180 200 3 0 {name=p20 lab=meas_count1}
C {opin.sym} -20 200 3 0 {name=p21 lab=meas_count0}
C {iopin.sym} -900 160 0 1 {name=p22 lab=vdd}
C {iopin.sym} -900 480 0 1 {name=p23 lab=vss}
T {program and swallow counters, the measurement enable with its clock gate, and a 12-bit counter of pulse stages} -900 -420 0 0 0.3 0.3 {}
T {each stage clocks the next with a carry pulse, so every stage clock rests at a fixed level outside a window} -900 -380 0 0 0.25 0.25 {}
T {and the count holds in the stage keepers} -900 -355 0 0 0.25 0.25 {}
N -900 160 2220 160 {lab=vdd}
N -900 480 2220 480 {lab=vss}
C {counter_program.sym} -400 -100 0 0 {name=xprogram}
N -700 -180 -480 -180 {lab=clk}
N -700 -140 -480 -140 {lab=p2}
N -700 -120 -480 -120 {lab=p1}
N -700 -100 -480 -100 {lab=p0}
N -700 -80 -480 -80 {lab=s}
N -320 -120 -200 -120 {lab=mc}
N -320 -80 -300 -80 {lab=fb_int}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -260 -80 0 0 {name=xfb1 VDD=vdd VSS=vss prefix=sg13g2_}
N -220 -80 -180 -80 {lab=fbb}
C {lab_pin.sym} -310 -80 0 1 {name=l30 lab=fb_int}
C {lab_pin.sym} -200 -80 0 1 {name=l31 lab=fbb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -140 -80 0 0 {name=xfb2 VDD=vdd VSS=vss prefix=sg13g2_}
N -100 -80 -40 -80 {lab=fb}
T {fb buffered to a ref-like edge, because a slow fb clocks the PFD's flop late (+50 ps at a 120 ps rise)} -330 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -220 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -400 0 0 1 {name=l2 lab=vss}
C {counter_enable.sym} -400 300 0 0 {name=xenable}
N -560 -180 -560 260 {lab=clk}
N -560 260 -480 260 {lab=clk}
N -700 280 -480 280 {lab=meas_en}
N -700 320 -480 320 {lab=rst}
N -400 220 -400 160 {lab=vdd}
N -400 380 -400 480 {lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -620 380 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
T {reset gates of six flops and the clear} -700 420 0 0 0.2 0.2 {}
N -680 320 -680 380 {lab=rst}
N -680 380 -660 380 {lab=rst}
N -580 380 -540 380 {lab=rstb}
N -540 -40 -540 380 {lab=rstb}
N -540 -40 -480 -40 {lab=rstb}
N -540 340 -480 340 {lab=rstb}
C {lab_pin.sym} -540 380 0 1 {name=l3 lab=rstb}
N -320 280 -200 280 {lab=gclk}
N -200 280 -200 300 {lab=gclk}
N -200 300 -60 300 {lab=gclk}
C {lab_pin.sym} -200 280 0 1 {name=l4 lab=gclk}
N -320 320 -260 320 {lab=clear}
N -260 320 -260 440 {lab=clear}
N -260 440 2180 440 {lab=clear}
C {lab_pin.sym} -260 320 0 1 {name=l5 lab=clear}
N -320 340 -280 340 {lab=clearb}
N -280 340 -280 400 {lab=clearb}
N -280 400 1980 400 {lab=clearb}
C {lab_pin.sym} -280 340 0 0 {name=l6 lab=clearb}
C {counter_bitn.sym} 0 300 0 0 {name=xbit0}
C {counter_bitp.sym} 200 300 0 0 {name=xbit1}
C {counter_bitn.sym} 400 300 0 0 {name=xbit2}
C {counter_bitp.sym} 600 300 0 0 {name=xbit3}
C {counter_bitn.sym} 800 300 0 0 {name=xbit4}
C {counter_bitp.sym} 1000 300 0 0 {name=xbit5}
C {counter_bitn.sym} 1200 300 0 0 {name=xbit6}
C {counter_bitp.sym} 1400 300 0 0 {name=xbit7}
C {counter_bitn.sym} 1600 300 0 0 {name=xbit8}
C {counter_bitp.sym} 1800 300 0 0 {name=xbit9}
C {counter_bitn.sym} 2000 300 0 0 {name=xbit10}
C {counter_bitp.sym} 2200 300 0 0 {name=xbit11}
N 60 300 140 300 {lab=c0}
N 260 300 340 300 {lab=c1}
N 460 300 540 300 {lab=c2}
N 660 300 740 300 {lab=c3}
N 860 300 940 300 {lab=c4}
N 1060 300 1140 300 {lab=c5}
N 1260 300 1340 300 {lab=c6}
N 1460 300 1540 300 {lab=c7}
N 1660 300 1740 300 {lab=c8}
N 1860 300 1940 300 {lab=c9}
N 2060 300 2140 300 {lab=c10}
N -20 240 -20 200 {lab=meas_count0}
N 180 240 180 200 {lab=meas_count1}
N 380 240 380 200 {lab=meas_count2}
N 580 240 580 200 {lab=meas_count3}
N 780 240 780 200 {lab=meas_count4}
N 980 240 980 200 {lab=meas_count5}
N 1180 240 1180 200 {lab=meas_count6}
N 1380 240 1380 200 {lab=meas_count7}
N 1580 240 1580 200 {lab=meas_count8}
N 1780 240 1780 200 {lab=meas_count9}
N 1980 240 1980 200 {lab=meas_count10}
N 2180 240 2180 200 {lab=meas_count11}
N 20 240 20 160 {lab=vdd}
N 220 240 220 160 {lab=vdd}
N 420 240 420 160 {lab=vdd}
N 620 240 620 160 {lab=vdd}
N 820 240 820 160 {lab=vdd}
N 1020 240 1020 160 {lab=vdd}
N 1220 240 1220 160 {lab=vdd}
N 1420 240 1420 160 {lab=vdd}
N 1620 240 1620 160 {lab=vdd}
N 1820 240 1820 160 {lab=vdd}
N 2020 240 2020 160 {lab=vdd}
N 2220 240 2220 160 {lab=vdd}
N 20 360 20 480 {lab=vss}
N 220 360 220 480 {lab=vss}
N 420 360 420 480 {lab=vss}
N 620 360 620 480 {lab=vss}
N 820 360 820 480 {lab=vss}
N 1020 360 1020 480 {lab=vss}
N 1220 360 1220 480 {lab=vss}
N 1420 360 1420 480 {lab=vss}
N 1620 360 1620 480 {lab=vss}
N 1820 360 1820 480 {lab=vss}
N 2020 360 2020 480 {lab=vss}
N 2220 360 2220 480 {lab=vss}
N -20 360 -20 400 {lab=clearb}
N 380 360 380 400 {lab=clearb}
N 780 360 780 400 {lab=clearb}
N 1180 360 1180 400 {lab=clearb}
N 1580 360 1580 400 {lab=clearb}
N 1980 360 1980 400 {lab=clearb}
N 180 360 180 440 {lab=clear}
N 580 360 580 440 {lab=clear}
N 980 360 980 440 {lab=clear}
N 1380 360 1380 440 {lab=clear}
N 1780 360 1780 440 {lab=clear}
N 2180 360 2180 440 {lab=clear}
C {capa.sym} -800 700 0 0 {name=cw_clk m=1 value=18f}
C {lab_pin.sym} -800 670 0 1 {name=l7 lab=clk}
C {lab_pin.sym} -800 730 0 1 {name=l8 lab=vss}
C {capa.sym} -680 700 0 0 {name=cw_fb m=1 value=9f}
C {lab_pin.sym} -680 670 0 1 {name=l9 lab=fb}
C {lab_pin.sym} -680 730 0 1 {name=l10 lab=vss}
C {capa.sym} -560 700 0 0 {name=cw_mc m=1 value=6f}
C {lab_pin.sym} -560 670 0 1 {name=l11 lab=mc}
C {lab_pin.sym} -560 730 0 1 {name=l12 lab=vss}
C {capa.sym} -440 700 0 0 {name=cw_gclk m=1 value=3f}
C {lab_pin.sym} -440 670 0 1 {name=l13 lab=gclk}
C {lab_pin.sym} -440 730 0 1 {name=l14 lab=vss}
C {capa.sym} -320 700 0 0 {name=cw_clear m=1 value=15f}
C {lab_pin.sym} -320 670 0 1 {name=l15 lab=clear}
C {lab_pin.sym} -320 730 0 1 {name=l16 lab=vss}
C {capa.sym} -200 700 0 0 {name=cw_clearb m=1 value=15f}
C {lab_pin.sym} -200 670 0 1 {name=l17 lab=clearb}
C {lab_pin.sym} -200 730 0 1 {name=l18 lab=vss}
C {capa.sym} -80 700 0 0 {name=cw_rstb m=1 value=9f}
C {lab_pin.sym} -80 670 0 1 {name=l19 lab=rstb}
C {lab_pin.sym} -80 730 0 1 {name=l20 lab=vss}
T {estimated routes at 0.15 fF/um: clk 120 um, fb 60, mc 40, gclk 20, clear and clearb 100 each along the stages, rstb 60} -900 780 0 0 0.2 0.2 {}
