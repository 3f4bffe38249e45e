klondike-column pixel voltage sweep: one point of VRSL, TG's fall, C_FD, VRST, VTGH and I_COL
.include corner.spice
.include cells.spice
.include point.spice
.include ../../../../cells/rows.spice
.include ../../../../benches/photodiode.spice
.param vtgl=-0.4 vcm=0.5 ibias=2u line=10u nlit=400 nref=400 qe=1.602176634e-19
.csparam nlit={nlit}
.csparam nref={nref}
.options gmin=1e-15 reltol=1e-4 chgtol=1e-18 klu

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vcm vcm 0 {vcm}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Vrsl vrsl 0 {vrsl}
Iref ibias 0 {ibias}

* column with the hold load
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl vrsl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss colsrc
Ccol col 0 2p
Chold out 0 1.2p

* the point's additions: capacitance on FD, a slower TG fall, current taken from the follower
Cfd_add0 fd0 0 {cfd_add}
Cfd_add1 fd1 0 {cfd_add}
Ctg_add tg0_row 0 {ctg_add}
Icol_delta col 0 {icol_delta}

* Lines 0 to 3 dark, 4 lit with nlit, 5 dark (takes the lag), 6 with nref put straight onto FD, TG idle
xpd0 pd0 photodiode n={nlit} tfill={4*line + 2.2u}
xpd1 pd1 photodiode
Iinject fd0 0 PULSE(0 {nref*qe/210n} {6*line + 5.0u} 10n 10n 200n 1)

* row 0 read in every line, row 1 unselected and held in reset
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u {line})
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 PWL(0 0
+ 2.5u 0 2.505u {vdd} 2.7u {vdd} 2.705u 0
+ 12.5u 0 12.505u {vdd} 12.7u {vdd} 12.705u 0
+ 22.5u 0 22.505u {vdd} 22.7u {vdd} 22.705u 0
+ 32.5u 0 32.505u {vdd} 32.7u {vdd} 32.705u 0
+ 42.5u 0 42.505u {vdd} 42.7u {vdd} 42.705u 0
+ 52.5u 0 52.505u {vdd} 52.7u {vdd} 52.705u 0
+ )
Rtg0 tg0_src tg0 500
Vrs1 rs1_src 0 0
Rrs1 rs1_src rs1 500
Vrst1 rst1_src 0 {vdd}
Rrst1 rst1_src rst1 500
Vtg1 tg1_src 0 0
Rtg1 tg1_src tg1 500
Vaz az_src 0 PULSE(0 {vdd} 0.2u 5n 5n 1.195u {line})
Raz az_src az 500

.control
set num_threads=1
save v(col) v(out) v(fd0) v(rst0_row) v(tg0_row)
+ @m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vds] @m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vds] @m.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vdsat]
tran 5n 68u

* FD: rest before TG, TG's lift, lowest after the lit transfer
meas tran fd_rest find v(fd0) at=42.45u
meas tran fd_peak max v(fd0) from=32.5u to=32.75u
meas tran fd_dark find v(fd0) at=32.45u
meas tran fd_min min v(fd0) from=42.8u to=49.5u
meas tran rst_low min v(rst0_row) from=30u to=40u
meas tran col_max max v(col) from=30u to=68u

* CDS at OUT of the dark, lit and following dark lines
meas tran r3 find v(out) at=32.4u
meas tran s3 find v(out) at=34.5u
meas tran r4 find v(out) at=42.4u
meas tran s4 find v(out) at=44.5u
meas tran r5 find v(out) at=52.4u
meas tran s5 find v(out) at=54.5u
meas tran late3 find v(out) at=39.5u
meas tran late4 find v(out) at=49.5u

* reference line, COL read settled at two instants, drift from the 1.5 us before
meas tran c_early find v(col) at=63.45u
meas tran c_before find v(col) at=64.95u
meas tran c_after find v(col) at=66.5u
meas tran c_late find v(col) at=67.5u
let drift = (c_early - c_before)/1.5u
let k_early = ((c_before - c_after) - drift*1.55u)/nref
let k = ((c_before - c_late) - drift*2.55u)/nref

let nout = ((s4 - r4) - (s3 - r3))/(8*k)
let err = 100*(nout/nlit - 1)
let lag = 100*((s5 - r5) - (s3 - r3))/(8*k)/nlit
let settle = 1e3*abs((s4 - s3) - (late4 - late3))
let lift = fd_peak - fd_dark
let k_uv = 1e6*k
let k_change = 100*(k/k_early - 1)

* column source margin over the last four lines
let mm = abs(@m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vdsat])
let mc = abs(@m.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsrc.xmoutc1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran m_main min mm from=30u to=68u
meas tran m_casc min mc from=30u to=68u
let margin = 1e3*(m_main lt m_casc ? m_main : m_casc)

echo "point $&err $&lag $&margin $&fd_rest $&fd_min $&lift $&k_uv $&k_change $&settle $&col_max $&rst_low"
.endc
.end
