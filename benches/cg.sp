klondike-column conversion gain at the column line
.include ../cells/core.spice
.include ../cells/rows.spice
.include photodiode.spice
.include levels.spice

.param nlit=200

* FD and the well are floating nodes of a few fF, so gmin stays far below the default
.options gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Vrsl vrsl 0 {vrsl}
Vcm vcm 0 {vcm}
Iref ibias 0 {ibias}
Vnlit nlit 0 {nlit}

* two rows, the column amplifier and the column source
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
Ccol col 0 2p

* hold pair seen from out
Chold out 0 1.2p

* Lines 0 to 2 settle the biases and the well, line 3 is dark, line 4 is lit and line 5 puts nlit
* electrons straight onto fd0 with TG idle, for the C_FD estimate. At ff_hot the transfer gate
* leaks the well into fd, so the fill ends just before TG and each step is taken from before the fill.
xpd0 pd0 photodiode n={nlit} tfill={4*line + 2.2u}
xpd1 pd1 photodiode
Iinject fd0 0 PULSE(0 {nlit*1.602176634e-19/210n} {5*line + 5.0u} 10n 10n 200n 1)

* row 0 read every line, TG idle in the reference line
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u {line})
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 PWL(0 0
+ 2.5u 0 2.505u {vdd} 2.7u {vdd} 2.705u 0
+ 12.5u 0 12.505u {vdd} 12.7u {vdd} 12.705u 0
+ 22.5u 0 22.505u {vdd} 22.7u {vdd} 22.705u 0
+ 32.5u 0 32.505u {vdd} 32.7u {vdd} 32.705u 0
+ 42.5u 0 42.505u {vdd} 42.7u {vdd} 42.705u 0
+ )
Rtg0 tg0_src tg0 500

* row 1 unselected, held in reset
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* auto-zero
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u {line})
Raz az_src az 500

.control
save v(col) v(fd0) v(fd1) v(xpd0.electrons) v(vdd) v(nlit)
tran 1n 60u 0 10n

meas tran nlit find v(nlit) at=1u
meas tran vdd find v(vdd) at=1u

* COL and FD before the fill and after TG settles, dark and lit
meas tran col_dark_before find v(col) at=32.15u
meas tran col_dark_after find v(col) at=34.4u
meas tran col_lit_before find v(col) at=42.15u
meas tran col_lit_after find v(col) at=44.4u
meas tran fd_dark_before find v(fd0) at=32.15u
meas tran fd_dark_after find v(fd0) at=34.4u
meas tran fd_lit_before find v(fd0) at=42.15u
meas tran fd_lit_after find v(fd0) at=44.4u

* injection straight onto fd, read once COL has settled at two instants 1 us apart, less the drift of
* the 1.5 us before it
meas tran fd_ref_early find v(fd0) at=53.45u
meas tran fd_ref_before find v(fd0) at=54.95u
meas tran fd_ref_after find v(fd0) at=56.5u
meas tran fd_ref_late find v(fd0) at=57.5u
meas tran col_ref_early find v(col) at=53.45u
meas tran col_ref_before find v(col) at=54.95u
meas tran col_ref_after find v(col) at=56.5u
meas tran col_ref_late find v(col) at=57.5u

* levels
meas tran fd_reset find v(fd0) at=30.95u
meas tran fd_tg_peak max v(fd0) from=32.5u to=32.75u
meas tran col_reset find v(col) at=30.95u
meas tran col_peak max v(col) from=32.5u to=32.9u
meas tran fd_lit_min min v(fd0) from=42.8u to=44.5u
meas tran fd_unselected find v(fd1) at=44.4u

* well: full before TG, empty at the end of TG, and what TG's fall leaves lit against dark
meas tran well_dark_after find v(xpd0.electrons) at=34.4u
meas tran well_lit_empty find v(xpd0.electrons) at=42.15u
meas tran well_lit_before find v(xpd0.electrons) at=42.45u
meas tran well_lit_tg find v(xpd0.electrons) at=42.69u
meas tran well_lit_after find v(xpd0.electrons) at=44.4u

* light lowers COL, so the dark step less the lit step is positive
let qe = 1.602176634e-19
let col_step_dark = col_dark_after - col_dark_before
let col_step_lit = col_lit_after - col_lit_before
let fd_step_dark = fd_dark_after - fd_dark_before
let fd_step_lit = fd_lit_after - fd_lit_before
let cg = 1e6*(col_step_dark - col_step_lit)/nlit
let col_signal = 1e3*(col_step_dark - col_step_lit)
let follower_gain = (col_step_dark - col_step_lit)/(fd_step_dark - fd_step_lit)
let fd_drift = (fd_ref_early - fd_ref_before)/1.5u
let col_drift = (col_ref_early - col_ref_before)/1.5u
let fd_ref = (fd_ref_before - fd_ref_late) - fd_drift*2.55u
let col_ref = (col_ref_before - col_ref_late) - col_drift*2.55u
let col_ref_early_read = (col_ref_before - col_ref_after) - col_drift*1.55u
let cfd = 1e15*nlit*qe/fd_ref
let cg_ref = 1e6*col_ref/nlit
let cg_ref_change = 100*(col_ref/col_ref_early_read - 1)
let cfd_transfer = 1e15*nlit*qe/(fd_step_dark - fd_step_lit)
let well_filled = well_lit_before - well_lit_empty
let well_left = well_lit_after - well_dark_after
* FD under the largest lit line, which moves COL by 60 mV
let fd_floor = fd_dark_after - 0.060/follower_gain
let headroom = vdd - col_reset
let headroom_tg = vdd - col_peak
echo "cg_uv_per_e = $&cg"
echo "col_signal_mv = $&col_signal"
echo "follower_gain = $&follower_gain"
echo "cfd_ff = $&cfd"
echo "cfd_transfer_ff = $&cfd_transfer"
echo "cg_ref_uv_per_e = $&cg_ref"
echo "cg_ref_change_pct = $&cg_ref_change"
echo "well_filled_e = $&well_filled"
echo "well_left_tg_e = $&well_lit_tg"
echo "well_spill_e = $&well_left"
echo "col_dc_v = $&col_dark_before"
echo "col_reset_v = $&col_reset"
echo "col_tg_peak_v = $&col_peak"
echo "src_headroom_v = $&headroom"
echo "src_headroom_tg_v = $&headroom_tg"
echo "fd_reset_v = $&fd_reset"
echo "fd_dark_v = $&fd_dark_before"
echo "fd_tg_peak_v = $&fd_tg_peak"
echo "fd_lit_v = $&fd_lit_min"
echo "fd_floor_v = $&fd_floor"
echo "fd_unselected_v = $&fd_unselected"
.endc
.end
