klondike-column amplifier settling after the transfer, 60 mV column step
.include ../cells/core.spice
.include ../cells/rows.spice
.include photodiode.spice
.include levels.spice

.param vtgt=0.56 nlit=400
.csparam nprobe={nlit}

* FD and the well are floating nodes of about 1 fF that move by a few electrons. The default gmin
* discharges FD at 0.25 mV/us (2 mV/us at OUT), and the default chgtol ignores charges this small.
.options reltol=1e-4 chgtol=1e-18 gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}
Iref ibias 0 2u

* column
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xsh out vcm vtgt shr shs outr outs refr refs vdd vss sh
xdac outs outr refr refs dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh vdd vss trimdac
xcmp outs outr refs refr clk cmpp cmpn vdd vss strongarm
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* Lines 0 and 1 are dark and line 2 is lit. The fill ends before TG rises.
* TG's falling edge leaves part of its channel charge in the well, so only line 1 starts from the
* well level that every later line sees.
xpd0 pd0 photodiode n={nlit} tfill={2*line + 2.2u}
xpd1 pd1 photodiode

* row 0 read every line
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u {line})
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 PULSE(0 {vdd} 2.5u 5n 5n 0.195u {line})
Rtg0 tg0_src tg0 500

* row 1 unselected, held in reset
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* auto-zero and hold pair
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u {line})
Raz az_src az 500
Vshr shr_src 0 PULSE(0 {vdd} 1.5u 5n 5n 0.895u {line})
Rshr shr_src shr 500
Vshs shs_src 0 PULSE(0 {vdd} 2.45u 5n 5n 2.045u {line})
Rshs shs_src shs 500

* trim DAC at code 100000, half low, comparator clock idle
Vdac5 dac5_src 0 {vdd}
Rdac5 dac5_src dac5 500
Vdac_low dac_low 0 0
Rdac4 dac_low dac4 500
Rdac3 dac_low dac3 500
Rdac2 dac_low dac2 500
Rdac1 dac_low dac1 500
Rdac0 dac_low dac0 500
Rhalf dac_low half 500
Vclk clk_src 0 0
Rclk clk_src clk 500

.control
save v(col) v(out) v(fd0) v(xpd0.electrons)

* Probe run with the first nlit. The conversion gain of the corner is not known beforehand,
* so the lit charge is scaled from this run to give a 60 mV COL step and the lines are run again.
tran 2n 24.6u
meas tran probe_dark_before find v(col) at=12.45u
meas tran probe_dark_after find v(col) at=14.495u
meas tran probe_lit_before find v(col) at=22.45u
meas tran probe_lit_after find v(col) at=24.495u
let probe_dark = probe_dark_after - probe_dark_before
let probe_lit = probe_lit_after - probe_lit_before
let volt_per_e = (probe_lit - probe_dark) / nprobe
let nsized = (-0.060 - probe_dark) / volt_per_e
let probe_step = -1e3 * probe_lit
echo "probe_col_step_mv = $&probe_step"
echo "nlit_e = $&nsized"
alterparam nlit = $&nsized
reset

* settling line, dark line, lit line
tran 2n 30u
meas tran dark_before find v(col) at=12.45u
meas tran dark_after find v(col) at=14.495u
meas tran well_dark find v(xpd0.electrons) at=14.495u
meas tran col_before find v(col) at=22.45u
meas tran col_after find v(col) at=24.495u
meas tran fd_before find v(fd0) at=22.45u
meas tran fd_after find v(fd0) at=24.495u
meas tran out_before find v(out) at=22.45u
meas tran out_early find v(out) at=24.495u
meas tran out_late find v(out) at=29.5u
meas tran col_late find v(col) at=29.5u
meas tran out_floor min v(out) from=22.5u to=22.705u
meas tran well_lit find v(xpd0.electrons) at=24.495u
let floor_level = out_floor + 0.05
meas tran floor_exit when v(out)=$&floor_level rise=1 from=22.7u

let settle = 1e3 * abs(out_early - out_late)
let col_step = 1e3 * (col_before - col_after)
let col_step_dark = 1e3 * (dark_before - dark_after)
let out_step = 1e3 * (out_early - out_before)
let floor_exit_ns = 1e9 * (floor_exit - 22.7u)
let step_gain = out_step / col_step
let well_lag = well_lit - well_dark

* FD leakage keeps COL moving after TG. Taking the settled gain from the late point, this splits
* the amplifier's own error from what COL does.
let gain_late = (out_late - out_before) / (col_before - col_late)
let settle_amp = 1e3 * abs(out_early - out_before - gain_late * (col_before - col_after))
let col_drift = 1e3 * (col_after - col_late)
echo "col_step_mv = $&col_step"
echo "col_step_dark_mv = $&col_step_dark"
echo "out_step_mv = $&out_step"
echo "step_gain = $&step_gain"
echo "floor_exit_ns = $&floor_exit_ns"
echo "out_floor_v = $&out_floor"
echo "fd_dc_v = $&fd_before"
echo "fd_lit_v = $&fd_after"
echo "out_dc_v = $&out_before"
echo "well_dark_e = $&well_dark"
echo "well_lag_e = $&well_lag"
echo "col_drift_mv = $&col_drift"
echo "settle_amp_mv = $&settle_amp"
echo "settle_mv = $&settle"
.endc
.end
