v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arms the next bit once this bit is set and the comparator fires again, then holds} -400 -340 0 0 0.3 0.3 {}
T {clk rises only after the comparator has reset, so the decision that set h or l has already ended} -400 -300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=h}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=l}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=keep}
C {opin.sym} -300 -200 0 0 {name=p5 lab=arm}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=keep}
C {lab_pin.sym} 20 -220 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -250 0 0 {name=l3 lab=vdd}
T {precharge on keep low} -160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MK l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -220 0 0 {name=l4 lab=arm}
C {lab_pin.sym} 180 -220 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -250 0 1 {name=l6 lab=vdd}
T {keeper, weak} 190 -280 0 0 0.2 0.2 {}
N 20 -190 20 -160 {lab=armb}
N 20 -160 180 -160 {lab=armb}
N 180 -160 180 -190 {lab=armb}
N 180 -160 260 -160 {lab=armb}
N 20 -160 20 -130 {lab=armb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {1 um, done well inside one compare} -240 -60 0 0 0.2 0.2 {}
N 20 -70 20 -40 {lab=sa}
N 20 -40 160 -40 {lab=sa}
N 20 -40 20 -10 {lab=sa}
N 160 -40 160 -10 {lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l9 lab=h}
C {lab_pin.sym} 20 20 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 20 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 0 {name=l12 lab=l}
C {lab_pin.sym} 160 20 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 160 50 0 1 {name=l14 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -160 0 0 {name=xarm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -160 0 1 {name=l15 lab=arm}
C {lab_pin.sym} 260 -160 0 0 {name=l16 lab=armb}
