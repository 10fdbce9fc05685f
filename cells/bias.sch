v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 4720 -200 1 0 {name=p1 lab=ibias_cp}
C {opin.sym} 5000 -200 1 0 {name=p2 lab=ibias_tvc}
C {opin.sym} 5760 -120 1 0 {name=p3 lab=ibias_ring}
C {opin.sym} 6020 -120 1 0 {name=p4 lab=ibias_dac}
C {opin.sym} 6280 -120 1 0 {name=p5 lab=ibias_div2}
C {opin.sym} 6540 -120 1 0 {name=p6 lab=ibias_c2c_out}
C {opin.sym} 6800 -120 1 0 {name=p7 lab=ibias_c2c_fb}
C {opin.sym} 4440 2300 0 0 {name=p8 lab=vrefp}
C {opin.sym} 4440 1620 0 0 {name=p9 lab=vrefn}
C {opin.sym} 4440 1000 0 0 {name=p10 lab=vfine_ref}
C {iopin.sym} 5240 -500 0 1 {name=p11 lab=vcml}
C {iopin.sym} 2800 -440 0 1 {name=p12 lab=vdd}
C {iopin.sym} 2800 440 0 1 {name=p13 lab=vss}
T {constant-gm core} 3000 -600 0 0 0.3 0.3 {}
T {start-up} 3720 -600 0 0 0.3 0.3 {}
T {output pmos line} 4480 -600 0 0 0.3 0.3 {}
T {level shift to vcml} 5200 -600 0 0 0.3 0.3 {}
T {vcml outputs} 5720 -600 0 0 0.3 0.3 {}
N 2800 -440 3120 -440 {lab=vdd}
N 3120 -440 3320 -440 {lab=vdd}
N 3320 -440 3820 -440 {lab=vdd}
N 3820 -440 4520 -440 {lab=vdd}
N 4520 -440 4720 -440 {lab=vdd}
N 4720 -440 5000 -440 {lab=vdd}
N 2800 440 3120 440 {lab=vss}
N 3120 440 3320 440 {lab=vss}
N 3320 440 3820 440 {lab=vss}
N 3820 440 4520 440 {lab=vss}
N 4520 440 5320 440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -360 0 1 {name=MP1 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 3120 -440 3120 -390 {lab=vdd}
N 3120 -360 3100 -360 {lab=vdd}
C {lab_pin.sym} 3100 -360 0 0 {name=l301 sig_type=std_logic lab=vdd}
T {16 cells of 1.25 uA, weak inversion} 2840 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 -240 0 0 {name=RC w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3320 -440 3320 -390 {lab=vdd}
N 3320 -360 3340 -360 {lab=vdd}
C {lab_pin.sym} 3340 -360 0 1 {name=l302 sig_type=std_logic lab=vdd}
N 3160 -360 3280 -360 {lab=vbp}
N 3280 -360 3280 -300 {lab=vbp}
N 3280 -300 3320 -300 {lab=vbp}
N 3320 -330 3320 -300 {lab=vbp}
N 3320 -300 3320 -150 {lab=vbp}
N 3320 -300 3380 -300 {lab=vbp}
C {lab_pin.sym} 3380 -300 0 1 {name=l303 sig_type=std_logic lab=vbp}
N 3120 -330 3120 -310 {lab=vcn}
N 3120 -310 3120 -290 {lab=vcn}
N 3120 -290 3120 -270 {lab=vcn}
N 3120 -310 3060 -310 {lab=vcn}
N 3060 -310 3060 -120 {lab=vcn}
N 3060 -120 3080 -120 {lab=vcn}
N 3120 -290 3250 -290 {lab=vcn}
N 3250 -290 3250 -120 {lab=vcn}
N 3250 -120 3280 -120 {lab=vcn}
C {lab_pin.sym} 3060 -310 0 0 {name=l304 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -120 0 0 {name=MN1C l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {10 kohm lifts the cascode gate 0.2 V} 2810 -250 0 0 0.2 0.2 {}
N 3120 -210 3120 -180 {lab=vbn}
N 3120 -180 3120 -150 {lab=vbn}
N 3120 -180 3190 -180 {lab=vbn}
N 3190 -180 3190 0 {lab=vbn}
C {lab_pin.sym} 3190 -180 0 1 {name=l309 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 0 0 1 {name=MN1 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 3120 -120 3140 -120 {lab=vss}
C {lab_pin.sym} 3140 -120 0 1 {name=l305 sig_type=std_logic lab=vss}
T {cascode, lv nmos rout is poor} 2850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -360 0 0 {name=MP2 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 3320 -120 3340 -120 {lab=vss}
C {lab_pin.sym} 3340 -120 0 1 {name=l306 sig_type=std_logic lab=vss}
N 3120 -90 3120 -30 {lab=n1}
N 3320 -90 3320 -30 {lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -120 0 0 {name=MN2C l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 3120 0 3100 0 {lab=vss}
C {lab_pin.sym} 3100 0 0 0 {name=l307 sig_type=std_logic lab=vss}
T {2.5 uA a cell, weak inversion} 2880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MN2 l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N 3320 0 3340 0 {lab=vss}
C {lab_pin.sym} 3340 0 0 1 {name=l308 sig_type=std_logic lab=vss}
T {K = 4} 3440 -10 0 0 0.2 0.2 {}
N 3160 0 3190 0 {lab=vbn}
N 3190 0 3280 0 {lab=vbn}
N 3120 30 3120 440 {lab=vss}
N 3320 30 3320 90 {lab=ns}
C {sg13g2_pr/rppd.sym} 3320 120 0 0 {name=RS w=1u l=6.79u model=rppd body=vss spiceprefix=X b=0 m=1}
T {half rppd, half rsil: 1.6e-3/K offsets the PTAT core} 3460 110 0 0 0.2 0.2 {}
N 3320 150 3320 210 {lab=nsr}
C {sg13g2_pr/rsil.sym} 3320 240 0 0 {name=RSS w=0.5u l=131.6u model=rsil body=vss spiceprefix=X b=0 m=1}
T {1.8 kohm rsil} 3460 230 0 0 0.2 0.2 {}
N 3320 270 3320 440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -360 0 0 {name=MPS l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 -440 3820 -390 {lab=vdd}
N 3820 -360 3840 -360 {lab=vdd}
C {lab_pin.sym} 3840 -360 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -360 0 0 {name=l311 sig_type=std_logic lab=vss}
T {weak pull-up, under 1 uA} 3600 -395 0 0 0.2 0.2 {}
N 3820 -330 3820 -300 {lab=start}
N 3820 -300 3820 -270 {lab=start}
N 3820 -300 3980 -300 {lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -240 0 0 {name=MNS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3820 -240 3840 -240 {lab=vss}
C {lab_pin.sym} 3840 -240 0 1 {name=l312 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 -240 0 0 {name=l313 sig_type=std_logic lab=vbn}
T {releases once vbn is up} 3600 -225 0 0 0.2 0.2 {}
N 3820 -210 3820 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -300 0 0 {name=MNI l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 -300 4040 -300 {lab=vss}
C {lab_pin.sym} 4040 -300 0 1 {name=l314 sig_type=std_logic lab=vss}
T {pulls vbp down, lifts vcn, off once vcn is up} 4080 -310 0 0 0.2 0.2 {}
N 4020 -330 4020 -360 {lab=vbp}
N 4020 -360 4060 -360 {lab=vbp}
C {lab_pin.sym} 4060 -360 0 1 {name=l315 sig_type=std_logic lab=vbp}
N 4020 -270 4020 -240 {lab=vcn}
N 4020 -240 4060 -240 {lab=vcn}
C {lab_pin.sym} 4060 -240 0 1 {name=l316 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MNO l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 4520 -440 4520 -390 {lab=vdd}
N 4520 -360 4500 -360 {lab=vdd}
C {lab_pin.sym} 4500 -360 0 0 {name=l317 sig_type=std_logic lab=vdd}
N 4520 -330 4520 -300 {lab=vbo}
N 4520 -300 4520 -150 {lab=vbo}
N 4560 -360 4600 -360 {lab=vbo}
N 4600 -360 4680 -360 {lab=vbo}
N 4600 -360 4600 -300 {lab=vbo}
N 4600 -300 4520 -300 {lab=vbo}
C {lab_pin.sym} 4600 -300 0 1 {name=l318 sig_type=std_logic lab=vbo}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -120 0 0 {name=MNOC l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 4520 -120 4540 -120 {lab=vss}
C {lab_pin.sym} 4540 -120 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 -120 0 0 {name=l320 sig_type=std_logic lab=vcn}
T {copy keeps the gate load off the core loop} 4200 -140 0 0 0.2 0.2 {}
N 4520 -90 4520 -30 {lab=no}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -360 0 1 {name=MPOD l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 4520 0 4540 0 {lab=vss}
C {lab_pin.sym} 4540 0 0 1 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 0 0 0 {name=l322 sig_type=std_logic lab=vbn}
N 4520 30 4520 440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -360 0 0 {name=MPO_ibias_cp l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 4720 -440 4720 -390 {lab=vdd}
N 4720 -360 4740 -360 {lab=vdd}
C {lab_pin.sym} 4740 -360 0 1 {name=l323 sig_type=std_logic lab=vdd}
N 4720 -330 4720 -200 {lab=ibias_cp}
T {same cell and bias as MPOD} 4730 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -360 0 0 {name=MPO_ibias_tvc l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 5000 -440 5000 -390 {lab=vdd}
N 5000 -360 5020 -360 {lab=vdd}
C {lab_pin.sym} 5020 -360 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4960 -360 0 0 {name=l325 sig_type=std_logic lab=vbo}
N 5000 -330 5000 -200 {lab=ibias_tvc}
N 5240 -500 5320 -500 {lab=vcml}
N 5320 -500 5760 -500 {lab=vcml}
N 5760 -500 6020 -500 {lab=vcml}
N 6020 -500 6280 -500 {lab=vcml}
N 6280 -500 6540 -500 {lab=vcml}
N 6540 -500 6800 -500 {lab=vcml}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 240 0 0 {name=MNH l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 5320 -500 5320 -390 {lab=vcml}
N 5320 -360 5340 -360 {lab=vcml}
C {lab_pin.sym} 5340 -360 0 1 {name=l326 sig_type=std_logic lab=vcml}
T {20 uA near 1.1 V} 5430 -370 0 0 0.2 0.2 {}
N 5320 -330 5320 -270 {lab=hx}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 120 0 0 {name=MNHC l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 5320 -240 5300 -240 {lab=vcml}
C {lab_pin.sym} 5300 -240 0 0 {name=l327 sig_type=std_logic lab=vcml}
T {low-voltage cascode mirror} 5430 -250 0 0 0.2 0.2 {}
N 5320 -210 5320 -180 {lab=vbh}
N 5320 -180 5320 -150 {lab=vbh}
N 5320 -180 5240 -180 {lab=vbh}
N 5240 -180 5240 -360 {lab=vbh}
N 5240 -360 5280 -360 {lab=vbh}
C {lab_pin.sym} 5240 -180 0 0 {name=l328 sig_type=std_logic lab=vbh}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 0 0 0 {name=MNHV l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {15 kohm, 0.3 V for the hv cascode} 5430 -130 0 0 0.2 0.2 {}
N 5320 -90 5320 -60 {lab=vch}
N 5320 -60 5320 -30 {lab=vch}
N 5320 -60 5400 -60 {lab=vch}
N 5400 -60 5400 -240 {lab=vch}
N 5400 -240 5360 -240 {lab=vch}
C {lab_pin.sym} 5400 -60 0 1 {name=l329 sig_type=std_logic lab=vch}
C {sg13g2_pr/rppd.sym} 5320 -120 0 0 {name=RH w=0.5u l=28.9u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5320 0 5340 0 {lab=vss}
C {lab_pin.sym} 5340 0 0 1 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 0 0 0 {name=l331 sig_type=std_logic lab=vdd}
T {takes the vcml swing off the lv pair} 5430 -10 0 0 0.2 0.2 {}
N 5320 30 5320 90 {lab=nhc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5340 -240 0 1 {name=MPHC l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 120 5340 120 {lab=vss}
C {lab_pin.sym} 5340 120 0 1 {name=l332 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 120 0 0 {name=l333 sig_type=std_logic lab=vcn}
N 5320 150 5320 210 {lab=nh}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -360 0 0 {name=MPH l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 240 5340 240 {lab=vss}
C {lab_pin.sym} 5340 240 0 1 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5280 240 0 0 {name=l335 sig_type=std_logic lab=vbn}
N 5320 270 5320 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5740 -360 0 0 {name=MPO_ibias_ring l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5760 -500 5760 -390 {lab=vcml}
N 5760 -360 5780 -360 {lab=vcml}
C {lab_pin.sym} 5780 -360 0 1 {name=l336 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 5720 -360 0 0 {name=l337 sig_type=std_logic lab=vbh}
N 5760 -330 5760 -270 {lab=h_ibias_ring}
C {sg13g2_pr/sg13_hv_pmos.sym} 5740 -240 0 0 {name=MPOC_ibias_ring l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5760 -240 5780 -240 {lab=vcml}
C {lab_pin.sym} 5780 -240 0 1 {name=l338 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 5720 -240 0 0 {name=l339 sig_type=std_logic lab=vch}
N 5760 -210 5760 -120 {lab=ibias_ring}
T {cascode holds 0.1% from 0.3 to 1.0 V} 5700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -360 0 0 {name=MPO_ibias_dac l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6020 -500 6020 -390 {lab=vcml}
N 6020 -360 6040 -360 {lab=vcml}
C {lab_pin.sym} 6040 -360 0 1 {name=l340 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 5980 -360 0 0 {name=l341 sig_type=std_logic lab=vbh}
N 6020 -330 6020 -270 {lab=h_ibias_dac}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -240 0 0 {name=MPOC_ibias_dac l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6020 -240 6040 -240 {lab=vcml}
C {lab_pin.sym} 6040 -240 0 1 {name=l342 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 5980 -240 0 0 {name=l343 sig_type=std_logic lab=vch}
N 6020 -210 6020 -120 {lab=ibias_dac}
C {sg13g2_pr/sg13_hv_pmos.sym} 6260 -360 0 0 {name=MPO_ibias_div2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6280 -500 6280 -390 {lab=vcml}
N 6280 -360 6300 -360 {lab=vcml}
C {lab_pin.sym} 6300 -360 0 1 {name=l344 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 6240 -360 0 0 {name=l345 sig_type=std_logic lab=vbh}
N 6280 -330 6280 -270 {lab=h_ibias_div2}
C {sg13g2_pr/sg13_hv_pmos.sym} 6260 -240 0 0 {name=MPOC_ibias_div2 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6280 -240 6300 -240 {lab=vcml}
C {lab_pin.sym} 6300 -240 0 1 {name=l346 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 6240 -240 0 0 {name=l347 sig_type=std_logic lab=vch}
N 6280 -210 6280 -120 {lab=ibias_div2}
C {sg13g2_pr/sg13_hv_pmos.sym} 6520 -360 0 0 {name=MPO_ibias_c2c_out l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6540 -500 6540 -390 {lab=vcml}
N 6540 -360 6560 -360 {lab=vcml}
C {lab_pin.sym} 6560 -360 0 1 {name=l348 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 6500 -360 0 0 {name=l349 sig_type=std_logic lab=vbh}
N 6540 -330 6540 -270 {lab=h_ibias_c2c_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 6520 -240 0 0 {name=MPOC_ibias_c2c_out l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6540 -240 6560 -240 {lab=vcml}
C {lab_pin.sym} 6560 -240 0 1 {name=l350 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 6500 -240 0 0 {name=l351 sig_type=std_logic lab=vch}
N 6540 -210 6540 -120 {lab=ibias_c2c_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 6780 -360 0 0 {name=MPO_ibias_c2c_fb l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6800 -500 6800 -390 {lab=vcml}
N 6800 -360 6820 -360 {lab=vcml}
C {lab_pin.sym} 6820 -360 0 1 {name=l352 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 6760 -360 0 0 {name=l353 sig_type=std_logic lab=vbh}
N 6800 -330 6800 -270 {lab=h_ibias_c2c_fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 6780 -240 0 0 {name=MPOC_ibias_c2c_fb l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6800 -240 6820 -240 {lab=vcml}
C {lab_pin.sym} 6820 -240 0 1 {name=l354 sig_type=std_logic lab=vcml}
C {lab_pin.sym} 6760 -240 0 0 {name=l355 sig_type=std_logic lab=vch}
N 6800 -210 6800 -120 {lab=ibias_c2c_fb}
T {reference ladder} 2900 700 0 0 0.3 0.3 {}
C {lab_pin.sym} 2960 800 0 0 {name=l356 sig_type=std_logic lab=vdd}
N 2960 800 3000 800 {lab=vdd}
N 3000 800 3760 800 {lab=vdd}
N 3760 800 4200 800 {lab=vdd}
N 3000 800 3000 850 {lab=vdd}
C {sg13g2_pr/rppd.sym} 3000 880 0 0 {name=RL3 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm, ladder of 10 kohm units} 2780 870 0 0 0.2 0.2 {}
N 3000 910 3000 940 {lab=tap_p}
N 3000 940 3000 970 {lab=tap_p}
N 3000 940 3240 940 {lab=tap_p}
N 3240 940 3300 940 {lab=tap_p}
C {lab_pin.sym} 3300 940 0 1 {name=l357 sig_type=std_logic lab=tap_p}
C {sg13g2_pr/rppd.sym} 3000 1000 0 0 {name=RL2 w=0.5u l=58.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 1000 0 0 {name=l358 sig_type=std_logic lab=vss}
T {1 pF} 3370 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1120 0 0 {name=RL1 w=0.5u l=19.19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kohm} 2920 990 0 0 0.2 0.2 {}
N 3000 1030 3000 1060 {lab=tap_f}
N 3000 1060 3000 1090 {lab=tap_f}
N 3000 1060 3240 1060 {lab=tap_f}
N 3240 1060 3300 1060 {lab=tap_f}
C {lab_pin.sym} 3300 1060 0 1 {name=l359 sig_type=std_logic lab=tap_f}
C {sg13g2_pr/rppd.sym} 3000 1240 0 0 {name=RL0 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 1120 0 0 {name=l360 sig_type=std_logic lab=vss}
T {1 pF, tap settles in 30 ns} 3370 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 1090 0 0 {name=CTF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {10 kohm} 2920 1110 0 0 0.2 0.2 {}
N 3000 1150 3000 1180 {lab=tap_n}
N 3000 1180 3000 1210 {lab=tap_n}
N 3000 1180 3240 1180 {lab=tap_n}
N 3240 1180 3300 1180 {lab=tap_n}
C {lab_pin.sym} 3300 1180 0 1 {name=l361 sig_type=std_logic lab=tap_n}
C {sg13g2_pr/cap_cmim.sym} 3240 970 0 0 {name=CTP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 3240 1240 0 0 {name=l362 sig_type=std_logic lab=vss}
T {1 pF} 3370 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 1210 0 0 {name=CTN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {40 kohm} 2920 1230 0 0 0.2 0.2 {}
N 3000 1270 3000 1300 {lab=vss}
C {lab_pin.sym} 3000 1300 0 0 {name=l363 sig_type=std_logic lab=vss}
T {vfine_ref buffer} 3960 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 880 0 0 {name=MPFT l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 3760 800 3760 850 {lab=vdd}
N 3760 880 3780 880 {lab=vdd}
C {lab_pin.sym} 3780 880 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 880 0 0 {name=l365 sig_type=std_logic lab=vbo}
T {5 uA tail} 3830 870 0 0 0.2 0.2 {}
N 3760 910 3760 960 {lab=F_tail}
N 3660 960 3760 960 {lab=F_tail}
N 3760 960 3860 960 {lab=F_tail}
N 3660 960 3660 990 {lab=F_tail}
N 3860 960 3860 990 {lab=F_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1020 0 0 {name=MPF1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3660 1020 3680 1020 {lab=vdd}
C {lab_pin.sym} 3680 1020 0 1 {name=l366 sig_type=std_logic lab=vdd}
T {pmos pair, inputs of 0.4 and 0.5 V} 3790 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 1020 0 1 {name=MPF2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3860 1020 3840 1020 {lab=vdd}
C {lab_pin.sym} 3840 1020 0 0 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 1020 0 1 {name=l368 sig_type=std_logic lab=tap_f}
N 3660 1050 3660 1140 {lab=F_d}
N 3660 1140 3660 1170 {lab=F_d}
N 3740 1200 3740 1140 {lab=F_d}
N 3740 1140 3660 1140 {lab=F_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1200 0 1 {name=MNFD l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3660 1200 3640 1200 {lab=vss}
C {lab_pin.sym} 3640 1200 0 0 {name=l369 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1200 0 0 {name=MNFM l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3860 1200 3880 1200 {lab=vss}
C {lab_pin.sym} 3880 1200 0 1 {name=l370 sig_type=std_logic lab=vss}
N 3700 1200 3740 1200 {lab=F_d}
N 3740 1200 3820 1200 {lab=F_d}
N 3860 1050 3860 1120 {lab=F_o}
N 3860 1120 3860 1170 {lab=F_o}
N 3860 1120 3920 1120 {lab=F_o}
N 3920 1120 4160 1120 {lab=F_o}
N 3920 1120 3920 1060 {lab=F_o}
N 3920 1060 3950 1060 {lab=F_o}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1120 0 0 {name=MNFO l=1u w=1u ng=1 m=150 model=sg13_lv_nmos spiceprefix=X}
T {2 kohm nulling resistor} 3925 1078 0 0 0.2 0.2 {}
N 4010 1060 4070 1060 {lab=F_z}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 880 0 0 {name=MPFS l=1u w=4u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
T {1.5 pF miller} 4135 1005 0 0 0.2 0.2 {}
N 4130 1060 4200 1060 {lab=vfine_ref}
C {sg13g2_pr/rppd.sym} 3980 1060 3 0 {name=RFZ w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4200 800 4200 850 {lab=vdd}
N 4200 880 4220 880 {lab=vdd}
C {lab_pin.sym} 4220 880 0 1 {name=l371 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 880 0 0 {name=l372 sig_type=std_logic lab=vbo}
T {188 uA source, short to keep vbo light} 4240 840 0 0 0.2 0.2 {}
N 4200 910 4200 1000 {lab=vfine_ref}
N 4200 1000 4200 1060 {lab=vfine_ref}
N 4200 1060 4200 1090 {lab=vfine_ref}
C {sg13g2_pr/cap_cmim.sym} 4100 1060 3 0 {name=CFC model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
N 4200 1120 4220 1120 {lab=vss}
C {lab_pin.sym} 4220 1120 0 1 {name=l373 sig_type=std_logic lab=vss}
T {sink, same density as the load} 4300 1130 0 0 0.2 0.2 {}
N 3660 1230 3660 1280 {lab=vss}
N 3860 1230 3860 1280 {lab=vss}
N 4200 1150 4200 1280 {lab=vss}
N 3660 1280 3860 1280 {lab=vss}
N 3860 1280 4200 1280 {lab=vss}
C {lab_pin.sym} 3660 1280 0 0 {name=l374 sig_type=std_logic lab=vss}
N 4200 1000 4280 1000 {lab=vfine_ref}
N 4280 1000 4360 1000 {lab=vfine_ref}
N 4360 1000 4440 1000 {lab=vfine_ref}
N 4360 1000 4360 1040 {lab=vfine_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1500 0 0 {name=MPNT l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 1100 0 0 {name=l375 sig_type=std_logic lab=vss}
N 4280 1000 4280 1340 {lab=vfine_ref}
N 4280 1340 3580 1340 {lab=vfine_ref}
N 3580 1340 3580 1020 {lab=vfine_ref}
N 3580 1020 3620 1020 {lab=vfine_ref}
T {vrefn buffer} 3960 1380 0 0 0.3 0.3 {}
C {lab_pin.sym} 3700 1420 0 0 {name=l376 sig_type=std_logic lab=vdd}
N 3700 1420 3760 1420 {lab=vdd}
N 3760 1420 4200 1420 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1640 0 0 {name=MPN1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3760 1420 3760 1470 {lab=vdd}
N 3760 1500 3780 1500 {lab=vdd}
C {lab_pin.sym} 3780 1500 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 1500 0 0 {name=l378 sig_type=std_logic lab=vbo}
N 3760 1530 3760 1580 {lab=N_tail}
N 3660 1580 3760 1580 {lab=N_tail}
N 3760 1580 3860 1580 {lab=N_tail}
N 3660 1580 3660 1610 {lab=N_tail}
N 3860 1580 3860 1610 {lab=N_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 1640 0 1 {name=MPN2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3660 1640 3680 1640 {lab=vdd}
C {lab_pin.sym} 3680 1640 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1820 0 1 {name=MNND l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3860 1640 3840 1640 {lab=vdd}
C {lab_pin.sym} 3840 1640 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 1640 0 1 {name=l381 sig_type=std_logic lab=tap_n}
N 3660 1670 3660 1760 {lab=N_d}
N 3660 1760 3660 1790 {lab=N_d}
N 3740 1820 3740 1760 {lab=N_d}
N 3740 1760 3660 1760 {lab=N_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1820 0 0 {name=MNNM l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 3660 1820 3640 1820 {lab=vss}
C {lab_pin.sym} 3640 1820 0 0 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1740 0 0 {name=MNNO l=1u w=1u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
N 3860 1820 3880 1820 {lab=vss}
C {lab_pin.sym} 3880 1820 0 1 {name=l383 sig_type=std_logic lab=vss}
N 3700 1820 3740 1820 {lab=N_d}
N 3740 1820 3820 1820 {lab=N_d}
N 3860 1670 3860 1740 {lab=N_o}
N 3860 1740 3860 1790 {lab=N_o}
N 3860 1740 3920 1740 {lab=N_o}
N 3920 1740 4160 1740 {lab=N_o}
N 3920 1740 3920 1680 {lab=N_o}
N 3920 1680 3950 1680 {lab=N_o}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 1500 0 0 {name=MPNS l=1u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 4010 1680 4070 1680 {lab=N_z}
C {sg13g2_pr/rppd.sym} 3980 1680 3 0 {name=RNZ w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4130 1680 4200 1680 {lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 4100 1680 3 0 {name=CNC model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
N 4200 1420 4200 1470 {lab=vdd}
N 4200 1500 4220 1500 {lab=vdd}
C {lab_pin.sym} 4220 1500 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 1500 0 0 {name=l385 sig_type=std_logic lab=vbo}
T {38 uA source} 4240 1460 0 0 0.2 0.2 {}
N 4200 1530 4200 1620 {lab=vrefn}
N 4200 1620 4200 1680 {lab=vrefn}
N 4200 1680 4200 1710 {lab=vrefn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 2360 0 0 {name=MNPT l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 4200 1740 4220 1740 {lab=vss}
C {lab_pin.sym} 4220 1740 0 1 {name=l386 sig_type=std_logic lab=vss}
N 3660 1850 3660 1900 {lab=vss}
N 3860 1850 3860 1900 {lab=vss}
N 4200 1770 4200 1900 {lab=vss}
N 3660 1900 3860 1900 {lab=vss}
N 3860 1900 4200 1900 {lab=vss}
C {lab_pin.sym} 3660 1900 0 0 {name=l387 sig_type=std_logic lab=vss}
N 4200 1620 4280 1620 {lab=vrefn}
N 4280 1620 4360 1620 {lab=vrefn}
N 4360 1620 4440 1620 {lab=vrefn}
N 4360 1620 4360 1660 {lab=vrefn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 2240 0 0 {name=MNP1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 1720 0 0 {name=l388 sig_type=std_logic lab=vss}
N 4280 1620 4280 1960 {lab=vrefn}
N 4280 1960 3580 1960 {lab=vrefn}
N 3580 1960 3580 1640 {lab=vrefn}
N 3580 1640 3620 1640 {lab=vrefn}
T {vrefp buffer} 3960 2000 0 0 0.3 0.3 {}
C {lab_pin.sym} 3620 2040 0 0 {name=l389 sig_type=std_logic lab=vdd}
N 3620 2040 3660 2040 {lab=vdd}
N 3660 2040 3860 2040 {lab=vdd}
N 3860 2040 4200 2040 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 2240 0 1 {name=MNP2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3660 2040 3660 2090 {lab=vdd}
N 3660 2120 3640 2120 {lab=vdd}
C {lab_pin.sym} 3640 2120 0 0 {name=l390 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 2120 0 1 {name=MPPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3860 2040 3860 2090 {lab=vdd}
N 3860 2120 3880 2120 {lab=vdd}
C {lab_pin.sym} 3880 2120 0 1 {name=l391 sig_type=std_logic lab=vdd}
N 3700 2120 3740 2120 {lab=P_d}
N 3740 2120 3820 2120 {lab=P_d}
N 3740 2120 3740 2180 {lab=P_d}
N 3740 2180 3660 2180 {lab=P_d}
N 3660 2150 3660 2180 {lab=P_d}
N 3660 2180 3660 2210 {lab=P_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 2120 0 0 {name=MPPM l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3660 2240 3680 2240 {lab=vss}
C {lab_pin.sym} 3680 2240 0 1 {name=l392 sig_type=std_logic lab=vss}
T {nmos pair for 0.8 V} 3790 2306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 2180 0 0 {name=MPPO l=1u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 3860 2240 3840 2240 {lab=vss}
C {lab_pin.sym} 3840 2240 0 0 {name=l393 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 2240 0 1 {name=l394 sig_type=std_logic lab=tap_p}
N 3860 2150 3860 2180 {lab=P_o}
N 3860 2180 3860 2210 {lab=P_o}
N 3860 2180 3980 2180 {lab=P_o}
N 3980 2180 4160 2180 {lab=P_o}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 2360 0 0 {name=MNPS l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 4200 2040 4200 2150 {lab=vdd}
N 4200 2180 4220 2180 {lab=vdd}
C {lab_pin.sym} 4220 2180 0 1 {name=l395 sig_type=std_logic lab=vdd}
T {source, same density as the load} 4220 2130 0 0 0.2 0.2 {}
N 3980 2180 3980 2260 {lab=P_o}
C {sg13g2_pr/rppd.sym} 4010 2260 3 0 {name=RPZ w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4040 2260 4070 2260 {lab=P_z}
C {sg13g2_pr/cap_cmim.sym} 4100 2260 3 0 {name=CPC model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
N 4130 2260 4200 2260 {lab=vrefp}
N 4200 2210 4200 2260 {lab=vrefp}
N 4200 2260 4200 2300 {lab=vrefp}
N 4200 2300 4200 2330 {lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 4360 1070 0 0 {name=CD_vfine_ref model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
N 4200 2360 4220 2360 {lab=vss}
C {lab_pin.sym} 4220 2360 0 1 {name=l396 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4160 2360 0 0 {name=l397 sig_type=std_logic lab=vbn}
T {sink} 4120 2375 0 0 0.2 0.2 {}
N 3660 2270 3660 2300 {lab=P_tail}
N 3860 2270 3860 2300 {lab=P_tail}
N 3660 2300 3760 2300 {lab=P_tail}
N 3760 2300 3860 2300 {lab=P_tail}
N 3760 2300 3760 2330 {lab=P_tail}
C {sg13g2_pr/cap_cmim.sym} 4360 1690 0 0 {name=CD_vrefn model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
N 3760 2360 3780 2360 {lab=vss}
C {lab_pin.sym} 3780 2360 0 1 {name=l398 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 2360 0 0 {name=l399 sig_type=std_logic lab=vbn}
T {5 uA tail} 3620 2370 0 0 0.2 0.2 {}
N 3760 2390 3760 2440 {lab=vss}
N 4200 2390 4200 2440 {lab=vss}
N 3760 2440 4200 2440 {lab=vss}
C {lab_pin.sym} 3760 2440 0 0 {name=l400 sig_type=std_logic lab=vss}
N 4200 2300 4280 2300 {lab=vrefp}
N 4280 2300 4360 2300 {lab=vrefp}
N 4360 2300 4440 2300 {lab=vrefp}
N 4360 2300 4360 2340 {lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 4360 2370 0 0 {name=CD_vrefp model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4360 2400 0 0 {name=l401 sig_type=std_logic lab=vss}
T {10 pF, a 64 fC CDAC kick moves it 6 mV} 4380 2420 0 0 0.2 0.2 {}
N 4280 2300 4280 2480 {lab=vrefp}
N 4280 2480 3580 2480 {lab=vrefp}
N 3580 2480 3580 2240 {lab=vrefp}
N 3580 2240 3620 2240 {lab=vrefp}
T {wire loads} 2900 2560 0 0 0.3 0.3 {}
C {capa.sym} 3000 2660 0 0 {name=cw_vbp m=1 value=10f}
C {lab_pin.sym} 3000 2630 0 1 {name=l402 sig_type=std_logic lab=vbp}
C {capa.sym} 3200 2660 0 0 {name=cw_vbo m=1 value=10f}
C {lab_pin.sym} 3200 2630 0 1 {name=l403 sig_type=std_logic lab=vbo}
C {capa.sym} 3400 2660 0 0 {name=cw_vbn m=1 value=10f}
C {lab_pin.sym} 3400 2630 0 1 {name=l404 sig_type=std_logic lab=vbn}
C {capa.sym} 3600 2660 0 0 {name=cw_vcn m=1 value=10f}
C {lab_pin.sym} 3600 2630 0 1 {name=l405 sig_type=std_logic lab=vcn}
C {capa.sym} 3800 2660 0 0 {name=cw_vbh m=1 value=10f}
C {lab_pin.sym} 3800 2630 0 1 {name=l406 sig_type=std_logic lab=vbh}
C {capa.sym} 4000 2660 0 0 {name=cw_vch m=1 value=10f}
C {lab_pin.sym} 4000 2630 0 1 {name=l407 sig_type=std_logic lab=vch}
C {capa.sym} 4200 2660 0 0 {name=cw_ibias_cp m=1 value=20f}
C {lab_pin.sym} 4200 2630 0 1 {name=l408 sig_type=std_logic lab=ibias_cp}
C {capa.sym} 4400 2660 0 0 {name=cw_ibias_tvc m=1 value=20f}
C {lab_pin.sym} 4400 2630 0 1 {name=l409 sig_type=std_logic lab=ibias_tvc}
C {lab_pin.sym} 2960 2720 0 0 {name=l410 sig_type=std_logic lab=vss}
N 2960 2720 3000 2720 {lab=vss}
N 3000 2720 3200 2720 {lab=vss}
N 3200 2720 3400 2720 {lab=vss}
N 3400 2720 3600 2720 {lab=vss}
N 3600 2720 3800 2720 {lab=vss}
N 3800 2720 4000 2720 {lab=vss}
N 4000 2720 4200 2720 {lab=vss}
N 4200 2720 4400 2720 {lab=vss}
N 3000 2690 3000 2720 {lab=vss}
N 3200 2690 3200 2720 {lab=vss}
N 3400 2690 3400 2720 {lab=vss}
N 3600 2690 3600 2720 {lab=vss}
N 3800 2690 3800 2720 {lab=vss}
N 4000 2690 4000 2720 {lab=vss}
N 4200 2690 4200 2720 {lab=vss}
N 4400 2690 4400 2720 {lab=vss}
C {capa.sym} 3000 2860 0 0 {name=cw_ibias_ring m=1 value=20f}
C {lab_pin.sym} 3000 2830 0 1 {name=l411 sig_type=std_logic lab=ibias_ring}
C {capa.sym} 3200 2860 0 0 {name=cw_ibias_dac m=1 value=20f}
C {lab_pin.sym} 3200 2830 0 1 {name=l412 sig_type=std_logic lab=ibias_dac}
C {capa.sym} 3400 2860 0 0 {name=cw_ibias_div2 m=1 value=20f}
C {lab_pin.sym} 3400 2830 0 1 {name=l413 sig_type=std_logic lab=ibias_div2}
C {capa.sym} 3600 2860 0 0 {name=cw_ibias_c2c_out m=1 value=20f}
C {lab_pin.sym} 3600 2830 0 1 {name=l414 sig_type=std_logic lab=ibias_c2c_out}
C {capa.sym} 3800 2860 0 0 {name=cw_ibias_c2c_fb m=1 value=20f}
C {lab_pin.sym} 3800 2830 0 1 {name=l415 sig_type=std_logic lab=ibias_c2c_fb}
C {capa.sym} 4000 2860 0 0 {name=cw_vrefp m=1 value=30f}
C {lab_pin.sym} 4000 2830 0 1 {name=l416 sig_type=std_logic lab=vrefp}
C {capa.sym} 4200 2860 0 0 {name=cw_vrefn m=1 value=30f}
C {lab_pin.sym} 4200 2830 0 1 {name=l417 sig_type=std_logic lab=vrefn}
C {capa.sym} 4400 2860 0 0 {name=cw_vfine_ref m=1 value=30f}
C {lab_pin.sym} 4400 2830 0 1 {name=l418 sig_type=std_logic lab=vfine_ref}
C {lab_pin.sym} 2960 2920 0 0 {name=l419 sig_type=std_logic lab=vss}
N 2960 2920 3000 2920 {lab=vss}
N 3000 2920 3200 2920 {lab=vss}
N 3200 2920 3400 2920 {lab=vss}
N 3400 2920 3600 2920 {lab=vss}
N 3600 2920 3800 2920 {lab=vss}
N 3800 2920 4000 2920 {lab=vss}
N 4000 2920 4200 2920 {lab=vss}
N 4200 2920 4400 2920 {lab=vss}
N 3000 2890 3000 2920 {lab=vss}
N 3200 2890 3200 2920 {lab=vss}
N 3400 2890 3400 2920 {lab=vss}
N 3600 2890 3600 2920 {lab=vss}
N 3800 2890 3800 2920 {lab=vss}
N 4000 2890 4000 2920 {lab=vss}
N 4200 2890 4200 2920 {lab=vss}
N 4400 2890 4400 2920 {lab=vss}
C {lab_pin.sym} 3820 -330 0 1 {name=lnet_start sig_type=std_logic lab=start}
