* haavi-fabric top level

.subckt haavi_top ref band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cp_mode1 cp_mode0 cp_trim4 cp_trim3 cp_trim2 cp_trim1 cp_trim0
+ p2 p1 p0 s meas_en div_rst code3 code2 code1 code0
+ meas_count11 meas_count10 meas_count9 meas_count8 meas_count7 meas_count6
+ meas_count5 meas_count4 meas_count3 meas_count2 meas_count1 meas_count0
+ fb clk_out outp outn vfine vcml vdd vss

* phase detector and proportional path
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_mode1 cp_mode0 cp_trim4 cp_trim3 cp_trim2 cp_trim1 cp_trim0
+ ibias_cp vfine_ref vfine vdd vss cp

* integral path
xtvc up upb dn dnb ref done sample vinp vinn ibias_tvc vdd vss tvc
xsar vinp vinn vrefp vrefn sample code3 code2 code1 code0 done vdd vss sar
xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ibias_dac idac vcml vdd vss dac

* oscillator and clock output
xring band3 band2 band1 band0 vfine idac ibias_ring outp outn vcml vdd vss ring
xout outp outn clk_out ibias_c2c_out vcml vdd vss c2c

* feedback divider
xdivider outp outn p2 p1 p0 s div_rst meas_en fb
+ meas_count11 meas_count10 meas_count9 meas_count8 meas_count7 meas_count6
+ meas_count5 meas_count4 meas_count3 meas_count2 meas_count1 meas_count0
+ ibias_div2 ibias_c2c_fb vcml vdd vss divider

xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd vss bias
.ends
