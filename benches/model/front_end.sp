klondike-column model parameters: the pixel's follower and FD, on a noiseless column current
.include ../../cells/rows.spice
.include ../levels.spice
.include ../../cells/hold.spice

.param vtgt=0.56 vpin=0
.param lhelp_fd=1e9 vfd=0.2 rhelp_inn=100g ifd=1 icol_ac=0
.param copy=1 icol=0 vbp_dc=0 vbpc_dc=0
.csparam f0=10k lhelp_noise=2.5e15

* KLU breaks .noise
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

* column with its loads, the column source left out
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xhold out vcm vtgt shr shr shr shr shs shs shs shs vss vss dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk vss cmpp cmpn vbp outr outs refr refs vdd vss hold
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* The column source's noise belongs to the amplifier's deck, so the follower runs here on a bench current
* and the OTA on bias sources, both noiseless. The column source sits on nodes of its own, its output
* held at COL's level by a copy of COL. With copy=1 its current and bias levels are copied into the
* column for one operating point. They are then set as plain DC values and copy goes to 0, because a
* controlled source would carry the column source's noise along.
xsrc ibias src_col src_vbp src_vbpc vdd vss colsrc
Vsrc_sense src_col src_copy 0
Esrc_copy src_copy 0 col 0 1
Fcol 0 col Vsrc_sense {copy}
Icol 0 col dc {icol} ac {icol_ac}
Evbp vbp vbp_dc src_vbp 0 {copy}
Vvbp vbp_dc 0 {vbp_dc}
Evbpc vbpc vbpc_dc src_vbpc 0 {copy}
Vvbpc vbpc_dc 0 {vbpc_dc}

* test current into FD
Ifd 0 fd0 dc 0 ac {ifd}

* noiseless DC helpers on FD and across Cf, as in the noise bench
Lhelp_fd fd0 fd_help {lhelp_fd}
Vhelp_fd fd_help 0 {vfd}
Rhelp_inn inn out {rhelp_inn} noisy=0

* row 0 selected, one reset and auto-zero for FD's level
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u 1)
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 0
Rtg0 tg0_src tg0 500
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u 1)
Raz az_src az 500

* row 1 held in reset
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* SHR holding, SHS tracking, DAC at its rest code, clock idle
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
* column current and OTA bias, copied from the column source
op
let col_current = i(vsrc_sense)
let vbp_level = v(src_vbp)
let vbpc_level = v(src_vbpc)
set col_current = $&col_current
alterparam copy = 0
alterparam icol = $&col_current
alterparam vbp_dc = $&vbp_level
alterparam vbpc_dc = $&vbpc_level
reset

* FD's post-reset level, with the helper open for the short transient
* steps of at most 0.25 ns
tran 1n 1.6u 0 0.25n
meas tran fd_post_reset find v(fd0) at=1.5u
set fd_post_reset = $&fd_post_reset
alterparam vfd = $&fd_post_reset
alterparam lhelp_fd = $&lhelp_noise
reset

op
let fd_leak = abs(i(vhelp_fd))
let col_dc = v(col)
echo "col_current_a = $col_current"
echo "col_dc_v = $&col_dc"
echo "fd_dc_v = $fd_post_reset"
echo "fd_leak_a = $&fd_leak"

* The follower's own density at COL. The spectrum is the plot before the integrated one, whose number
* depends on the analyses before it.
noise v(col) Ifd dec 20 1 1g
setplot previous
write col_noise.raw onoise_spectrum

* FD capacitance and follower gain
setplot const
save fd0 col
ac dec 20 0.1 1g
let w = 2 * pi * frequency
let fd_cap = 1 / (w * mag(v(fd0)))
let follower_gain = mag(v(col) / v(fd0))
meas ac cfd find fd_cap at=$&f0
meas ac gain_sf find follower_gain at=$&f0
echo "c_fd_f = $&cfd"
echo "follower_gain = $&gain_sf"

* The follower's transconductance is the conductance at COL, which nothing else loads now
alterparam ifd = 0
alterparam icol_ac = 1
reset
ac lin 1 $&f0 $&f0
let gm_sf = real(1 / v(col))
echo "follower_gm_s = $&gm_sf"
.endc
.end
