v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one integrating side: cascoded source, two-level steering, capacitor with bottom-plate switch, reset} -200 -620 0 0 0.3 0.3 {}
T {out takes the current only while on is high and off is low. Every path holds two switches,
so the source node sits at the same level whether it integrates, idles or dumps.} -200 -580 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=pbias}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=pcas}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=on}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=onb}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=off}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=offb}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=track}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=reset}
C {iopin.sym} -200 -80 0 1 {name=p9 lab=out}
C {iopin.sym} -200 -480 0 1 {name=p10 lab=vdd}
C {iopin.sym} -200 360 0 1 {name=p11 lab=vss}
N -200 -480 220 -480 {lab=vdd}
N 220 -480 260 -480 {lab=vdd}
N -200 360 20 360 {lab=vss}
N 20 360 220 360 {lab=vss}
N 220 360 420 360 {lab=vss}
N 420 360 620 360 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MS l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=pbias}
T {200 uA, 1:10 to the reference, 0.5 um for a flat mirror} 300 -430 0 0 0.2 0.2 {}
N 220 -480 220 -430 {lab=vdd}
N 220 -400 260 -400 {lab=vdd}
N 260 -400 260 -480 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MC l=0.13u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=pcas}
T {cascode, keeps the 80 fF source drain off the integrating node} 300 -330 0 0 0.2 0.2 {}
N 220 -370 220 -330 {lab=x}
N 220 -300 260 -300 {lab=vdd}
N 260 -300 260 -400 {lab=vdd}
N 220 -270 220 -230 {lab=s}
N 220 -230 220 -190 {lab=s}
N 220 -230 620 -230 {lab=s}
N 620 -230 620 -190 {lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l3 lab=offb}
C {lab_pin.sym} 240 -160 0 1 {name=l4 lab=vss}
N 220 -160 240 -160 {lab=vss}
T {3 um steering switches, 2 in every path; at 2 um the upper one ran out of drive at ss
above 0.1 V on out, and the source lost its current} 250 -200 0 0 0.2 0.2 {}
N 220 -130 220 -90 {lab=s2}
N 220 -90 220 -50 {lab=s2}
N 20 -90 220 -90 {lab=s2}
N 20 -90 20 -50 {lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -20 0 0 {name=l5 lab=onb}
C {lab_pin.sym} 40 -20 0 1 {name=l6 lab=vss}
N 20 -20 40 -20 {lab=vss}
N 20 10 20 360 {lab=vss}
T {holds s2 at vss outside the window, 2 um so that s2 idles
near the level it meets on out} -160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -20 0 0 {name=l7 lab=on}
C {lab_pin.sym} 240 -20 0 1 {name=l8 lab=vss}
N 220 -20 240 -20 {lab=vss}
N 220 10 220 40 {lab=out}
N 220 40 220 60 {lab=out}
N 220 60 220 90 {lab=out}
N 220 60 420 60 {lab=out}
N 420 60 420 90 {lab=out}
C {lab_pin.sym} 220 40 0 0 {name=l9 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l10 lab=off}
C {lab_pin.sym} 640 -160 0 1 {name=l11 lab=vss}
N 620 -160 640 -160 {lab=vss}
T {dump} 650 -200 0 0 0.2 0.2 {}
N 620 -130 620 -50 {lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -20 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 640 -20 0 1 {name=l13 lab=vss}
N 620 -20 640 -20 {lab=vss}
N 620 10 620 360 {lab=vss}
T {always on, gives the dump path the drop of two switches} 650 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 120 0 0 {name=C l=7.4u w=7.4u m=1 model=cap_cmim spiceprefix=X}
T {with the sar island, about 200 fF on out} 40 110 0 0 0.2 0.2 {}
N 220 150 220 200 {lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 230 0 0 {name=MB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l14 lab=track}
C {lab_pin.sym} 240 230 0 1 {name=l15 lab=vss}
N 220 230 240 230 {lab=vss}
N 220 260 220 360 {lab=vss}
T {bottom plate, opens before sample rises} 20 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l16 lab=reset}
C {lab_pin.sym} 440 120 0 1 {name=l17 lab=vss}
N 420 120 440 120 {lab=vss}
N 420 150 420 360 {lab=vss}
T {reset to vss, 200 fF in well under 1 ns} 450 80 0 0 0.2 0.2 {}
