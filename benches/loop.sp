* column amplifier loop gain, Tian probe at the OTA output, in both closed loops of a line:
* amplification (AZ low, SHS tracking: feedback through Cf, the hold node on OUT) and auto-zero (AZ and
* RST high, every hold switch open: unity feedback through the AZ switch)
.include $ROOT/benches/levels.spice
.include $ROOT/cells/hold.spice
.param vtgt=0.56 rhelp=10g cunit=49.7f
.csparam helper_hz={1 / (2 * 3.14159265 * rhelp * cunit)}
.include $ROOT/cells/colamp.spice

Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Vvtgt vtgt 0 {vtgt}
Vvrst vrst 0 {vrst}
Vvtrl vtrl 0 {vtrl}
Vvtrh vtrh 0 {vtrh}
Iref ibias 0 {ibias}

* row 0 selected, transfer and reset off, photodiode at V_PIN
Vrs rs_d 0 {vdd}
Rrs rs_d rs 500
Vtg tg_d 0 0
Rtg tg_d tg 500
Vrst rst_d 0 {az_phase * vdd}
Rrst rst_d rst 500
Vpd pd 0 0
xpix pd tg rst rs vrst col fd 0 pixel
xsrc ibias col vbp vbpc vdd 0 colsrc
Ccol col 0 2p

* phase: az_phase = 0 amplifies, 1 auto-zeroes
.param az_phase=0
* The probe sits between the OTA output (drive) and everything it drives: Cf, the auto-zero switch
* and the hold pair.
Vaz az_d 0 {az_phase * vdd}
Raz az_d az 500
xamp col vcm inn drive out az vbp vbpc vdd 0 colamp

* wire loads of the drawn core, estimated: the pixel and colamp schematics carry none, because the
* extracted core brings its own
Cw_fd fd 0 0.2f
Cw_inn inn 0 4f
Cw_out out 0 3f

* fd and inn float, so gmin stays far below the helpers
.options gmin=1e-15

* DC helpers on the floating nodes. They are noiseless and far stronger than gmin, so the operating
* point is right and the probe sees no extra noise source.
Rhfd fd vrst {rhelp} noisy=0
Rhinn inn out {rhelp} noisy=0

* probe: voltage in series, current into the OTA side
Vpr drive out dc 0 ac {vac}
Ipr 0 drive dc 0 ac {iac}
.param vac=1 iac=0

* hold pair tracking in amplification and open in auto-zero, trim DAC at code 100000, comparator idle
Vshr shr_d 0 0
Rshr shr_d shr 500
Vshs shs_d 0 {(1 - az_phase) * vdd}
Rshs shs_d shs 500
Vd5 dac5_d 0 {vdd}
Rd5 dac5_d dac5 500
Vd0 dac0_d 0 0
Rd4 dac0_d dac4 500
Rd3 dac0_d dac3 500
Rd2 dac0_d dac2 500
Rd1 dac0_d dac1 500
Rd0 dac0_d dac0 500
Rhalf dac0_d half 500
Vclk clk_d 0 0
Rclk clk_d clk 500
xhold out vcm vtgt shr shr shr shr shs shs shs shs 0 0 dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk 0 cmpp cmpn vbp outr outs refr refs vdd 0 hold
Clouts outs 0 50f
Cloutr outr 0 50f

.control
save inn out drive vpr#branch

* amplification
op
let inn_dc = v(inn)
let out_dc = v(out)
echo "inn_dc_v = $&inn_dc"
echo "out_dc_v = $&out_dc"
echo "helper_hz = $&helper_hz"

* run 1 voltage injection, run 2 current injection
ac dec 20 0.1 1g
let v1 = v(drive)
let i1 = i(vpr)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 0.1 1g
let v2 = v(drive)
let i2 = i(vpr)
let tloop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let tdb = db(tloop)
let tph = cph(tloop) * 180 / pi

let gain_db = tdb[0]
meas ac ugf when tdb=0 fall=1
meas ac phase_at find tph at=ugf
let pm_deg = 180 + phase_at
let ugf_mhz = ugf / 1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* auto-zero, the same two injections
alterparam az_phase=1
alterparam vac=1
alterparam iac=0
reset
op
let inn_az_dc = v(inn)
let out_az_dc = v(out)
echo "inn_az_dc_v = $&inn_az_dc"
echo "out_az_dc_v = $&out_az_dc"
ac dec 20 0.1 1g
let v1 = v(drive)
let i1 = i(vpr)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 0.1 1g
let v2 = v(drive)
let i2 = i(vpr)
let tloop = -1 / (1 - 1 / (2 * (ac3.i1 * v2 - ac3.v1 * i2) + ac3.v1 + i2))
let tdb = db(tloop)
let tph = cph(tloop) * 180 / pi

let gain_az_db = tdb[0]
meas ac ugf_az when tdb=0 fall=1
meas ac phase_az_at find tph at=ugf_az
* gain margin where the phase first reaches -180 deg, if it does below 1 GHz
meas ac f180_az when tph=-180 fall=1
meas ac gm_az_at find tdb at=f180_az
let pm_az_deg = 180 + phase_az_at
let ugf_az_mhz = ugf_az / 1e6
let gm_az_db = -gm_az_at
echo "gain_az_db = $&gain_az_db"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "pm_az_deg = $&pm_az_deg"
echo "gm_az_db = $&gm_az_db"
.endc
.end
