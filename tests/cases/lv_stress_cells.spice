.subckt inverter in out vdd vss
XN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ pull-up
.ends
.subckt pair in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss inverter
XH mid vdd vss vss sg13_hv_nmos w=1u l=0.5u
.ends
