klondike-column model parameters: the trim DAC's bit steps at the hold pair
.include ../levels.spice
.include ../../cells/hold.spice

.param vtgt=0.56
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

* both pairs sample, then hold
Vshr shr_d 0 PWL(0 {vdd} 20n {vdd} 25n 0)
Rshr shr_d shr 500
Vshs shs_d 0 PWL(0 {vdd} 540n {vdd} 545n 0)
Rshs shs_d shs 500
Vclk clk_d 0 0
Rclk clk_d clk 500

* Code 16 at rest, 0 from 600 ns, then each bit alone for 300 ns (codes 1 to 32), 63 from 2.7 us and 63
* with the half unit from 3.0 us
Vdac0 dac0_d 0 PWL(0 0 895n 0 900n {vdd} 1195n {vdd} 1200n 0 2695n 0 2700n {vdd})
Rdac0 dac0_d dac0 500
Vdac1 dac1_d 0 PWL(0 0 1195n 0 1200n {vdd} 1495n {vdd} 1500n 0 2695n 0 2700n {vdd})
Rdac1 dac1_d dac1 500
Vdac2 dac2_d 0 PWL(0 0 1495n 0 1500n {vdd} 1795n {vdd} 1800n 0 2695n 0 2700n {vdd})
Rdac2 dac2_d dac2 500
Vdac3 dac3_d 0 PWL(0 0 1795n 0 1800n {vdd} 2095n {vdd} 2100n 0 2695n 0 2700n {vdd})
Rdac3 dac3_d dac3 500
Vdac4 dac4_d 0 PWL(0 {vdd} 595n {vdd} 600n 0 2095n 0 2100n {vdd} 2395n {vdd} 2400n 0 2695n 0 2700n {vdd})
Rdac4 dac4_d dac4 500
Vdac5 dac5_d 0 PWL(0 0 2395n 0 2400n {vdd})
Rdac5 dac5_d dac5 500
Vhalf half_d 0 PWL(0 0 2995n 0 3000n {vdd})
Rhalf half_d half 500

xhold in vcm vtgt shr shr shr shr shs shs shs shs 0 0 dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk 0 outp outn vbp outr outs refr refs vdd 0 hold

.control
save v(outs) v(outr)
tran 0.5n 3.3u 0 2n
let held = v(outs) - v(outr)
meas tran held_rest find v(held) at=590n
meas tran held_zero find v(held) at=890n
meas tran held_bit0 find v(held) at=1190n
meas tran held_bit1 find v(held) at=1490n
meas tran held_bit2 find v(held) at=1790n
meas tran held_bit3 find v(held) at=2090n
meas tran held_bit4 find v(held) at=2390n
meas tran held_bit5 find v(held) at=2690n
meas tran held_full find v(held) at=2990n
meas tran held_half find v(held) at=3290n
let bit0 = held_bit0 - held_zero
let bit1 = held_bit1 - held_zero
let bit2 = held_bit2 - held_zero
let bit3 = held_bit3 - held_zero
let bit4 = held_bit4 - held_zero
let bit5 = held_bit5 - held_zero
let lsb = (held_full - held_zero) / 63
let half_step = held_half - held_full
let rest_code = (held_rest - held_zero) / lsb
echo "dac_bit0_v = $&bit0"
echo "dac_bit1_v = $&bit1"
echo "dac_bit2_v = $&bit2"
echo "dac_bit3_v = $&bit3"
echo "dac_bit4_v = $&bit4"
echo "dac_bit5_v = $&bit5"
echo "dac_lsb_v = $&lsb"
echo "dac_half_v = $&half_step"
echo "dac_rest_code = $&rest_code"
.endc
.end
