klondike-column amplifier settling after the transfer, 60 mV column step
.include ../cells/core.spice
.include ../cells/rows.spice
.include photodiode.spice
.include levels.spice
.include ../cells/hold.spice

.param vtgt=0.56 nlit=400
.csparam nprobe={nlit}

* FD and the well are floating nodes of about 1 fF that move by a few electrons. The default gmin
* discharges FD at 0.25 mV/us (2 mV/us at OUT), and the default chgtol ignores charges this small.
.options reltol=1e-4 chgtol=1e-18 gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Vrsl vrsl 0 {vrsl}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}
Iref ibias 0 {ibias}

* column
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xhold out vcm vtgt shr shr shr shr shs shs shs shs vss vss dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk vss cmpp cmpn vbp outr outs refr refs vdd vss hold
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
wrdata settle_out.txt v(out)
meas tran col_before find v(col) at=22.45u
meas tran col_after find v(col) at=24.5u
meas tran dark_before find v(col) at=12.45u
meas tran dark_after find v(col) at=14.5u
* 5 ns before SHS starts to fall, because its switch kicks OUT by about 2 mV within the edge
meas tran out_dark_early find v(out) at=14.495u
meas tran out_dark_late find v(out) at=19.5u
meas tran out_lit_early find v(out) at=24.495u
meas tran out_lit_late find v(out) at=29.5u
meas tran out_floor min v(out) from=22.5u to=22.8u
meas tran well_dark find v(xpd0.electrons) at=14.5u
meas tran well_lit find v(xpd0.electrons) at=24.5u
let floor_level = out_floor + 0.05
meas tran floor_exit when v(out)=$&floor_level rise=1 from=22.7u

* FD's junction leakage moves both lines alike, so the lit line is read against the dark line at
* the same time in the line. Extrapolating a line along its own drift would also cancel slow tails.
let step_early = out_lit_early - out_dark_early
let step_late = out_lit_late - out_dark_late
let settle = 1e3 * abs(step_early - step_late)
let step = 1e3 * step_late
let drift_dark = 1e3 * (out_dark_late - out_dark_early)
let drift_lit = 1e3 * (out_lit_late - out_lit_early)
let col_step = 1e3 * ((col_before - col_after) - (dark_before - dark_after))
let floor_exit_ns = 1e9 * (floor_exit - 22.7u)
let well_lag = well_lit - well_dark
echo "col_step_mv = $&col_step"
echo "out_step_mv = $&step"
echo "drift_dark_mv = $&drift_dark"
echo "drift_lit_mv = $&drift_lit"
echo "floor_exit_ns = $&floor_exit_ns"
echo "well_lag_e = $&well_lag"
echo "settle_mv = $&settle"
.endc
.end
