klondike-column bank weights: a step in one CMS sample slot at a time
.include levels.spice
.include line_timing.spice
.include ../cells/hold.spice

.param cms=1
* No node here holds less than the 12 fC of a weighed step, so the column's charge tolerance of 1e-18 C
* is relaxed to 1e-15 C, which halves the run.
.options klu chgtol=1e-15
.param step_mv=50
.csparam step_mv={step_mv} t_held={t_held} t_check={t_check} t_reset={t_reset} t_signal={t_signal}
+ t_reset_last={t_reset_last} t_signal_last={t_signal_last}

* Line 0 settles, line 1 is the baseline, and from line 2 on the input steps up by step_mv once unit
* k - 1 of the line has held, k = line - 1, so line k + 1 reads the summed weights of units k to 4.
* The step starts 5 ns after a hold and has at least 260 ns to settle through the source and a unit's switch.
.param s1=1.45u s2={t_reset + 5n} s3={t_reset + t0_reset + 5n} s4={t_reset + 2*t0_reset + 5n}
.param u1=2.42u u2={t_signal + 5n} u3={t_signal + t0_signal + 5n} u4={t_signal + 2*t0_signal + 5n}
.param back=2.405u

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vvtgt vtgt 0 {vcm + 0.06}
Vvtrl vtrl 0 {vtrl}
Vvtrh vtrh 0 {vtrh}

* comparator tails mirror the column source's reference
Iref ibias 0 {ibias}
Vcol col 0 1.1
xsrc ibias col vbp vbpc vdd 0 colsrc

* amplifier output at VCM through 500 ohm, plus the step of the line
Vamp amp 0 PWL(0 {vcm}
+ {2*line + s1} {vcm} {2*line + s1 + 5n} {vcm + step_mv/1000} {2*line + back} {vcm + step_mv/1000}
+ {2*line + back + 5n} {vcm} {2*line + u1} {vcm} {2*line + u1 + 5n} {vcm + step_mv/1000}
+ {3*line - 5n} {vcm + step_mv/1000} {3*line} {vcm}
+ {3*line + s2} {vcm} {3*line + s2 + 5n} {vcm + step_mv/1000} {3*line + back} {vcm + step_mv/1000}
+ {3*line + back + 5n} {vcm} {3*line + u2} {vcm} {3*line + u2 + 5n} {vcm + step_mv/1000}
+ {4*line - 5n} {vcm + step_mv/1000} {4*line} {vcm}
+ {4*line + s3} {vcm} {4*line + s3 + 5n} {vcm + step_mv/1000} {4*line + back} {vcm + step_mv/1000}
+ {4*line + back + 5n} {vcm} {4*line + u3} {vcm} {4*line + u3 + 5n} {vcm + step_mv/1000}
+ {5*line - 5n} {vcm + step_mv/1000} {5*line} {vcm}
+ {5*line + s4} {vcm} {5*line + s4 + 5n} {vcm + step_mv/1000} {5*line + back} {vcm + step_mv/1000}
+ {5*line + back + 5n} {vcm} {5*line + u4} {vcm} {5*line + u4 + 5n} {vcm + step_mv/1000}
+ {6*line - 5n} {vcm + step_mv/1000} {6*line} {vcm})
Ramp amp in 500

* trim DAC at its rest code 16 with the half unit low, comparator clock idle
Vdac_high dac_high 0 {vdd}
Vdac_low dac_low 0 0
Rdac5 dac_low dac5 500
Rdac4 dac_high dac4 500
Rdac3 dac_low dac3 500
Rdac2 dac_low dac2 500
Rdac1 dac_low dac1 500
Rdac0 dac_low dac0 500
Rhalf dac_low half 500
Rclk dac_low clk 500

* the phases through the column's input buffers
xbshr1 shr1 0 0 vdd vdd shr1_b sky130_fd_sc_hd__buf_1
xbshr2 shr2 0 0 vdd vdd shr2_b sky130_fd_sc_hd__buf_1
xbshr3 shr3 0 0 vdd vdd shr3_b sky130_fd_sc_hd__buf_1
xbshr4 shr4 0 0 vdd vdd shr4_b sky130_fd_sc_hd__buf_1
xbshs1 shs1 0 0 vdd vdd shs1_b sky130_fd_sc_hd__buf_1
xbshs2 shs2 0 0 vdd vdd shs2_b sky130_fd_sc_hd__buf_1
xbshs3 shs3 0 0 vdd vdd shs3_b sky130_fd_sc_hd__buf_1
xbshs4 shs4 0 0 vdd vdd shs4_b sky130_fd_sc_hd__buf_1
xbcms cms 0 0 vdd vdd cms_b sky130_fd_sc_hd__buf_1
xbjoin join 0 0 vdd vdd join_b sky130_fd_sc_hd__buf_1

xhold in vcm vtgt shr1_b shr2_b shr3_b shr4_b shs1_b shs2_b shs3_b shs4_b cms_b join_b
+ dac5 dac4 dac3 dac2 dac1 dac0 half vtrl vtrh clk 0 cmpp cmpn vbp outr outs refr refs vdd 0 hold
* next stage on the hold outputs, as in the column benches
Couts outs 0 50f
Coutr outr 0 50f

.control
save v(outr) v(outs) v(refr) v(refs) v(in) v(vcm) v(vtgt)
tran 10n 60u

* joined levels of lines 1 to 5, read where the column reads them and at the check instant
let lines = 5
let held_r = vector(6)
let held_s = vector(6)
let drift = 0
let index = 1
while index le lines
  let t_read = index*10u + t_held
  let t_check_line = index*10u + t_check
  meas tran r_now find v(outr) at=$&t_read
  meas tran s_now find v(outs) at=$&t_read
  meas tran r_early find v(outr) at=$&t_check_line
  meas tran s_early find v(outs) at=$&t_check_line
  let held_r[index] = r_now
  let held_s[index] = s_now
  let change = abs(r_now - r_early) gt abs(s_now - s_early) ? abs(r_now - r_early) : abs(s_now - s_early)
  let drift = change gt drift ? change : drift
  let index = index + 1
end
let drift_uv = 1e6*drift
echo "held_change_uv = $&drift_uv"

* weight of unit k: the summed weights of units k to 4 less those of units k + 1 to 4
let step = step_mv/1000
let gain_r = (held_r[2] - held_r[1])/step
let gain_s = (held_s[2] - held_s[1])/step
let w_r1 = (held_r[2] - held_r[3])/step
let w_r2 = (held_r[3] - held_r[4])/step
let w_r3 = (held_r[4] - held_r[5])/step
let w_r4 = (held_r[5] - held_r[1])/step
let w_s1 = (held_s[2] - held_s[3])/step
let w_s2 = (held_s[3] - held_s[4])/step
let w_s3 = (held_s[4] - held_s[5])/step
let w_s4 = (held_s[5] - held_s[1])/step
echo "w_r1 = $&w_r1"
echo "w_r2 = $&w_r2"
echo "w_r3 = $&w_r3"
echo "w_r4 = $&w_r4"
echo "w_s1 = $&w_s1"
echo "w_s2 = $&w_s2"
echo "w_s3 = $&w_s3"
echo "w_s4 = $&w_s4"
echo "cms_gain_r = $&gain_r"
echo "cms_gain_s = $&gain_s"

* spread: the largest departure of 4 w / gain from 1 over both banks
let spread = 0
let weights = vector(8)
let weights[0] = w_r1/gain_r
let weights[1] = w_r2/gain_r
let weights[2] = w_r3/gain_r
let weights[3] = w_r4/gain_r
let weights[4] = w_s1/gain_s
let weights[5] = w_s2/gain_s
let weights[6] = w_s3/gain_s
let weights[7] = w_s4/gain_s
let spread = 100*vecmax(abs(4*weights - 1))
echo "weight_spread_pct = $&spread"

* sample instants of the units, from the start of the line
let t_r1 = t_reset
let t_r4 = t_reset_last
let t_s1 = t_signal
let t_s4 = t_signal_last
echo "t_r1_s = $&t_r1"
echo "t_r4_s = $&t_r4"
echo "t_s1_s = $&t_s1"
echo "t_s4_s = $&t_s4"

* replica pair on its references in the baseline line
let t_base = 10u + t_held
meas tran refr_base find v(refr) at=$&t_base
meas tran refs_base find v(refs) at=$&t_base
meas tran vcm_base find v(vcm) at=$&t_base
meas tran vtgt_base find v(vtgt) at=$&t_base
let target_err = 1e3*((refs_base - refr_base) - (vtgt_base - vcm_base))
echo "replica_target_err_mv = $&target_err"
.endc
.end
