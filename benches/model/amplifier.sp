klondike-column model parameters: the column source and the amplifier, COL driven as the follower drives it
.include ../../cells/rows.spice
.include ../levels.spice
.include ../../cells/hold.spice

.param vtgt=0.56 vpin=0
.param r_follower=57k v_drive=0.84 rhelp_inn=100g
.csparam f0=10k

* KLU breaks .noise
.options sparse gmin=1e-15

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

* column with its loads
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xhold out vcm vtgt shr shr shr shr shs shs shs shs vss vss dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk vss cmpp cmpn vbp outr outs refr refs vdd vss hold
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* The follower's place: a noiseless 1/gm from a source below COL's level by the column current's drop,
* which puts COL where the follower holds it
Vdrive drive 0 dc {v_drive} ac 1
Rfollower drive col {r_follower} noisy=0

* noiseless DC helper across Cf, as in the noise bench
Rhelp_inn inn out {rhelp_inn} noisy=0

* both rows unselected and held in reset, so neither follower carries current
Vrs0 rs0_src 0 0
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 {vdd}
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 0
Rtg0 tg0_src tg0 500
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* amplifying, SHR holding, SHS tracking, DAC at its rest code, clock idle
Vaz az_src 0 0
Raz az_src az 500
Vshr shr_src 0 0
Rshr shr_src shr 500
Vshs shs_src 0 {vdd}
Rshs shs_src shs 500
Vdac_high dac_high 0 {vdd}
Vdac_low dac_low 0 0
Rdac5 dac_low dac5 500
Rdac4 dac_high dac4 500
Rdac3 dac_low dac3 500
Rdac2 dac_low dac2 500
Rdac1 dac_low dac1 500
Rdac0 dac_low dac0 500
Rhalf dac_low half 500
Vclk clk_src 0 0
Rclk clk_src clk 500

.control
op
let col_dc = v(col)
let out_dc = v(out)
echo "amp_col_dc_v = $&col_dc"
echo "amp_out_dc_v = $&out_dc"

* density at OUT from the column source, the amplifier and its load
noise v(out) Vdrive dec 20 1 1g
setplot previous
write out_noise.raw onoise_spectrum

* gain and closed-loop pole from COL to OUT
setplot const
save col out
ac dec 20 0.1 1g
let amp_gain = mag(v(out) / v(col))
meas ac gain_amp find amp_gain at=$&f0
let amp_norm = amp_gain / gain_amp
meas ac amp_pole when amp_norm=0.70711 fall=last
echo "amp_gain = $&gain_amp"
echo "amp_pole_hz = $&amp_pole"
.endc
.end
