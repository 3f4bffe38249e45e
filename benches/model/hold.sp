klondike-column model parameters: the hold capacitance at OUTS, with the DAC and the comparator on it
.include ../levels.spice
.include ../../cells/hold.spice

.param vtgt=0.56 rhelp_hold=1t
.csparam f0=10k

* OUTS floats once SHS holds
.options gmin=1e-15

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}

* comparator bias from the column source's reference
Iref ibias 0 {ibias}
Vcol col 0 1.1
xsrc ibias col vbp vbpc vdd 0 colsrc

* amplifier output at VCM through the switch's source resistance
Vamp amp 0 {vcm}
Ramp amp in 500

* both pairs holding, code 16 at rest, clock idle
Vshr shr 0 0
Vshs shs 0 0
Vclk clk 0 0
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
Couts outs 0 50f
Coutr outr 0 50f

* test current into OUTS, and a noiseless helper that sets its DC level at the amplifier's
Ihold 0 outs dc 0 ac 1
Rhelp_hold outs in {rhelp_hold} noisy=0

.control
ac lin 1 $&f0 $&f0
let hold_cap = imag(1 / v(outs)) / (2 * pi * f0)
echo "hold_cap_f = $&hold_cap"
.endc
.end
