* comparator trip point at the column's common modes
.include $ROOT/benches/levels.spice
.include $ROOT/cells/hold.spice
.param target_mv=60 outr_mv=35 swap=0
.csparam target_mv={target_mv}
.csparam outr_mv={outr_mv}
.csparam swap={swap}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vvtgt vtgt 0 {vcm + target_mv/1000}
Vvtrl vtrl 0 {vtrl}
Vvtrh vtrh 0 {vtrh}

* comparator tails mirror the column source's reference
Iref ibias 0 {ibias}
Vcol col 0 1.1
xsrc ibias col vbp vbpc vdd 0 colsrc

* Amplifier output: its auto-zero level, then that level plus the target and the trial differential.
* Both hold switches start closed, so the operating point holds OUTR at the auto-zero level and REFR and
* REFS at VCM and VTGT exactly. OUTS then tracks the step for 500 ns, about eight time constants of the
* switch's 50 kohm worst case at ss_cold into 1.2 pF.
Vsel sel 0 PWL(0 0 40n 0 45n 1)
Vtrial trial 0 0
Bamp amp 0 V = {vcm + outr_mv/1000} + v(sel) * ({target_mv/1000} + v(trial))
Ramp amp in 500

* hold, one strobe
Vshr shr_d 0 PWL(0 {vdd} 20n {vdd} 25n 0)
Rshr shr_d shr 500
Vshs shs_d 0 PWL(0 {vdd} 540n {vdd} 545n 0)
Rshs shs_d shs 500
Vclk clk_d 0 PULSE(0 {vdd} 600n 5n 5n 45n 1)
Rclk clk_d clk 500

* input swap, static through the run
Vswap swap_d 0 {swap * vdd}
Rswap swap_d swap 500

* code 16, the plates' rest, with the half unit low; dac0 steps only in the LSB run
Vdac5 dac5_d 0 0
Rdac5 dac5_d dac5 500
Vdac4 dac4_d 0 {vdd}
Rdac4 dac4_d dac4 500
Vdac3 dac3_d 0 0
Rdac3 dac3_d dac3 500
Vdac2 dac2_d 0 0
Rdac2 dac2_d dac2 500
Vdac1 dac1_d 0 0
Rdac1 dac1_d dac1 500
Vdac0 dac0_d 0 PULSE(0 0 560n 5n 5n 1 1)
Rdac0 dac0_d dac0 500
Vhalf half_d 0 0
Rhalf half_d half 500

xhold in vcm vtgt shr shr shr shr shs shs shs shs 0 0 dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh
+ clk swap outp outn vbp outr outs refr refs vdd 0 hold

.control
save v(outs) v(outr) v(outp) v(clk) v(xhold.xcmp.outa) v(xhold.xcmp.outb) v(vdd)

* Bisection on the trial differential. Each run samples afresh and strobes once, and outp high means
* the held differential lies above the target, or below it with the inputs swapped, where the search
* reads the answer inverted. Every tran opens a new plot, so the search state is kept in shell variables.
set low = -24e-3
set high = 24e-3
set held_low = 1
set held_high = 1
let step = 0
while step < 10
  let trial = ($low + $high) / 2
  alter vtrial dc = $&trial
  tran 0.5n 700n 0 2n
  let held = v(outs) - v(outr)
  meas tran held_now find v(held) at=595n
  meas tran decision find v(outp) at=690n
  let above = decision gt v(vdd)[0] / 2
  if swap > 0.5
    let above = decision lt v(vdd)[0] / 2
  end
  if above
    set high = "$&trial"
    set held_high = "$&held_now"
  else
    set low = "$&trial"
    set held_low = "$&held_now"
  end
  let step = step + 1
end

* a trip outside the bisection range prints as twice the range
let target = target_mv / 1000
let trip = 1e3 * (($held_low + $held_high) / 2 - target)
if $held_low = 1
  let trip = -48
end
if $held_high = 1
  let trip = 48
end
echo "trip_mv = $&trip"

* decision time of the last strobe
let mid = v(vdd)[0] / 2
let split = abs(v(xhold.xcmp.outa) - v(xhold.xcmp.outb))
meas tran t_decide when v(split)=$&mid rise=1 td=600n
let t_decide_ns = (t_decide - 600n) * 1e9
echo "t_decide_ns = $&t_decide_ns"

* LSB: dac0 steps up after the hold, as a search trial would
let vdd_now = v(vdd)[0]
alter @vdac0[pulse] = [ 0 $&vdd_now 560n 5n 5n 1 1 ]
tran 0.5n 600n 0 2n
let held = v(outs) - v(outr)
meas tran before find v(held) at=555n
meas tran after find v(held) at=598n
let lsb = (after - before) * 1000
echo "lsb_mv = $&lsb"
.endc
.end
