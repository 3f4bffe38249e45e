klondike-column auto-zero loop of the core, from its closed-loop response
* In auto-zero the loop runs inside the drawn core (OTA, OUT, AZ switch, inn), so no probe can break
* it from outside. The OTA's non-inverting input (the core's vcm) is driven alone, and inn, which the AZ
* switch ties to OUT, follows it by G = T / (1 + T); klondike.loop_gain takes T = G / (1 - G). The same
* deck runs on the extracted core and on its schematic.
.include ../cells/core.spice
.include ../cells/rows.spice
.include levels.spice
.include ../cells/hold.spice

.param vtgt=0.56 vpin=0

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

* the OTA's own VCM, the only input that carries the test signal; the replica pair keeps a quiet VCM
Vcm_amp vcm_amp 0 dc {vcm} ac 1

* column
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm_amp inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xhold out vcm vtgt shr shr shr shr shs shs shs shs cms join dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk vss cmpp cmpn vbp outr outs refr refs vdd vss hold
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* auto-zero phase of the line: row 0 selected and in reset, row 1 unselected and in reset, AZ high,
* every hold switch open, CDS mode
Vrs0 rs0_src 0 {vdd}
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
Vaz az_src 0 {vdd}
Raz az_src az 500
Vcms cms 0 0
Vjoin join 0 0
Vshr shr_src 0 0
Rshr shr_src shr 500
Vshs shs_src 0 0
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
set wr_singlescale
set wr_vecnames
op
let inn_dc = v(inn)
let out_dc = v(out)
let col_dc = v(col)
echo "inn_dc_v = $&inn_dc"
echo "out_dc_v = $&out_dc"
echo "col_dc_v = $&col_dc"
ac dec 100 1 1g
* G at inn; at low frequency it falls short of 1 by about 1 / T
let g = v(inn)
let g_low = abs(g[0])
echo "closed_low = $&g_low"
wrdata closed_loop.txt g
.endc
.end
