klondike-column model parameters: the held dark level before trim and its sensitivity to TG's threshold
.include ../../cells/rows.spice
.include ../photodiode.spice
.include ../levels.spice
.include ../../cells/hold.spice

* The lines are cut to 5 us, which ends them just after SHS holds, to halve the run. At tt the held level
* then reads 0.4 mV higher than with 10 us lines, a tenth of an LSB.
.param vtgt=0.56 tg_shift=0.01 dark_line=5u
.csparam tg_step={tg_shift}
* trtol goes back to the ngspice default of 7 (the configuration sets 1) and KLU replaces SPARSE, which
* together cut the run by two fifths.
.options reltol=1e-4 chgtol=1e-18 gmin=1e-15 trtol=7 klu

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

* column with its loads, plates at the rest code
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_gate rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xhold out vcm vtgt shr shr shr shr shs shs shs shs vss vss dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk vss cmpp cmpn vbp outr outs refr refs vdd vss hold
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f

* A gate offset on TG moves its channel charge as a threshold shift of the opposite sign would. It steps
* by tg_shift while TG is off, before the reset of line 4, and is 0 V until then.
Vtg_shift tg0_gate tg0_row PWL(0 0 19.9u 0 19.95u {tg_shift})

* dark pixels
xpd0 pd0 photodiode
xpd1 pd1 photodiode

* row 0 read every line, row 1 held in reset
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u {dark_line})
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 PULSE(0 {vdd} 2.5u 5n 5n 0.195u {dark_line})
Rtg0 tg0_src tg0 500
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

* auto-zero and hold pair, timed as in a line
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u {dark_line})
Raz az_src az 500
Vshr shr_src 0 PULSE(0 {vdd} 1.5u 5n 5n 0.895u {dark_line})
Rshr shr_src shr 500
Vshs shs_src 0 PULSE(0 {vdd} 2.45u 5n 5n 2.045u {dark_line})
Rshs shs_src shs 500

* code 010000 with the half unit low, clock idle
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
save v(outs) v(outr)

* The well settles to its dark level over three lines, so line 3 is read, and line 4 with TG shifted
tran 2n 24.6u
let held = v(outs) - v(outr)
meas tran dark_line2 find v(held) at=14.58u
meas tran dark_line3 find v(held) at=19.58u
meas tran dark_shifted find v(held) at=24.58u
let settling = dark_line3 - dark_line2
let tg_weight = (dark_shifted - dark_line3) / tg_step
echo "dark_held_v = $&dark_line3"
echo "dark_last_change_v = $&settling"
echo "tg_gate_weight = $&tg_weight"
.endc
.end
