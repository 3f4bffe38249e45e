klondike-column core alone: conversion gain at FD for charge put straight onto it
.include ../cells/core.spice
.include photodiode.spice
.include levels.spice

.param nref=200 vcol=1.05 tinj=3u winj=200n

* FD is a floating node of about 1 fF, so gmin and chgtol are kept far below its charge
.options reltol=1e-4 chgtol=1e-18 gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vnref nref 0 {nref}

* The column source is another block, so nothing biases the line here: both rows stay unselected
* and the bench holds the 2 pF line at its usual level through 10 Mohm. The amplifier is unpowered,
* with its supply, bias and input pins at vss, because its floating nodes would otherwise leave the
* operating point to ngspice's transient fallback at ss_cold.
xcore pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vss inn out az vss vss vss vss core
Ccol col 0 2p
Vcol col_level 0 {vcol}
Rcol col_level col 10meg
xpd0 pd0 photodiode
xpd1 pd1 photodiode

* Both transfer gates stay off at their low level, and the charge goes straight onto fd0
Iinject fd0 0 PULSE(0 {nref*1.602176634e-19/(winj+10n)} {tinj} 10n 10n {winj} 1)

* row 0 reset once, row 1 held in reset
Vrs0 rs0_src 0 0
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
Vaz az_src 0 0
Raz az_src az 500

.control
save v(fd0) v(fd1) v(nref)
tran 1n 4.5u 0 10n

meas tran n find v(nref) at=1u

* the same 1.4 us window before and after the charge, so the drift after reset cancels
meas tran fd_a find v(fd0) at=1.6u
meas tran fd_b find v(fd0) at=3u
meas tran fd_c find v(fd0) at=4.4u
meas tran fd1_v find v(fd1) at=4.4u

let fd_step = (fd_b - fd_c) - (fd_a - fd_b)
let gain = 1e6 * fd_step / n
let cfd = 1e15 * n * 1.602176634e-19 / fd_step
echo "fd_gain_uv_per_e = $&gain"
echo "cfd_ff = $&cfd"
echo "fd_v = $&fd_b"
echo "fd_unselected_v = $&fd1_v"
.endc
.end
