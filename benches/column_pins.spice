* column under test with its pins driven as in a sensor: supplies, references, row 1, column phases, logic
* The including bench sets vrst vcm target_mv vtrl vtrh vtgh vtgl vrsl line cms, drives tg0 and the photodiodes.

* supplies and references, VDD ramps in 1 us
Vdd vdd 0 PWL(0 0 1u {vdd})
Vrst vrst 0 {vrst}
Vcm vcm 0 {vcm}
Vtgt vtgt 0 {vcm + target_mv/1000}
Vtrl vtrl 0 {vtrl}
Vtrh vtrh 0 {vtrh}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Vrsl vrsl 0 {vrsl}
Iref ibias 0 {ibias}

* row 0 read in every line, row 1 unselected and held in reset
Vrs0 rs0_src 0 PWL(0 0 1u 0 1.005u {vdd})
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u {line})
Rrst0 rst0_src rst0 500
Rtg0 tg0_src tg0 500
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 PWL(0 0 1u 0 1.005u {vdd})
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500

.include line_timing.spice

* logic: 20 MHz clock, RST_N rising at rst_n_at and CAL_EN at cal_en_at (both 1 us, 1 us into line 0,
* unless the bench moves them)
.param cal_en_at=1u rst_n_at=1u
Vclk clk_src 0 PULSE(0 {vdd} 0 5n 5n 20n 50n)
Rclk clk_src clk 500
Vrstn rstn_src 0 PWL(0 0 {rst_n_at} 0 {rst_n_at + 5n} {vdd})
Rrstn rstn_src rst_n 500
Ven en_src 0 PWL(0 0 {cal_en_at} 0 {cal_en_at + 5n} {vdd})
Ren en_src cal_en 500

xcol vdd 0 ibias vrst vcm vtgt vtrl vtrh vtgh vtgl vrsl
+ rs0 rs1 rst0 rst1 tg0 tg1 az shr1 shr2 shr3 shr4 shs1 shs2 shs3 shs4 cms join inj clk rst_n cal_en
+ pd0 pd1 fd0 fd1 col outr outs cal_done trim5 trim4 trim3 trim2 trim1 trim0 column

* column line of the array, and the next stage on the hold outputs
Ccol col 0 2p
Couts outs 0 50f
Coutr outr 0 50f
