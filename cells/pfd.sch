v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p2 lab=fb}
C {opin.sym} 800 -200 0 0 {name=p3 lab=up}
C {opin.sym} 800 -80 0 0 {name=p4 lab=upb}
C {opin.sym} 800 200 0 0 {name=p5 lab=dn}
C {opin.sym} 800 80 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -300 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 340 0 1 {name=p8 lab=vss}
T {tri-state pfd, both flops are cleared one reset delay after both have risen} -400 -400 0 0 0.3 0.3 {}

C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -100 2 1 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
T {reference flop, only
the rising edge counts} -60 -185 0 0 0.2 0.2 {}
N -400 -80 -90 -80 {lab=ref}
C {lab_pin.sym} -90 -100 0 0 {name=l1 lab=vdd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 100 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
N -400 80 -300 80 {lab=fb}
N -300 80 -90 80 {lab=fb}
C {lab_pin.sym} -90 100 0 0 {name=l2 lab=vdd}

C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 240 0 0 {name=xmatch VDD=vdd VSS=vss prefix=sg13g2_}
T {fb dummy for the tvc delay line on ref} -330 275 0 0 0.2 0.2 {}
N -300 80 -300 240 {lab=fb}
N -300 240 -240 240 {lab=fb}
C {lab_pin.sym} -160 240 0 1 {name=l3 lab=unused}

N -90 -120 -150 -120 {lab=clear}
N -150 -120 -150 0 {lab=clear}
N -150 0 -150 120 {lab=clear}
N -150 120 -90 120 {lab=clear}
N 90 -80 440 -80 {lab=qup}
N 440 -80 560 -80 {lab=qup}
N 440 -80 440 -20 {lab=qup}
N 440 -20 400 -20 {lab=qup}
N 90 80 440 80 {lab=qdn}
N 440 80 560 80 {lab=qdn}
N 440 80 440 20 {lab=qdn}
N 440 20 400 20 {lab=qdn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 340 0 0 1 {name=xand VDD=vdd VSS=vss prefix=sg13g2_}
N 280 0 240 0 {lab=both}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 0 0 1 {name=xdelay VDD=vdd VSS=vss prefix=sg13g2_}
T {reset delay, keeps both outputs
at full swing near zero phase} 150 35 0 0 0.2 0.2 {}
N -150 0 160 0 {lab=clear}
N 90 -100 120 -100 {lab=qupb}
N 120 -100 120 -200 {lab=qupb}
N 120 -200 560 -200 {lab=qupb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 -200 0 0 {name=xbup VDD=vdd VSS=vss prefix=sg13g2_}
T {up from Q_N, upb from Q: Q lags Q_N by a stage inside the flop,
so upb and dnb cross about 19 ps after up and dn even with the pairs at the right} 480 -290 0 0 0.2 0.2 {}
N 640 -200 720 -200 {lab=up}
N 720 -200 800 -200 {lab=up}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 -80 0 0 {name=xbupb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 -140 0 0 {name=l4 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 200 0 0 {name=xbdn VDD=vdd VSS=vss prefix=sg13g2_}
N 640 -80 720 -80 {lab=upb}
N 720 -80 800 -80 {lab=upb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 80 0 0 {name=xbdnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 -20 0 0 {name=l5 lab=vss}

C {capa.sym} 720 -170 0 0 {name=cw_up m=1 value=6f}
N 640 80 720 80 {lab=dnb}
N 720 80 800 80 {lab=dnb}
C {capa.sym} 720 -50 0 0 {name=cw_upb m=1 value=6f}
C {lab_pin.sym} 720 140 0 0 {name=l6 lab=vss}
N 90 100 120 100 {lab=qdnb}
N 120 100 120 200 {lab=qdnb}
N 120 200 560 200 {lab=qdnb}
C {capa.sym} 720 230 0 0 {name=cw_dn m=1 value=6f}
N 640 200 720 200 {lab=dn}
N 720 200 800 200 {lab=dn}
C {capa.sym} 720 110 0 0 {name=cw_dnb m=1 value=6f}
C {lab_pin.sym} 720 260 0 0 {name=l7 lab=vss}
T {output wire loads} 680 290 0 0 0.2 0.2 {}

C {lab_pin.sym} -150 0 0 0 {name=l8 lab=clear}
C {lab_pin.sym} 440 -20 0 1 {name=l9 lab=qup}
C {lab_pin.sym} 440 20 0 1 {name=l10 lab=qdn}
C {lab_pin.sym} 120 -200 0 0 {name=l11 lab=qupb}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=qdnb}

T {cross-coupled inverters on each output pair: the leading output pulls its
complement across, which cuts the charge the lagging tvc side drains while its pair overlaps} 900 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 -240 0 0 {name=xkupb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 -240 0 0 {name=l13 lab=up}
C {lab_pin.sym} 1040 -240 0 1 {name=l14 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 -140 0 0 {name=xkup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 -140 0 0 {name=l15 lab=upb}
C {lab_pin.sym} 1040 -140 0 1 {name=l16 lab=up}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 140 0 0 {name=xkdnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 140 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 1040 140 0 1 {name=l18 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 240 0 0 {name=xkdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 240 0 0 {name=l19 lab=dnb}
C {lab_pin.sym} 1040 240 0 1 {name=l20 lab=dn}

T {dummy nand with its inputs swapped: qup and qdn see the same load,
so at zero phase upb and dnb rise together at the reset} 150 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 340 400 0 1 {name=xandm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 380 0 1 {name=l21 lab=qdn}
C {lab_pin.sym} 400 420 0 1 {name=l22 lab=qup}
C {lab_pin.sym} 280 400 0 0 {name=l23 lab=unused_and}
