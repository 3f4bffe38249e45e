klondike-column model parameters: the trim DAC's step at the hold pair
.include ../levels.spice

.param vtgt=0.56
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vtgt}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}

* comparator bias from the column source's reference
Iref ibias 0 2u
Vcol col 0 1.1
xsrc ibias col vbp vbpc vdd 0 colsrc

* amplifier output at VCM through the switch's source resistance
Vamp amp 0 {vcm}
Ramp amp in 500

* both pairs sample, then hold
Vshr shr_d 0 PWL(0 {vdd} 20n {vdd} 25n 0)
Rshr shr_d shr 500
Vshs shs_d 0 PWL(0 {vdd} 540n {vdd} 545n 0)
Rshs shs_d shs 500
Vclk clk_d 0 0
Rclk clk_d clk 500

* Code 16 at rest, then 0 at 600 ns, 63 at 900 ns and 63 with the half unit at 1.2 us
Vdac5 dac5_d 0 PWL(0 0 895n 0 900n {vdd})
Rdac5 dac5_d dac5 500
Vdac4 dac4_d 0 PWL(0 {vdd} 595n {vdd} 600n 0 895n 0 900n {vdd})
Rdac4 dac4_d dac4 500
Vdac_low dac_low_d 0 PWL(0 0 895n 0 900n {vdd})
Rdac3 dac_low_d dac3 500
Rdac2 dac_low_d dac2 500
Rdac1 dac_low_d dac1 500
Rdac0 dac_low_d dac0 500
Vhalf half_d 0 PWL(0 0 1195n 0 1200n {vdd})
Rhalf half_d half 500

Xsh in vcm vtgt shr shs outr outs refr refs vdd 0 sh
Xdac outs outr refr refs dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh vdd 0 trimdac
Xcmp outs outr refs refr clk outp outn vbp vdd 0 strongarm

.control
save v(outs) v(outr)
tran 0.5n 1.5u
let held = v(outs) - v(outr)
meas tran held_rest find v(held) at=590n
meas tran held_zero find v(held) at=890n
meas tran held_full find v(held) at=1190n
meas tran held_half find v(held) at=1490n
let lsb = (held_full - held_zero) / 63
let half_step = held_half - held_full
let rest_code = (held_rest - held_zero) / lsb
echo "dac_lsb_v = $&lsb"
echo "dac_half_v = $&half_step"
echo "dac_rest_code = $&rest_code"
.endc
.end
