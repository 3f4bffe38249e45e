klondike-column read: start-up, trim, dark, reference and lit lines through CDS
.include ../cells/column.spice
.include photodiode.spice
.include column_pins.spice
.include levels.spice

.param target_mv=60
* KLU in place of the default sparse solver cuts the run by a sixth. FD and the well hold a few fF
* for a whole line, so gmin stays far below the default.
.options klu gmin=1e-15
.param qe=1.602176634e-19
* 2 N1 moves COL by at most 60 mV at the corner of highest gain (k of 50.8 uV/e- at ss_cold)
.param nref=200 nlit=580
.csparam nref={nref} nlit={nlit} t_held={t_held} t_check={t_check}

* Lines: 0 start-up, 1 and 2 settling, 3 dark with the search in its INJ window, 4 lit with nlit, 5 dark,
* 6 lit with 2 nlit, 7 reference (nref straight onto FD, TG idle). Line 5 takes up the lag of line 4, so
* that line 6 starts from a dark history as line 4 does. The reference line comes last because a line
* without TG leaves the well's charge to leak for a whole line, which would upset the next one. Its
* charge goes in after SHS has held, where nothing else switches.
xpd0 pd0 photodiode n={nlit} tfill={4*line + 2.2u} n2={2*nlit} tfill2={6*line + 2.2u}
xpd1 pd1 photodiode
Iref_fd fd0 0 PULSE(0 {nref*qe/210n} {7*line + 5.0u} 10n 10n 200n 1)

* transfer in every line but the reference one
Vtg0 tg0_src 0 PWL(0 0
+ 2.5u 0 2.505u {vdd} 2.7u {vdd} 2.705u 0
+ 12.5u 0 12.505u {vdd} 12.7u {vdd} 12.705u 0
+ 22.5u 0 22.505u {vdd} 22.7u {vdd} 22.705u 0
+ 32.5u 0 32.505u {vdd} 32.7u {vdd} 32.705u 0
+ 42.5u 0 42.505u {vdd} 42.7u {vdd} 42.705u 0
+ 52.5u 0 52.505u {vdd} 52.7u {vdd} 52.705u 0
+ 62.5u 0 62.505u {vdd} 62.7u {vdd} 62.705u 0)

.control
save v(col) v(outs) v(outr) v(fd0) v(vdd) v(vrst) v(vcm) v(vtgt) v(vtrl) v(vtrh) v(vtgh) v(vtgl) v(vrsl)
+ i(vdd) i(vrst) i(vcm) i(vtgt) i(vtrl) i(vtrh) i(vtgh) i(vtgl) i(vrsl)
+ v(xcol.xrows.xdtg0.in_b) v(xcol.xrows.xdtg0.in_v) v(xcol.xrows.xdtg0.hi) v(xcol.xrows.xdtg0.lo) v(xcol.tg0_row)
+ @m.xcol.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vds] @m.xcol.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcol.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vds] @m.xcol.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vdsat]
tran 5n 80u

* CDS before INJ moves OUTS, and the dark line's change to a second instant as a check
let cds = v(outs) - v(outr)
let t_dark = 30u + t_held
let t_dark_check = 30u + t_check
let t_lit1 = 40u + t_held
let t_after_lit = 50u + t_held
let t_lit2 = 60u + t_held
meas tran cds_dark find cds at=$&t_dark
meas tran cds_dark_check find cds at=$&t_dark_check
meas tran cds_lit1 find cds at=$&t_lit1
meas tran cds_after_lit find cds at=$&t_after_lit
meas tran cds_lit2 find cds at=$&t_lit2
let held_change = 1e6*(cds_dark_check - cds_dark)
echo "held_change_uv = $&held_change"

* Pixel gain from the reference line, read once COL has settled (its time constant with 2 pF is about
* 0.12 us) at two instants 1 us apart. FD's leakage drift is taken from the 1.5 us before the injection.
meas tran col_ref_early find v(col) at=73.45u
meas tran col_ref_before find v(col) at=74.95u
meas tran col_ref_after find v(col) at=76.5u
meas tran col_ref_late find v(col) at=77.5u
let col_drift = (col_ref_early - col_ref_before)/1.5u
let k_early = ((col_ref_before - col_ref_after) - col_drift*1.55u)/nref
let k = ((col_ref_before - col_ref_late) - col_drift*2.55u)/nref
let k_early_uv = 1e6*k_early
let k_change = 100*(k/k_early - 1)
let col_drift_mv_per_us = 1e-3*col_drift
echo "k_early_uv_per_e = $&k_early_uv"
echo "k_change_pct = $&k_change"
echo "col_ref_drift_mv_per_us = $&col_drift_mv_per_us"

let nout1 = (cds_lit1 - cds_dark)/(8*k)
let nout2 = (cds_lit2 - cds_dark)/(8*k)
let err1 = 100*abs(nout1/nlit - 1)
let err2 = 100*abs(nout2/(2*nlit) - 1)
let charge_err = err1 gt err2 ? err1 : err2
let signed1 = 100*(nout1/nlit - 1)
let signed2 = 100*(nout2/(2*nlit) - 1)
let lag = 100*(cds_after_lit - cds_dark)/(8*k)/nlit
let k_uv = 1e6*k
echo "k_uv_per_e = $&k_uv"
echo "nout1_e = $&nout1"
echo "nout2_e = $&nout2"
echo "err_lit1_pct = $&err1"
echo "err_lit2_pct = $&err2"
echo "err_lit1_signed_pct = $&signed1"
echo "err_lit2_signed_pct = $&signed2"
echo "lag_pct = $&lag"
echo "charge_err_pct = $&charge_err"

* power over the dark line after calibration
let supply = -(v(vdd)*i(vdd) + v(vrst)*i(vrst) + v(vcm)*i(vcm) + v(vtgt)*i(vtgt) + v(vtrl)*i(vtrl) + v(vtrh)*i(vtrh)
+ + v(vtgh)*i(vtgh) + v(vtgl)*i(vtgl) + v(vrsl)*i(vrsl))
meas tran power_w avg supply from=50u to=60u
let power_uw = 1e6*power_w
echo "power_uw = $&power_uw"

* Column source: Vds - Vdsat of its output pair over the lines after start-up
let margin_main = abs(@m.xcol.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcol.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_casc = abs(@m.xcol.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcol.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran main_line min margin_main from=30u to=80u
meas tran casc_line min margin_casc from=30u to=80u
let src_margin = 1e3*(main_line lt casc_line ? main_line : casc_line)
echo "src_margin_mv = $&src_margin"

* FD's droop in the dark line after the first lit one, from TG's fall to the end of INJ
meas tran fd_dark_early find v(fd0) at=53.5u
meas tran fd_dark_late find v(fd0) at=59.5u
let fd_droop = 1e3*(fd_dark_early - fd_dark_late)/6
echo "fd_droop_mv_per_us = $&fd_droop"

* FD under the largest line, against V_PIN + 0.1 V
meas tran fd_rest find v(fd0) at=62.45u
meas tran fd_min min v(fd0) from=62.8u to=64.5u
echo "fd_rest_v = $&fd_rest"
echo "fd_min_v = $&fd_min"

* TG driver: every device that reaches VTGL
let hi = v(xcol.xrows.xdtg0.hi)
let lo = v(xcol.xrows.xdtg0.lo)
let inb = v(xcol.xrows.xdtg0.in_b)
let inv = v(xcol.xrows.xdtg0.in_v)
let top = v(vtgh)
let bottom = v(vtgl)
let out = v(xcol.tg0_row)
let span = 0
let pair = vecmax(abs(top - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(hi - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(lo - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(lo - hi))
let span = pair gt span ? pair : span
let pair = vecmax(abs(lo - out))
let span = pair gt span ? pair : span
let pair = vecmax(abs(out - top))
let span = pair gt span ? pair : span
let pair = vecmax(abs(out - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(inb - hi))
let span = pair gt span ? pair : span
let pair = vecmax(abs(inv - lo))
let span = pair gt span ? pair : span
echo "tgdrv_vmax_v = $&span"
.endc
.end
