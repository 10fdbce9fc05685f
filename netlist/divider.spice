* haavi-fabric feedback divider: div2, c2c, prescaler and counter

.subckt divider inp inn p2 p1 p0 s rst meas_en fb
+ meas_count11 meas_count10 meas_count9 meas_count8 meas_count7 meas_count6
+ meas_count5 meas_count4 meas_count3 meas_count2 meas_count1 meas_count0
+ ibias_div2 ibias_c2c vcml vdd vss
xdiv2 inp inn halfp halfn ibias_div2 vcml vss div2
xc2c halfp halfn half ibias_c2c vcml vdd vss c2c
xprescaler half mc pclk vdd vss prescaler
xcounter pclk p2 p1 p0 s rst mc fb meas_en
+ meas_count11 meas_count10 meas_count9 meas_count8 meas_count7 meas_count6
+ meas_count5 meas_count4 meas_count3 meas_count2 meas_count1 meas_count0
+ vdd vss counter
.ends
