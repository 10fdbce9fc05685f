* two-level deck for the 1.2 V MOS flattener
.include lv_stress_cells.spice
Vdd vdd 0 1.2
xtop a b vdd 0 pair
XMtop b a 0 0 sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
XRload b vdd vss rppd w=1u l=2u
.control
xnot_a_device 1 2 3 4 sg13_lv_nmos
.endc
.end
