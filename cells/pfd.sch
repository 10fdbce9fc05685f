v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p2 lab=fb}
C {opin.sym} -400 120 0 0 {name=p3 lab=up}
C {opin.sym} -400 160 0 0 {name=p4 lab=upb}
C {opin.sym} -400 200 0 0 {name=p5 lab=dn}
C {opin.sym} -400 240 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 90 -20 0 0 {name=l1 lab=qup}
C {lab_pin.sym} 90 0 0 0 {name=l2 lab=qupb}
C {lab_pin.sym} -90 -20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l5 lab=clear}
T {reference flop, only the rising edge counts} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 390 -20 0 0 {name=l6 lab=qdn}
C {lab_pin.sym} 390 0 0 0 {name=l7 lab=qdnb}
C {lab_pin.sym} 210 -20 0 0 {name=l8 lab=fb}
C {lab_pin.sym} 210 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 210 20 0 0 {name=l10 lab=clear}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 0 0 0 {name=xmatch VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=unused}
T {fb dummy for the tvc delay line on ref} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 0 0 0 {name=xand VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 0 0 0 {name=l13 lab=both}
C {lab_pin.sym} 840 -20 0 0 {name=l14 lab=qup}
C {lab_pin.sym} 840 20 0 0 {name=l15 lab=qdn}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 0 0 0 {name=xdelay VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=both}
C {lab_pin.sym} 1240 0 0 0 {name=l17 lab=clear}
T {reset delay, keeps both outputs at full swing near zero phase} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 0 0 0 {name=xbup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=qupb}
C {lab_pin.sym} 1540 0 0 0 {name=l19 lab=up}
T {up from Q_N, upb from Q: up rises a stage before upb falls, so the tvc steering makes before it breaks} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 200 0 0 {name=xbupb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l20 lab=qup}
C {lab_pin.sym} 40 200 0 0 {name=l21 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 200 0 0 {name=xbdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 200 0 0 {name=l22 lab=qdnb}
C {lab_pin.sym} 340 200 0 0 {name=l23 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 200 0 0 {name=xbdnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 200 0 0 {name=l24 lab=qdn}
C {lab_pin.sym} 640 200 0 0 {name=l25 lab=dnb}
C {capa.sym} 900 200 0 0 {name=cw_up m=1 value=6f}
C {lab_pin.sym} 900 170 0 0 {name=l26 lab=up}
C {lab_pin.sym} 900 230 0 0 {name=l27 lab=vss}
C {capa.sym} 1200 200 0 0 {name=cw_upb m=1 value=6f}
C {lab_pin.sym} 1200 170 0 0 {name=l28 lab=upb}
C {lab_pin.sym} 1200 230 0 0 {name=l29 lab=vss}
C {capa.sym} 1500 200 0 0 {name=cw_dn m=1 value=6f}
C {lab_pin.sym} 1500 170 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1500 230 0 0 {name=l31 lab=vss}
C {capa.sym} 0 400 0 0 {name=cw_dnb m=1 value=6f}
C {lab_pin.sym} 0 370 0 0 {name=l32 lab=dnb}
C {lab_pin.sym} 0 430 0 0 {name=l33 lab=vss}
