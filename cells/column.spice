* column: pixels, column amplifier, hold pair, trim DAC, comparator and the trim search
.include core.spice
.include rows.spice
.include hold.spice

.subckt column vdd vss ibias vrst vcm vtgt vtrl vtrh vtgh vtgl vrsl
+ rs0 rs1 rst0 rst1 tg0 tg1 az shr1 shr2 shr3 shr4 shs1 shs2 shs3 shs4 cms join inj clk rst_n cal_en
+ pd0 pd1 fd0 fd1 col outr outs cal_done trim5 trim4 trim3 trim2 trim1 trim0

* row and column phase inputs
xbrs0 rs0 vss vss vdd vdd rs0_b sky130_fd_sc_hd__buf_2
xbrs1 rs1 vss vss vdd vdd rs1_b sky130_fd_sc_hd__buf_2
xbaz az vss vss vdd vdd az_b sky130_fd_sc_hd__buf_2
xbshr1 shr1 vss vss vdd vdd shr1_b sky130_fd_sc_hd__buf_1
xbshr2 shr2 vss vss vdd vdd shr2_b sky130_fd_sc_hd__buf_1
xbshr3 shr3 vss vss vdd vdd shr3_b sky130_fd_sc_hd__buf_1
xbshr4 shr4 vss vss vdd vdd shr4_b sky130_fd_sc_hd__buf_1
xbshs1 shs1 vss vss vdd vdd shs1_b sky130_fd_sc_hd__buf_1
xbshs2 shs2 vss vss vdd vdd shs2_b sky130_fd_sc_hd__buf_1
xbshs3 shs3 vss vss vdd vdd shs3_b sky130_fd_sc_hd__buf_1
xbshs4 shs4 vss vss vdd vdd shs4_b sky130_fd_sc_hd__buf_1
xbcms cms vss vss vdd vdd cms_b sky130_fd_sc_hd__buf_1
xbjoin join vss vss vdd vdd join_b sky130_fd_sc_hd__buf_1

* analog blocks
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0_b fd0 pd1 tg1_row rst1_row rs1_b fd1 vrst col vcm inn out az_b vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
xhold out vcm vtgt shr1_b shr2_b shr3_b shr4_b shs1_b shs2_b shs3_b shs4_b cms_b join_b
+ dac5_b dac4_b dac3_b dac2_b dac1_b dac0_b half_b vtrl vtrh cmp_clk_b swap_b cmp_p cmp_n vbp outr outs refr refs vdd vss hold

* logic inputs
* CLK, RST_N, CAL_EN and INJ feed the search logic alone, so they reach it without an analog buffer.
* The comparator's decision leaves the analog part through a standard cell.
xbcmp cmp_p vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_1
ain [clk rst_n cal_en inj cmp_b] [d_clk d_rst_n d_cal_en d_inj d_cmp_level] to_logic

* Icarus cannot step back in time when ngspice rejects a step. The comparator's sharp decision is
* handed to Icarus on the clock's falling edge, where it has been stable for about 60 ns, and the logic's
* outputs move 5 ns after the clock edge that caused them, so no stiff analog edge falls in the step
* that carried an event into Icarus.
aclkn d_clk d_clk_n clock_inverter
acmpq d_cmp_level d_clk_n NULL NULL d_cmp NULL decision_capture

* trim search in Icarus
asar [d_clk d_rst_n d_cal_en d_inj d_cmp]
+ [d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk d_done d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_swap]
+ cal_sar_logic
aout [d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cmp_clk d_done d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_swap]
+ [dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l cmp_clk_l done_l half_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l swap_l]
+ to_analog

* logic outputs
xbdac5 dac5_l vss vss vdd vdd dac5_b sky130_fd_sc_hd__buf_2
xbdac4 dac4_l vss vss vdd vdd dac4_b sky130_fd_sc_hd__buf_2
xbdac3 dac3_l vss vss vdd vdd dac3_b sky130_fd_sc_hd__buf_2
xbdac2 dac2_l vss vss vdd vdd dac2_b sky130_fd_sc_hd__buf_2
xbdac1 dac1_l vss vss vdd vdd dac1_b sky130_fd_sc_hd__buf_2
xbdac0 dac0_l vss vss vdd vdd dac0_b sky130_fd_sc_hd__buf_2
xbhalf half_l vss vss vdd vdd half_b sky130_fd_sc_hd__buf_2
xbcclk cmp_clk_l vss vss vdd vdd cmp_clk_b sky130_fd_sc_hd__buf_2
xbswap swap_l vss vss vdd vdd swap_b sky130_fd_sc_hd__buf_1
xbdone done_l vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1
xbt5 trim5_l vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
xbt4 trim4_l vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 trim3_l vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 trim2_l vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 trim1_l vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 trim0_l vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
.ends column

.model clock_inverter d_inverter rise_delay=1e-10 fall_delay=1e-10
.model decision_capture d_dff clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10
* One threshold at VDD/2, as a CMOS input has. A band between two thresholds hands the logic an unknown
* value for one time step on every edge, which Verilog counts as two clock edges, and a synchronizer
* that samples it never sees INJ rise.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model cal_sar_logic d_cosim delay=5e-9 simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_sar.vvp"]
