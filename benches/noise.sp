klondike-column read noise, amplification phase with SHS tracking
.include ../cells/core.spice

.param vrst=0.30 vcm=0.50 vtgt=0.56 vtrl=0.55 vtrh=1.15 vpin=0
.param rhelp_fd=1t rhelp_inn=100g rhelp_hold=1t shs_level={vdd} ihold=0 f0=10k
.csparam rhelp_fd={rhelp_fd} rhelp_inn={rhelp_inn} f0={f0}
.options sparse gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}
Vpin pd0 0 {vpin}
Vpin1 pd1 0 {vpin}
Iref ibias 0 2u

* column
xcore pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vcm out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xsh out vcm vtgt shr shs outr outs refr refs vdd vss sh
xdac outs outr refr refs dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh vdd vss trimdac
xcmp outs outr refs refr clk cmpp cmpn vdd vss strongarm
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* FD test current, for the chain gain and as the noise input
Ifd 0 fd0 dc 0 ac 1

* DC helpers on the floating nodes, noiseless
* A noisy 1 Tohm helper on FD would add about 1 e- rms. With gmin lowered to 1e-15 the helpers
* hold FD at VRST and inn at OUT while their corners stay far below the CDS band.
Rhelp_fd fd0 vrst {rhelp_fd} noisy=0
Rhelp_inn xcore.xamp.inn out {rhelp_inn} noisy=0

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
save fd0 col out xcore.xamp.inn outs
op
let fd_dc = v(fd0)
let inn_dc = v(xcore.xamp.inn)
let out_dc = v(out)
let col_dc = v(col)
echo "fd_dc_v = $&fd_dc"
echo "inn_dc_v = $&inn_dc"
echo "out_dc_v = $&out_dc"
echo "col_dc_v = $&col_dc"

noise v(out) Ifd dec 20 1 1g 1
setplot noise1
display
setplot noise2
display
.endc
.end
