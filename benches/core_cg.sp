klondike-column core alone: conversion gain at COL for charge put straight onto FD
.include ../cells/core.spice
.include photodiode.spice
.include levels.spice

.param nref=200 vtgl=-0.3 tinj=3u winj=200n

* FD is a floating node of about 1 fF, so gmin and chgtol are kept far below its charge
.options reltol=1e-4 chgtol=1e-18 gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vcm vcm 0 {vcm}
Iref ibias 0 2u
Vnref nref 0 {nref}

* core with the column source and line
xcore pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
Ccol col 0 2p
Chold out 0 1.2p
xpd0 pd0 photodiode
xpd1 pd1 photodiode

* Both transfer gates stay off at their low level. The charge goes straight onto fd0, so the figure
* is the pixel's own gain and does not depend on the transfer.
Iinject fd0 0 PULSE(0 {nref*1.602176634e-19/(winj+10n)} {tinj} 10n 10n {winj} 1)

* row 0 selected and reset once, row 1 unselected and held in reset
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u 1)
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 {vtgl}
Rtg0 tg0_src tg0 500
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 {vtgl}
Rtg1 tg1_src tg1 500

* auto-zero released after reset
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u 1)
Raz az_src az 500

.control
save v(col) v(fd0) v(out) v(nref)
tran 1n 4.5u 0 10n

meas tran n find v(nref) at=1u

* the same 1.4 us window before and after the charge, so the drift after reset cancels
meas tran col_a find v(col) at=1.6u
meas tran col_b find v(col) at=3u
meas tran col_c find v(col) at=4.4u
meas tran fd_a find v(fd0) at=1.6u
meas tran fd_b find v(fd0) at=3u
meas tran fd_c find v(fd0) at=4.4u
meas tran out_a find v(out) at=1.6u
meas tran out_b find v(out) at=3u
meas tran out_c find v(out) at=4.4u

let col_step = (col_b - col_c) - (col_a - col_b)
let fd_step = (fd_b - fd_c) - (fd_a - fd_b)
let cg = 1e6 * col_step / n
let cfd = 1e15 * n * 1.602176634e-19 / fd_step
let follower_gain = col_step / fd_step
let amp_gain = ((out_c - out_b) - (out_b - out_a)) / col_step
echo "cg_uv_per_e = $&cg"
echo "cfd_ff = $&cfd"
echo "follower_gain = $&follower_gain"
echo "amp_gain = $&amp_gain"
echo "fd_v = $&fd_b"
echo "col_v = $&col_b"
.endc
.end
