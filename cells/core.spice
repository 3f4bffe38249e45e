* core: two pixel rows and the column amplifier, the block that is drawn
.include colamp.spice

* The row drivers sit at the array's edge (rows.spice), so tg0, rst0, tg1 and rst1 are row lines.
* inn is brought out for the DC helper of the .noise and .ac benches.
.subckt core pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss
xpix0 pd0 tg0 rst0 rs0 vrst col fd0 vss pixel
xpix1 pd1 tg1 rst1 rs1 vrst col fd1 vss pixel
xamp col vcm inn out out az vbp vbpc vdd vss colamp
.ends core
