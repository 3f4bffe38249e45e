klondike-column model parameters: the comparator's operating point with the pairs held
.include ../levels.spice
.include ../../cells/hold.spice

.param vtgt=0.56 outr_mv=35
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}

* comparator bias from the column source's reference
Iref ibias 0 {ibias}
Vcol col 0 1.1
xsrc ibias col vbp vbpc vdd 0 colsrc

* amplifier output at its auto-zero level, both pairs sampling, clock low
Vamp amp 0 {vcm + outr_mv/1000}
Ramp amp in 500
Vshr shr 0 {vdd}
Vshs shs 0 {vdd}
Vclk clk 0 0

* code 16 at rest
Vdac_high dac_high 0 {vdd}
Vdac_low dac_low 0 0
Rdac5 dac_low dac5 500
Rdac4 dac_high dac4 500
Rdac3 dac_low dac3 500
Rdac2 dac_low dac2 500
Rdac1 dac_low dac1 500
Rdac0 dac_low dac0 500
Rhalf dac_low half 500

xhold in vcm vtgt shr shr shr shr shs shs shs shs 0 0 dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk 0 outp outn vbp outr outs refr refs vdd 0 hold
.end
