* core: two pixel rows with their row drivers and the column amplifier
.include colamp.spice
.subckt core pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vcm out az vbp vbpc vdd vss

* Transfer and reset gates fall slowly, so their channel charge drains to the low-impedance side
* instead of splitting onto FD and back into the photodiode
xdtg0 tg0 tg0_row vdd vss rowdrv
xdrst0 rst0 rst0_row vdd vss rowdrv
xdtg1 tg1 tg1_row vdd vss rowdrv
xdrst1 rst1 rst1_row vdd vss rowdrv

xpix0 pd0 tg0_row rst0_row rs0 vrst col fd0 vss pixel
xpix1 pd1 tg1_row rst1_row rs1 vrst col fd1 vss pixel
xamp col vcm out az vbp vbpc vdd vss colamp
.ends core
