klondike-column read noise, amplification phase with SHS tracking
.include ../cells/core.spice
.include ../cells/rows.spice
.include levels.spice
.include ../cells/hold.spice

.param vtgt=0.56 vpin=0
.param shr_hold=2.4u shs_hold=4.5u f0=10k
.param lhelp_fd=1e9 vfd=0.2 rhelp_inn=100g rhelp_hold=1t shs_level={vdd} ifd=1 ihold=0
.csparam t_cds={shs_hold - shr_hold} f0={f0} lhelp_noise=2.5e15

* KLU breaks .noise. gmin is lowered so that the helpers below can stay weak.
* The transient below only sets FD's post-reset level for the operating point, so it runs at ngspice's
* default truncation tolerance (trtol = 7) rather than the column's 1; at ss_hot, trtol = 1 stopped it
* with a step too small at RST's fall under step limits from 0.1 to 1 ns, depending on the rest of the
* column, and trtol = 7 moves FD's level by a few microvolts. .noise does not use trtol.
.options sparse gmin=1e-15 trtol=7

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
Vpin pd0 0 {vpin}
Vpin1 pd1 0 {vpin}
Iref ibias 0 {ibias}

* column
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xhold out vcm vtgt shr shr shr shr shs shs shs shs cms join dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk vss cmpp cmpn vbp outr outs refr refs vdd vss hold
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* FD test current, for the chain gain and as the noise input
Ifd 0 fd0 dc 0 ac {ifd}

* DC helpers on the floating nodes
* FD hangs on a 2.5e15 H inductor from a source at its post-reset level. At DC it carries FD's whole
* leakage (about 55 fA at 70 C on the extracted core), so FD sits exactly at that level, and it
* resonates with C_FD near 0.1 Hz, far below the CDS band, without adding noise. A resistor there either
* loses to the leakage or, if noisy, adds about 1 e- rms. The helper across Cf is noiseless too.
Lhelp_fd fd0 fd_help {lhelp_fd}
Vhelp_fd fd_help 0 {vfd}
Rhelp_inn inn out {rhelp_inn} noisy=0

* row 0 selected, transfer off, one reset and auto-zero at line timing for FD's level, then off
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u 1)
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 0
Rtg0 tg0_src tg0 500
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u 1)
Raz az_src az 500

* row 1 unselected, held in reset
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* SHR holding, SHS tracking. In CMS mode the banks stand apart.
Vcms cms 0 {cms*vdd}
.param join_on=0
Vjoin join 0 {join_on*vdd}
Vshr shr_src 0 0
Rshr shr_src shr 500
Vshs shs_src 0 {shs_level}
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

* hold node probe, used only with SHS low
Ihold 0 outs dc 0 ac {ihold}
Rhelp_hold outs out {rhelp_hold} noisy=0

.control
* FD's post-reset level: one reset at line timing, read where SHR samples. The helper is 1e9 H here,
* open for the 1.6 us, because the time step collapses with the full inductance.
* steps of at most 0.25 ns
tran 1n 1.6u 0 0.25n
meas tran fd_post_reset find v(fd0) at=1.5u
alterparam vfd = $&fd_post_reset
alterparam lhelp_fd = $&lhelp_noise
reset

op
let fd_dc = v(fd0)
let fd_leak = abs(i(vhelp_fd))
let inn_dc = v(inn)
let out_dc = v(out)
let col_dc = v(col)
echo "fd_dc_v = $&fd_dc"
echo "fd_leak_a = $&fd_leak"
set fd_leak = $&fd_leak
echo "inn_dc_v = $&inn_dc"
echo "out_dc_v = $&out_dc"
echo "col_dc_v = $&col_dc"

* Output noise with one summary per device. Every vector goes to a raw file and the integration
* groups the devices by name, so an extracted core, whose devices are renumbered, still gives a total.
noise v(out) Ifd dec 20 1 1g 1
setplot noise1
write noise_devices.raw

* FD's current noise at 100 Hz against the shot noise of its leakage, 2 q I. BSIM4 gives its junctions
* no shot noise, so the ratio stays far below 1 and the integration adds I T_CDS / q itself.
noise v(fd0) Ifd lin 1 100 100 1
let fd_noise = inoise_spectrum
let shot = sqrt(2 * 1.602176634e-19 * $fd_leak)
let fd_shot_ratio = fd_noise / shot
echo "fd_current_noise_a = $&fd_noise"
echo "fd_shot_ratio = $&fd_shot_ratio"

* chain gain from FD to OUT, flat between the helpers' corners and the loop bandwidth
save fd0 col out outs
ac dec 20 0.1 1g
let qe = 1.602176634e-19
let w = 2 * pi * frequency
let fd_cap = 1 / (w * mag(v(fd0)))
let chain = mag(v(out)) * w * qe
let follower_gain = mag(v(col) / v(fd0))
let amp_gain = mag(v(out) / v(col))
meas ac cfd find fd_cap at=$&f0
meas ac chain_gain find chain at=$&f0
let f_low = f0 / 3
let f_high = f0 * 3
meas ac chain_low find chain at=$&f_low
meas ac chain_high find chain at=$&f_high
meas ac gain_sf find follower_gain at=$&f0
meas ac gain_amp find amp_gain at=$&f0
let amp_norm = amp_gain / gain_amp
meas ac helper_inn when amp_norm=0.70711 cross=1
let helper_fd = 1 / (2 * pi * sqrt(lhelp_noise * cfd))
let chain_expected = 8 * gain_sf * qe / cfd
let chain_ratio = chain_gain / chain_expected
let flat_low = 100 * (chain_low / chain_gain - 1)
let flat_high = 100 * (chain_high / chain_gain - 1)
let cfd_ff = 1e15 * cfd
echo "cfd_ff = $&cfd_ff"
echo "follower_gain = $&gain_sf"
echo "amp_gain = $&gain_amp"
echo "chain_ratio = $&chain_ratio"
echo "chain_flat_low_pct = $&flat_low"
echo "chain_flat_high_pct = $&flat_high"
echo "helper_fd_hz = $&helper_fd"
echo "helper_inn_hz = $&helper_inn"
echo "t_cds_s = $&t_cds"
echo "chain_gain_v_per_e = $&chain_gain"

* hold node capacitance, SHS low, the banks joined and a test current into OUTS
alterparam shs_level = 0
alterparam ifd = 0
alterparam ihold = 1
alterparam join_on = 1
reset
ac lin 1 $&f0 $&f0
let hold_cap = 1 / (2 * pi * f0 * mag(v(outs)))
echo "hold_cap_f = $&hold_cap"
.endc
.end
