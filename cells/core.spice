* core: two pixel rows and the column amplifier
.include colamp.spice
.subckt core pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vcm out az vbp vbpc vdd vss
xpix0 pd0 tg0 rst0 rs0 vrst col fd0 vss pixel
xpix1 pd1 tg1 rst1 rs1 vrst col fd1 vss pixel
xamp col vcm out az vbp vbpc vdd vss colamp
.ends core
