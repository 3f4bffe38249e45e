* comparator trip point at the calibration common mode
.include $ROOT/benches/levels.spice
.param vtgt=0.56
.param period=400n ncycle=49 dstart=-12m dstep=0.5m

Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Vvtgt vtgt 0 {vtgt}
Vvtrl vtrl 0 {vtrl}
Vvtrh vtrh 0 {vtrh}

* amplifier output: VCM while SHR samples, target plus a slow ramp while SHS samples
Vsel sel 0 PULSE(0 1 110n 5n 5n 280n {period})
Vramp ramp 0 PWL(0 {dstart} {ncycle*period} {dstart + ncycle*dstep})
Bamp amp 0 V = {vcm} + v(sel) * ({vtgt - vcm} + v(ramp))
Ramp amp in 500

* sample, hold, then one comparator clock per cycle
Vshr shr_d 0 PULSE(0 {vdd} 10n 5n 5n 85n {period})
Rshr shr_d shr 500
Vshs shs_d 0 PULSE(0 {vdd} 130n 5n 5n 95n {period})
Rshs shs_d shs 500
Vclk clk_d 0 PULSE(0 {vdd} 300n 5n 5n 45n {period})
Rclk clk_d clk 500

* search code 100000 and half low, with dac0 stepped once in cycle 0 for the LSB
Vdac5 dac5_d 0 {vdd}
Rdac5 dac5_d dac5 500
Vdac4 dac4_d 0 0
Rdac4 dac4_d dac4 500
Vdac3 dac3_d 0 0
Rdac3 dac3_d dac3 500
Vdac2 dac2_d 0 0
Rdac2 dac2_d dac2 500
Vdac1 dac1_d 0 0
Rdac1 dac1_d dac1 500
Vdac0 dac0_d 0 PWL(0 0 240n 0 245n {vdd} 360n {vdd} 365n 0)
Rdac0 dac0_d dac0 500
Vhalf half_d 0 0
Rhalf half_d half 500

Xsh in vcm vtgt shr shs outr outs refr refs vdd 0 sh
Xdac outs outr refr refs dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh vdd 0 trimdac
Xcmp outs outr refs refr clk outp outn vdd 0 strongarm

.control
save v(outs) v(outr) v(outp) v(clk) v(vdd)
tran 0.5n 19.8u
let diff = v(outs) - v(outr) - (0.56 - 0.5)

* LSB from the dac0 step of cycle 0
meas tran before find v(outs) at=238n
meas tran after find v(outs) at=295n
let lsb = (after - before) * 1000
echo "lsb_mv = $&lsb"

* first cycle whose decision differs from that of cycle 1
let mid = v(vdd)[0] / 2
meas tran first find v(outp) at=790n
let k = 2
let trip = 1e3
while k < 49
  let tread = k * 400n + 390n
  meas tran level find v(outp) at=$&tread
  if abs(level - first) > mid
    let thold = k * 400n + 295n
    meas tran held find v(diff) at=$&thold
    let trip = held * 1000
    let tclk = k * 400n + 290n
    meas tran tdecide trig v(clk) val=$&mid rise=1 td=$&tclk targ v(outp) val=$&mid cross=1 td=$&tclk
    let tdecide_ns = tdecide * 1e9
    echo "t_decide_ns = $&tdecide_ns"
    break
  end
  let k = k + 1
end
echo "trip_mv = $&trip"
.endc
.end
