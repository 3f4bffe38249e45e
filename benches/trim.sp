klondike-column trim: start-up, calibration in line search_line (3), trimmed dark read in the line after
.include ../cells/column.spice
.include photodiode.spice
.include column_pins.spice
.include levels.spice

.param target_mv=60
* CAL_EN rises cal_en_at and RST_N rst_n_at into the run (column_pins.spice; the defaults are repeated here
* so that a row can set them), and the search is expected in line search_line: the trim's figures are
* printed only when CAL_DONE rises in that line
.param cal_en_at=1u rst_n_at=1u search_line=3
* KLU in place of the default sparse solver cuts the run by a sixth. FD and the well hold a few fF
* for whole lines, so gmin stays far below the default.
.options klu gmin=1e-15
.csparam target_mv={target_mv} t_held={t_held} inj_rise={inj_rise} line={line} search_line={search_line}

* dark pixel, transfer in every line
xpd0 pd0 photodiode
xpd1 pd1 photodiode
Vtg0 tg0_src 0 PULSE(0 {vdd} 2.5u 5n 5n 0.195u {line})

.control
save v(outs) v(outr) v(cal_en) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
* the calibration line before its first decision, and the trimmed line 0.3 us after INJ applies the code
* and again 1 us later
let t_untrimmed = search_line*line + t_held
let t_trimmed = (search_line + 1)*line + 0.3u + inj_rise
let t_trimmed_late = t_trimmed + 1u
let t_stop = t_trimmed_late + 0.1u
tran 5n $&t_stop

* enable to done, both at VDD/2
meas tran enable_at when v(cal_en)=0.9 rise=1
meas tran done_at when v(cal_done)=0.9 rise=1
let done_line = floor(done_at/line)
echo "CAL_DONE rose in line $&done_line, the bench reads line $&search_line"
let cal_us = 1e6*(done_at - enable_at)
echo "cal_us = $&cal_us"
if done_line eq search_line

  * Held CDS of the calibration line before its first decision, and the trimmed dark line once INJ has
  * applied the code and the half unit
  let cds = v(outs) - v(outr)
  meas tran cds_untrimmed find cds at=$&t_untrimmed
  meas tran cds_trimmed find cds at=$&t_trimmed
  meas tran cds_trimmed_late find cds at=$&t_trimmed_late
  let dark_untrimmed = 1e3*cds_untrimmed - target_mv
  let dark_err = 1e3*cds_trimmed - target_mv
  echo "dark_untrimmed_mv = $&dark_untrimmed"
  echo "dark_err_mv = $&dark_err"
  let trimmed_change = 1e3*(cds_trimmed_late - cds_trimmed)
  echo "trimmed_change_1us_mv = $&trimmed_change"

  let bits = (v(trim5) gt 0.9)*32 + (v(trim4) gt 0.9)*16 + (v(trim3) gt 0.9)*8 + (v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9)
  meas tran code find bits at=$&t_trimmed
else
  echo "trim: the search ended outside the line that the bench reads, so it prints no figure"
end
.endc
.end
