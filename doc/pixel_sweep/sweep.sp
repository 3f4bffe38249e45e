klondike-column pixel voltage sweep at ss_cold
.include corner.spice
.include cells.spice
.include ../../cells/core.spice
.include ../../cells/rows.spice
.include ../../benches/photodiode.spice
.include ../../doc/pixel_sweep/colsrc_variants.spice
.param vrst=0.30 vtgh=1.0 vtgl=-0.3 vcm=0.5 line=10u nlit=400 qe=1.602176634e-19
.csparam nlit={nlit}
.options gmin=1e-15 reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vcm vcm 0 {vcm}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Iref ibias 0 2u
xrows tg0 rst0 tg1 rst1 tg0_row rst0_row tg1_row rst1_row vdd vss vtgh vtgl rows
xcore pd0 tg0_row rst0_row rs0 fd0 pd1 tg1_row rst1_row rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss core
xsrc ibias col vbp vbpc vdd vss VARIANT
Ccol col 0 2p
Chold out 0 1.2p
* Lines 0 to 2 dark, 3 lit with nlit, 4 dark (takes the lag), 5 dark with nlit put straight onto FD
xpd0 pd0 photodiode n={nlit} tfill={3*line + 2.2u}
xpd1 pd1 photodiode
Iinject fd0 0 PULSE(0 {nlit*qe/210n} {5*line + 5.0u} 10n 10n 200n 1)
Vrs0 rs0_src 0 {vdd}
Rrs0 rs0_src rs0 500
Vrst0 rst0_src 0 PULSE(0 {vdd} 0.2u 5n 5n 0.795u {line})
Rrst0 rst0_src rst0 500
Vtg0 tg0_src 0 PULSE(0 {vdd} 2.5u 5n 5n 0.195u {line})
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
echo "source vtgh vrst fd_rest fd_lift fd_min col_max margin_main margin_casc err_pct lag_e well_dark"
foreach vt 0.9 1.0 1.2
foreach vr 0.26 0.28 0.30
alterparam vtgh = $vt
alterparam vrst = $vr
reset
save v(col) v(fd0) v(xpd0.electrons) v(out) @m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vds] @m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vdsat] @m.xsrc.xmoutc1a.msky130_fd_pr__pfet_01v8[vds] @m.xsrc.xmoutc1a.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 60u
let mm = abs(@m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsrc.xmout1.msky130_fd_pr__pfet_01v8[vdsat])
let mc = abs(@m.xsrc.xmoutc1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsrc.xmoutc1a.msky130_fd_pr__pfet_01v8[vdsat])
meas tran m_main min mm from=20u to=60u
meas tran m_casc min mc from=20u to=60u
meas tran col_max max v(col) from=20u to=60u
meas tran fd_rest find v(fd0) at=22.45u
meas tran fd_peak max v(fd0) from=22.5u to=22.8u
meas tran fd_min min v(fd0) from=32.8u to=34.5u
meas tran cd0 find v(col) at=22.15u
meas tran cd1 find v(col) at=24.4u
meas tran cl0 find v(col) at=32.15u
meas tran cl1 find v(col) at=34.4u
meas tran cg0 find v(col) at=42.15u
meas tran cg1 find v(col) at=44.4u
meas tran cr0 find v(col) at=54.95u
meas tran cr1 find v(col) at=55.65u
meas tran ce0 find v(col) at=54.25u
meas tran ce1 find v(col) at=54.95u
meas tran wd find v(xpd0.electrons) at=24.4u
meas tran wl find v(xpd0.electrons) at=34.4u
let k = ((cr0 - cr1) - (ce0 - ce1))/nlit
let nout = ((cd1 - cd0) - (cl1 - cl0))/k
let err = 100*(nout/nlit - 1)
let lagdark = ((cd1 - cd0) - (cg1 - cg0))/k
let lift = fd_peak - fd_rest
echo "VARIANT $vt $vr $&fd_rest $&lift $&fd_min $&col_max $&m_main $&m_casc $&err $&lagdark $&wd"
end
end
.endc
.end
