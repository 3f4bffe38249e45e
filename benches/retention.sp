klondike-column well retention through the off transfer gate
.include ../cells/rows.spice
.include photodiode.spice
.include levels.spice

.param nfill=1160
.csparam nfill={nfill}

* A filled well holds a few hundred electrons for a frame, so the default gmin of 1e-12 S across
* TG's zero-area well-side junction would read as tens of electrons per ms.
.options gmin=1e-15 reltol=1e-5 vntol=1e-9 chgtol=1e-19

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Vtgh vtgh 0 {vtgh}
Vtgl vtgl 0 {vtgl}
Vrsl vrsl 0 {vrsl}
Vcol col 0 {vdd - 0.35}

* TG held off through its own driver, FD held at VRST, row unselected
xdtg tg tg_row vdd vss vtgh vtgl tgdrv
xdrst rst rst_row vdd vss vrsl rowdrv
xpix pd tg_row rst_row rs vrst col fd vss pixel
xpd pd photodiode n={nfill} tfill=1u
Vtg tg_src 0 0
Rtg tg_src tg 500
Vrst_on rst_src 0 {vdd}
Rrst rst_src rst 500
Vrs rs_src 0 0
Rrs rs_src rs 500

.control
save v(xpd.electrons) v(tg_row) @m.xpix.xmtg.msky130_fd_pr__nfet_01v8[id] @m.xpix.xmtg.msky130_fd_pr__nfet_01v8[ibs]
+ v(xdtg.in_b) v(xdtg.in_v) v(xdtg.hi) v(xdtg.lo) v(vtgh) v(vtgl)
tran 0.1u 1.1m 0 1u

* loss over 1 ms of the filled well
meas tran well_start find v(xpd.electrons) at=0.1m
meas tran well_end find v(xpd.electrons) at=1.1m
meas tran tg_id avg @m.xpix.xmtg.msky130_fd_pr__nfet_01v8[id] from=0.1m to=1.1m
meas tran tg_ibs avg @m.xpix.xmtg.msky130_fd_pr__nfet_01v8[ibs] from=0.1m to=1.1m
meas tran tg_low avg v(tg_row) from=0.1m to=1.1m
* The figure is the TG's own drain current, the loss through the barrier. BSIM4 keeps the gate-edge
* sidewall part of TG's well-side junction (Jswgs times the width) even at as = ps = 0, and a filled
* well sits about 13 mV below the substrate, so that junction also drains about 60 e- per ms at 70 C.
* A pinned well has no n+ at the gate's edge, so that part is printed apart and not counted.
let well_count_loss = well_start - well_end
let tg_channel_e_per_ms = tg_id*1e-3/1.602176634e-19
let tg_junction_e_per_ms = tg_ibs*1e-3/1.602176634e-19
let well_loss = tg_channel_e_per_ms

* Level shifter and output stage: every device that reaches VTGL. The two input inverters sit
* between VSS and VDD like any logic gate.
let hi = v(xdtg.hi)
let lo = v(xdtg.lo)
let inb = v(xdtg.in_b)
let inv = v(xdtg.in_v)
let top = v(vtgh)
let bottom = v(vtgl)
let out = v(tg_row)
let span = 0
let pair = vecmax(abs(top - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(hi - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(lo - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(lo - hi))
let span = pair gt span ? pair : span
let pair = vecmax(abs(lo - out))
let span = pair gt span ? pair : span
let pair = vecmax(abs(out - top))
let span = pair gt span ? pair : span
let pair = vecmax(abs(out - bottom))
let span = pair gt span ? pair : span
let pair = vecmax(abs(inb - hi))
let span = pair gt span ? pair : span
let pair = vecmax(abs(inv - lo))
let span = pair gt span ? pair : span
echo "well_start_e = $&well_start"
echo "tg_low_v = $&tg_low"
echo "tg_channel_e_per_ms = $&tg_channel_e_per_ms"
echo "tg_junction_e_per_ms = $&tg_junction_e_per_ms"
echo "tgdrv_vmax_v = $&span"
echo "well_count_loss_e_per_ms = $&well_count_loss"
echo "well_loss_e_per_ms = $&well_loss"
.endc
.end
