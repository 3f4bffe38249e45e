klondike-column read noise, amplification phase with SHS tracking
.include ../cells/core.spice
.include ../cells/rows.spice
.include levels.spice

.param vtgt=0.56 vpin=0
.param shr_hold=2.4u shs_hold=4.5u f0=10k
.param rhelp_fd=1t rhelp_inn=100g rhelp_hold=1t shs_level={vdd} ifd=1 ihold=0
.csparam t_cds={shs_hold - shr_hold} f0={f0}

* KLU breaks .noise. gmin is lowered so that the helpers below can stay weak.
.options sparse gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}
Vpin pd0 0 {vpin}
Vpin1 pd1 0 {vpin}
Iref ibias 0 2u

* column
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xsh out vcm vtgt shr shs outr outs refr refs vdd vss sh
xdac outs outr refr refs dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh vdd vss trimdac
xcmp outs outr refs refr clk cmpp cmpn vdd vss strongarm
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* FD test current, for the chain gain and as the noise input
Ifd 0 fd0 dc 0 ac {ifd}

* DC helpers on the floating nodes
* They are noiseless because a noisy 1 Tohm helper on FD would add about 1 e- rms. Their corners
* (about 150 Hz on FD, 30 Hz across Cf) sit far below the CDS band and below f0. At 70 C the FD
* junctions leak about 0.1 pA against the FD helper, so FD sits near 0.16 V there instead of VRST.
Rhelp_fd fd0 vrst {rhelp_fd} noisy=0
Rhelp_inn inn out {rhelp_inn} noisy=0

* row 0 selected, transfer, reset and auto-zero off
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 0
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 0
Rtg0 tg0_src tg0 500
Vaz az_src 0 0
Raz az_src az 500

* row 1 unselected, held in reset
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* SHR holding, SHS tracking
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
op
let fd_dc = v(fd0)
let inn_dc = v(inn)
let out_dc = v(out)
let col_dc = v(col)
echo "fd_dc_v = $&fd_dc"
echo "inn_dc_v = $&inn_dc"
echo "out_dc_v = $&out_dc"
echo "col_dc_v = $&col_dc"

* output noise, one summary per point so that every device keeps its own density
noise v(out) Ifd dec 20 1 1g 1
setplot noise1
set pix = onoise.m.xcore.xpix0
set src = onoise.m.xsrc
set amp = onoise.m.xcore.xamp.xota
set nch = msky130_fd_pr__nfet_01v8
set pch = msky130_fd_pr__pfet_01v8
let total = onoise_spectrum^2

* contributors in V/rtHz, each the root sum of squares of its devices
let follower = {$pix}.xmsf.{$pch}^2
let pixel_switches = {$pix}.xmtg.{$nch}^2 + {$pix}.xmrst.{$nch}^2 + {$pix}.xmrs.{$nch}^2
let source_out = 0 * total
foreach k 1 2 3 4
  let source_out = source_out + {$src}.xmout{$k}.{$pch}^2 + {$src}.xmoutc{$k}.{$pch}^2
end
let source_bias = {$src}.xmpass.{$nch}^2 + {$src}.xmcasc_diode.{$pch}^2 + {$src}.xmleg.{$pch}^2
let source_bias = source_bias + {$src}.xmleg_diode.{$nch}^2 + {$src}.xmleg_sink.{$nch}^2
foreach k 1 2
  let source_bias = source_bias + {$src}.xmref{$k}.{$pch}^2 + {$src}.xmrefc{$k}.{$pch}^2
end
let ota_pair = {$amp}.xminp.{$pch}_lvt^2 + {$amp}.xminn.{$pch}_lvt^2
let ota_sinks = 0 * total
foreach k 1 2 3 4 5 6 7 8 9 10
  let ota_sinks = ota_sinks + {$amp}.xmsa{$k}.{$nch}^2 + {$amp}.xmsb{$k}.{$nch}^2
end
let ota_load = 0 * total
foreach k 1 2
  let ota_load = ota_load + {$amp}.xmlda{$k}.{$pch}^2 + {$amp}.xmldb{$k}.{$pch}^2
  let ota_load = ota_load + {$amp}.xmlca{$k}.{$pch}^2 + {$amp}.xmlcb{$k}.{$pch}^2
end
let ota_tail = 0 * total
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let ota_tail = ota_tail + {$amp}.xmtail{$k}.{$pch}^2 + {$amp}.xmtailc{$k}.{$pch}^2
end
let ota_bias = {$amp}.xmnca.{$nch}^2 + {$amp}.xmncb.{$nch}^2 + {$amp}.xmbn.{$pch}^2
let ota_bias = ota_bias + {$amp}.xmbnc.{$pch}^2 + {$amp}.xmbc.{$pch}^2 + {$amp}.xmbcc.{$pch}^2
let ota_bias = ota_bias + {$amp}.xmdn.{$nch}^2 + {$amp}.xmdc.{$nch}^2 + {$amp}.xmds.{$nch}^2

* everything else: hold pair, trim DAC, comparator, the auto-zero switch and the bench resistors
let rest = total - follower - pixel_switches - source_out - source_bias
let rest = rest - ota_pair - ota_sinks - ota_load - ota_tail - ota_bias
let rest = (rest + abs(rest)) / 2
foreach name follower pixel_switches source_out source_bias ota_pair ota_sinks ota_load ota_tail ota_bias rest
  let $name = sqrt($name)
end
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum follower pixel_switches source_out source_bias ota_pair ota_sinks ota_load ota_tail ota_bias rest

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
let fd_norm = mag(v(fd0)) * w * cfd
let amp_norm = amp_gain / gain_amp
meas ac helper_fd when fd_norm=0.70711 cross=1
meas ac helper_inn when amp_norm=0.70711 cross=1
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

* hold node capacitance, SHS low and a test current into OUTS
alterparam shs_level = 0
alterparam ifd = 0
alterparam ihold = 1
reset
ac lin 1 $&f0 $&f0
let hold_cap = 1 / (2 * pi * f0 * mag(v(outs)))
echo "hold_cap_f = $&hold_cap"
.endc
.end
