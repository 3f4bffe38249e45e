# klondike-column datasheet

klondike-column is one readout column for a low-light image sensor on SKY130, made for a wearable
fluorescence monitor. It reads a 4T pinned-photodiode pixel through correlated double sampling at a
10 us line, with a read noise near 3 e- rms (estimate), and trims its own dark level at start-up. The
pixel's follower is a minimum-gate, thin-oxide pfet_01v8 in its own n-well tied to its source, so its
gate capacitances stay out of the sense node (FD). FD carries a drawn 2 fF metal plate, which brings it
to about 3 fF and the conversion gain at the column line to about 49 uV/e-, so that a lit line gives back
at most 3% of its charge to the well at every corner. A cascoded mirror biases the column line, an
auto-zeroed capacitive amplifier with a gain of 8 amplifies the reset and signal levels, and a hold pair
keeps both for the next stage. At start-up a successive-approximation search sets a 6-bit MIM
charge-injection DAC so that the held dark difference lands on a target set by a pin. A second mode,
correlated multiple sampling (CMS), averages four samples of each level on switched MIM banks and reads
0.65 to 0.75 times the CDS noise.

## Block diagram

```
          VTGH, VTGL, VRSL                              VDD   IBIAS
                    |                                     |     |
   TG, RST ------[rows]----+                         +--[colsrc]--- vbp, vbpc ---+
                           |                         |                           |
  +------------------------|------ core (drawn) -----|---------------------------|------+
  |  PD            VRST    v                         |                           v      |
  |      |          |  [pixel x2] ------------------ COL -- Cin (8 Cu) -- inn --[ota]-- OUT ----+
  |                                                   |                  Cf, AZ switch, AZ load | |
  +---------------------------------------------------|-----------------------------------------+ |
                                              2 pF line load                                      |
                                                                                                 [sh]
   VCM, VTGT --> replica pair REFR, REFS                 hold pair OUTR, OUTS <--------------------+
                        \                                  |      ^
                         +------> [strongarm] <------------+      +-- [trimdac] <-- dac[5:0], half
                                       |  cmp        ^ cmp_clk, swap                    ^
                                       +-------> [cal_sar] (SystemVerilog) -------------+
```

| block | what it is |
|---|---|
| pixel | pinned photodiode (bench model), nfet transfer gate and reset switch sharing FD, a 2 fF metal plate on FD, the pfet follower in its own n-well, and the row select |
| rows | one driver per row line; the TG driver swings from VTGL to VTGH through a level shifter in an isolated p-well, and the RST driver from VRSL to VDD through thick-oxide output devices |
| colsrc | three 1 uA units with two cascode units each, mirrored from IBIAS, and the bias lines vbp and vbpc |
| colamp | folded-cascode OTA with Cin = 8 Cf in MIM units, auto-zeroed to VCM while FD is reset; a 1.1 pF lvt gate capacitor loads OUT while AZ is high, so that the unity-feedback auto-zero loop keeps its phase margin |
| sh | the hold pair OUTR and OUTS (1.24 pF each) and the replica pair REFR and REFS, which sample VCM and VTGT through the same switches; each node is a bank of four units with their own switches and strobes, joined in CDS mode and averaged in CMS mode |
| trimdac | binary-weighted MIM units on OUTS, with matching units on the other three hold nodes, and a half unit, their top plates spread over each node's four units |
| strongarm | lvt source followers on the four hold nodes into two nfet pairs and a StrongARM latch, with switches in front of the followers that swap each pair's two nodes |
| cal_sar | the search: three settling windows, then two passes of six trials inside one INJ window, the second with the comparator's inputs swapped |

## Operation

Each 10 us line first resets FD and auto-zeroes the amplifier, then samples the reset level on OUTR.
SHS then tracks through the transfer, and holds 2.0 us after TG's rising edge. The difference OUTS - OUTR is the
CDS output, and it is 8 times the column step with a sign that makes a lit pixel read positive. During
INJ the DAC plates move from their rest code 16 to the trimmed code, and the half unit rises if the
search enabled it, which adds (code - 16) LSB, or (code - 16 + 1/2) LSB, to OUTS while the next stage
converts.

After CAL_EN rises the search lets three INJ windows end while the biases and the well settle. In the
next window it drives six trial codes onto the plates, strobes the comparator for two clocks from two
clocks after each, and keeps each bit whose trial leaves the held dark output at or below the target.
Three clocks later, once the hold nodes have recovered from the last strobe, it raises `swap`, which
connects OUTS to the comparator's OUTR follower and the other way round, and the same for REFS and REFR.
Four clocks later it searches again and reads each answer inverted. The comparator's own offset moves the
two codes in opposite directions, so the search keeps (S + 1) / 2 of their sum S and enables the half
unit only when S is even. For example, codes 26 and 30 give 28 with the half unit, and 27 and 30 give 29
without it. The code is held while CAL_EN stays high. A dark column at a 60 mV target lands near code 28
with an LSB of 4.7 mV, so the DAC reaches about 47 LSB (220 mV) above the untrimmed level and 16 LSB
below it.

## Power-up and calibration

The column powers up in this order, which is the order the trim and read benches use:

1. VDD ramps up (1 us in the benches) with every reference pin already at its level and IBIAS drawn.
2. The line timing starts with VDD and keeps running from then on. Row 1 stays unselected with RST high.
3. RST_N and CAL_EN rise once VDD is up, together or RST_N first, and CAL_EN at least 1 us after the line
   timing starts (both at 1 us in the benches). CLK must run from then on.
4. CAL_DONE rises 37.7 us after CAL_EN at every corner in the benches, where CAL_EN rises 1 us into a line (`trim.cal_us` in the results below), and 38.8 us after it in CMS mode.
5. Discard each row's first read after power-up. Until one transfer has left TG's returned channel charge in
   the row's well, that read comes out far below the dark level. Row 0, which the line timing reads in every
   line from power-up, has been read many times before CAL_DONE rises; a row that is first read after
   CAL_DONE gives one such read. The benches read row 0 alone, so the size of that first read's error is
   not a bench figure.

The calibration needs a dark pixel in the row that is read, so that the held difference it trims is the
dark level, and the line timing must run through it, because the search counts and uses INJ windows. After
CAL_EN rises the search lets three INJ windows end, and searches in the window after the third. A window
that is open when CAL_EN rises counts once it ends. The logic counts clocks from CAL_EN, and a line lasts
200 clocks, so when the first end comes 180 clocks (9 us) or more after CAL_EN, the window before it ended
at most 20 clocks (1 us) before CAL_EN, and it counts for that window too, as the first of the three. That
needs nothing that the logic saw before CAL_EN, so it holds whether RST_N rose long before CAL_EN or rises
with it at power-up, when the logic cannot have seen the last window end. It does take the line timing as
running: a CAL_EN in the first 0.8 us of the line timing's first line would count a window that never
ran, and the search would come one line early, which is why CAL_EN waits 1 us at power-up. The search then
runs in line 3 or later. In its window the two passes take 4.06 us of INJ, which lasts 5.2 us in CDS mode
and 4.13 us in CMS mode. The three windows it lets pass, at least two of them whole after CAL_EN, give the
biases, the auto-zero level and the well's dark level time to settle after power-up. The longest time from
CAL_EN to CAL_DONE over the phase of CAL_EN in the line is four lines less the window and 1 us, plus the
search. The logic bench's sweep gives 37.85 us in CDS timing and 38.95 us in CMS timing, both with RST_N
high long before CAL_EN and with RST_N rising with it (search logic alone, `logic.cal_worst_cds_us`,
`logic.cal_worst_cms_us`, `logic.cal_worst_cds_reset_us` and `logic.cal_worst_cms_reset_us`). The whole
column in CMS mode at tt gives 38.95 us with CAL_EN at that phase (trim bench, extracted core,
`cms_cal_time_phase`), and 30.00 us with RST_N and CAL_EN rising together 9.76 us into the run, 40 ns
before INJ falls, where the logic leaves reset too late to see that window open and counts it through the
late first end (`cms_cal_time_reset`).

## Pins and levels

| pin | level | range | what it does |
|---|---|---|---|
| VDD, VSS | 1.8 V, 0 V | 1.62 to 1.98 V | supplies |
| IBIAS | 2 uA drawn out of the pin by an external sink | 1.9 to 2.1 uA | reference current, mirrored into every bias |
| VRST | 0.30 V | 0.28 to 0.31 V | reset level of FD, from the pixel sweep (`doc/pixel_voltages.md`) |
| VRSL | -0.05 V | -0.10 to 0 V | RST's low level, the lower rail of the RST row drivers, so the off reset switch holds a lit FD at 70 C |
| VTGH | 1.0 V | 0.98 to 1.10 V | TG's high level, the upper rail of the TG row drivers |
| VTGL | -0.40 V | -0.45 to -0.39 V | TG's low level, the lower rail of the TG row drivers, so the off gate holds a barrier against a full well |
| VCM | 0.50 V | 0.45 to 0.55 V | amplifier reference and the replica hold pair's reset sample |
| VTGT | VCM + target | target 0 to 100 mV | dark CDS output that the trim aims at (60 mV in the benches) |
| VTRL, VTRH | 0.55 V, 1.15 V | each within 20 mV | DAC plate levels |
| RS[1:0], RST[1:0], TG[1:0] | 0 or VDD logic levels | | row select, reset and transfer of each row; TG and RST enter through the row drivers |
| AZ, SHR1 to SHR4, SHS1 to SHS4, INJ | 0 or VDD | | column phases (line timing below); SHRk and SHSk strobe unit k of the hold banks |
| CMS | 0 or VDD | | high for correlated multiple sampling, low for CDS |
| JOIN | 0 or VDD | | joins each node's four units in CMS mode, ignored in CDS mode |
| CLK, RST_N | 20 MHz, active-low reset | | search logic |
| CAL_EN | 0 or VDD | | A rising CAL_EN starts one calibration, which ends with CAL_DONE high and the code held, 37.7 us later (38.8 us in CMS mode) for a CAL_EN that rises 1 us into a line, as in the benches. At other phases in the line the time falls as CAL_EN rises later and steps up by one line (10 us) where a window's end stops counting, so it lies within one line below its worst case: 37.85 us in CDS timing and 38.95 us in CMS timing, whether RST_N rose long before CAL_EN or rises with it (the logic bench's sweeps over the phase, under Power-up and calibration). Taking CAL_EN low clears CAL_DONE within three clocks and returns the plates to their rest code 16 without the half unit, so the trim is lost while TRIM[5:0] still shows the last code. CAL_EN must stay high while the sensor reads. |
| PD[1:0] | bench photodiodes | | pinned wells with V_PIN = 0 V |
| COL | column line, 2 pF added by the bench | | pixel output |
| FD[1:0] | sense nodes | | brought out for probing |
| OUTR, OUTS | hold outputs, 50 fF load each | | the CDS output is OUTS - OUTR |
| CAL_DONE, TRIM[5:0] | logic outputs | | search finished, and the code it found |

Each range end was run on the bench it stresses most (`make pin-ranges`, `doc/pin_ranges.md`).

## Line timing

Every control was driven through 500 ohm with 5 ns edges in the benches. Times are from the start of the
line. This is the CDS mode, and the CMS section below gives the phases that move in CMS mode.

| signal | high | purpose |
|---|---|---|
| RS | whole line | selects the row; an unselected row keeps its FD reset |
| RST | 0.2 to 1.0 us | resets FD to VRST |
| AZ | 0.2 to 1.4 us | auto-zero, released after RST |
| SHR1 to SHR4 | 1.5 to 2.4 us | sample the reset level |
| SHS1 to SHS4 | 2.45 to 4.5 us | track through the transfer and hold 2.0 us after TG's rising edge (T_CDS = 2.1 us) |
| TG | 2.5 to 2.7 us | transfers the charge, and its rising edge is the settling reference |
| INJ | 4.6 to 9.8 us | trim injection, and the search window during calibration |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| process | SKY130 tt, ss and ff with resistors and capacitors moved alike; four crossings in `doc/crossings.md` |
| line time | 10 us |
| signal | up to 1,160 e- per read (the full well below) |

## Signal range and offset

| quantity | value | where it comes from |
|---|---|---|
| full well, the largest signal a read is specified for | 1,160 e- | the read bench's 2 N1 line, which moves COL by at most 60 mV at the corner of highest gain (k of 50.6 to 51.0 uV/e-) |
| FD's lowest level at the full well | 0.181 to 0.188 V, against V_PIN + 0.1 V = 0.1 V | `read.fd_min_v`, RST's coupling included |
| conversion gain at COL | 48.9 to 49.9 uV/e- | `cg.cg_uv_per_e` |
| CDS output swing above the dark level | up to about 0.47 V at the full well (8 x 50.9 uV/e- x 1,160 e-) | gain 8 and k from the read bench |
| dark output after trim | within 2.6 mV of the target at every corner, target and seed run | the trim bench, results below |
| the same, input-referred | within 6.5 e- (2.6 mV / (8 x 49 uV/e-)), and within 30 e- for the specification's 12 mV | |
| the model's worst of 1,000 drawn columns | 1.6 to 3.3 mV, 4 to 8.5 e- | `model.trim_worst_mv` |

The figures are from the extracted core with the other blocks as schematic, in the sign-off run named
below. Above the full well the column still reads, but FD approaches the pinned level and the well's
barrier against the off TG weakens (the retention section).

## Results

Each figure names its bench and the netlist it was simulated on. The extracted rows come from the
`signoff run signoff/column.toml` named in the README, in which the core is simulated from its extraction
(`build/extracted/core_pinned.spice`) and every other block from its schematic. signoff's own table
labels these rows "schematic", because it labels a run by its other blocks. Rows marked schematic hold no
core. `make schematic-run`, which runs the same benches with the core's schematic in place of its
extraction, was not run on this design, so the table has no schematic rows of the core. The model rows come from the `model` bench of the sign-off run, whose block decks use the extracted
core. The 20 seeds are mismatch draws at tt with fixed seeds. Every limit is the specification's, and a
row marked "project row" is the project's own. The power row is judged at tt and 1.8 V alone and printed
at every corner.

<!-- results table: generated by scripts/results_table.py -->
| figure | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| charge error of the read (`read.charge_err_pct`, %) | extracted core | 3.42 | 3.87 | 4.53 | 2.97 | 3.19 | at most 5 |
| lag into the next dark line (`read.lag_pct`, %) | extracted core | 2.05 | 2.55 | 2.32 | 1.76 | 1.50 | at most 3 (project row) |
| FD's lowest level under 2 N1 (`read.fd_min_v`, V) | extracted core | 0.185 | 0.184 | 0.188 | 0.181 | 0.185 | at least 0.1 (project row) |
| column source margin (`read.src_margin_mv`, mV) | extracted core | 88.1 | 63.3 | 101.6 | 81.1 | 111.7 | at least 50 (project row) |
| power per column (`read.power_uw`, uW) | extracted core | 75.9 | 68.3 | 68.7 | 83.7 | 84.6 | at most 110 at tt and 1.8 V |
| conversion gain at COL (`cg.cg_uv_per_e`, uV/e-) | extracted core | 49.6 | 49.4 | 48.5 | 49.8 | 49.4 | at least 25 (stretch 35) |
| conversion gain at COL, model (`model.model_cg_col_uv_per_e`, uV/e-) | model, from the extracted core | 50.8 | 50.9 | 50.6 | 50.8 | 50.5 | none |
| C_FD (`cg.cfd_ff`, fF) | extracted core | 3.01 | 3.04 | 3.05 | 2.96 | 2.97 | none |
| C_FD, model's small-signal value (`model.c_fd_ff`, fF) | model, from the extracted core | 3.01 | 3.04 | 3.05 | 2.96 | 2.97 | none |
| read noise, estimate (`noise.noise_e`, e- rms) | extracted core | 3.01 | 2.79 | 3.18 | 3.05 | 3.48 | at most 10 (stretch 5) |
| read noise, model (`model.model_noise_e`, e- rms) | model, from the extracted core | 3.02 | 2.78 | 3.15 | 3.09 | 3.51 | none |
| model against the estimate (`model.noise_err_pct`, %) | model, from the extracted core | 0.4 | 0.3 | 0.8 | 1.1 | 0.8 | at most 20 |
| settling error 2 us after TG (`settle.settle_mv`, mV) | extracted core | 0.010 | 0.057 | 0.070 | 0.001 | 0.008 | at most 1 |
| OTA phase margin, amplification loop (`loop.pm_deg`, deg) | schematic | 91.5 | 92.6 | 92.7 | 90.6 | 90.7 | at least 60 |
| OTA phase margin, auto-zero loop (`loop.pm_az_deg`, deg) | schematic | 75.8 | 77.0 | 77.2 | 74.7 | 75.1 | at least 60 |
| auto-zero loop phase margin, closed-loop estimate (`loop_core.pm_az_deg`, deg) | extracted core | 70.6 | 71.9 | 72.5 | 69.3 | 70.1 | at least 60 (project row) |
| dark output after trim, 60 mV target (`trim.dark_err_mv`, mV) | extracted core | 0.80 | 1.69 | -1.45 | -0.06 | 0.09 | within 12 |
| worst of 1,000 drawn columns after trim, model (`model.trim_worst_mv`, mV) | model, from the extracted core | 1.9 | 2.8 | 1.8 | 2.4 | 1.9 | at most 12 |
| 3 sigma of the drawn residuals, model (`model.trim_3sigma_mv`, mV) | model, from the extracted core | 3.5 | 3.0 | 3.1 | 3.4 | 3.2 | none |
| dark output before trim, 60 mV target (`trim.dark_untrimmed_mv`, mV) | extracted core | -59.5 | -60.2 | -58.4 | -60.0 | -59.3 | recorded |
| dark output before trim, model (`model.dark_untrimmed_mv`, mV) | model, from the extracted core | -60.1 | -60.1 | -59.7 | -60.1 | -59.7 | recorded |
| calibration time (`trim.cal_us`, us) | extracted core | 37.7 | 37.7 | 37.7 | 37.7 | 37.7 | at most 40 |
| comparator offset sigma, which the swap cancels, model (`model.comparator_sigma_mv`, mV) | model, from the extracted core | 6.94 | 6.56 | 6.76 | 7.30 | 10.70 | none |
| comparator trip with swap low, 60 mV target (`model.comparator_trip_mv`, mV) | model, from the extracted core | -0.30 | 0.32 | -0.06 | -0.49 | -1.02 | none |
| comparator trip with swap high, as the search reads it (`model.comparator_trip_swapped_mv`, mV) | model, from the extracted core | -0.30 | 0.32 | -0.06 | -0.49 | -1.02 | none |
| well loss through the off TG (`retention.well_loss_e_per_ms`, e-/ms) | schematic | 0.003 | 0.000 | 0.002 | 0.003 | 2.761 | at most 4 (project row) |
| CMS: charge error of the read (`read.charge_err_pct` at cms = 1, %) | extracted core | 3.74 | 4.10 | 4.79 | 3.38 | 3.62 | at most 5 (project row) |
| CMS: lag into the next dark line (`read.lag_pct` at cms = 1, %) | extracted core | 1.94 | 2.38 | 2.26 | 1.78 | 1.48 | at most 3 (project row) |
| CMS: power per column (`read.power_uw` at cms = 1, uW) | extracted core | 75.9 | 68.3 | 68.7 | 83.7 | 84.5 | none |
| CMS: dark output after trim, 60 mV target (`trim.dark_err_mv` at cms = 1, mV) | extracted core | 1.45 | -2.04 | 0.37 | -0.07 | 0.71 | within 12 (project row) |
| CMS: calibration time (`trim.cal_us` at cms = 1, us) | extracted core | 38.8 | 38.8 | 38.8 | 38.8 | 38.8 | at most 40 (project row) |
| CMS: bank weight spread (`banks.weight_spread_pct`, %) | schematic | 2.0 | 2.8 | 2.8 | 4.3 | 4.5 | at most 10 (project row) |
| CMS: gain of the signal bank (`banks.cms_gain_s`) | schematic | 0.9986 | 0.9991 | 0.9987 | 0.9982 | 0.9969 | none |
| CMS: read noise, estimate (`model.cms_transistor_noise_e`, e- rms) | extracted core, run by the model bench | 2.04 | 1.97 | 2.37 | 1.97 | 2.40 | none |
| CMS: noise over the CDS estimate (`model.cms_noise_ratio`) | extracted core, run by the model bench | 0.676 | 0.705 | 0.746 | 0.647 | 0.688 | at most 0.75 (project row) |
| CMS: read noise, model (`model.cms_model_noise_e`, e- rms) | model, from the extracted core | 2.05 | 1.97 | 2.38 | 1.99 | 2.42 | none |
| CMS: model against the estimate (`model.cms_noise_err_pct`, %) | model, from the extracted core | 0.8 | 0.4 | 0.2 | 1.0 | 0.8 | at most 20 (project row) |
| dark output after trim, 0 and 100 mV targets (mV) | extracted core | 0.27, 1.17 | 2.48, 0.19 | -0.60, -0.51 | 0.16, -0.64 | 0.69, -0.23 | within 12 (project row) |
| dark output after trim, 20 seeds at tt (mV) | extracted core | -1.67 to +1.35 |  |  |  |  | within 12 |
| dark output before trim, 20 seeds at tt (mV) | extracted core | -60.1 to -58.6 |  |  |  |  | recorded |
| calibration time at the worst phase of CAL_EN, logic alone, CDS and CMS timing (`logic.cal_worst_cds_us`, `logic.cal_worst_cms_us`, us) | RTL in Icarus | 37.85, 38.95 |  |  |  |  | at most 40 (project rows) |
| calibration time at the worst phase of CAL_EN, RST_N rising with CAL_EN, logic alone, CDS and CMS timing (`logic.cal_worst_cds_reset_us`, `logic.cal_worst_cms_reset_us`, us) | RTL in Icarus | 37.85, 38.95 |  |  |  |  | at most 40 (project rows) |
| CMS: calibration time, CAL_EN at its worst phase (`trim.cal_us` at cms = 1 and cal_en_at as in `signoff/column.toml`) | extracted core | 38.95 |  |  |  |  | at most 40 (project row) |
| CMS: dark output after trim, 60 mV target, CAL_EN at its worst phase (`trim.dark_err_mv` at cms = 1 and cal_en_at as in `signoff/column.toml`) | extracted core | 1.49 |  |  |  |  | within 12 (project row) |
| CMS: calibration time, RST_N and CAL_EN rising together just before INJ falls (`trim.cal_us` at cms = 1 and cal_en_at and rst_n_at as in `signoff/column.toml`) | extracted core | 30.00 |  |  |  |  | at most 40 (project row) |
| CMS: dark output after trim, 60 mV target, RST_N and CAL_EN rising together just before INJ falls (`trim.dark_err_mv` at cms = 1 and cal_en_at and rst_n_at as in `signoff/column.toml`) | extracted core | 1.48 |  |  |  |  | within 12 (project row) |
| comparator trip against target, 9 cases (`comparator.trip_mv`, mV) | schematic | -0.71 to -0.02 | -0.07 to +2.12 | -0.08 to +0.28 | -1.11 to -0.06 | -2.13 to -0.08 | within 3 (project row) |
| conversion gain at FD, core alone (`core_fd.fd_gain_uv_per_e`, uV/e-) | extracted core, `signoff/core.toml` | 43.5 | 43.7 |  |  | 43.6 | at least 25 (project row) |
<!-- end of results table -->

Every row of `signoff/column.toml` is met in this run, in both modes. The read's charge error is largest
at ss_hot (4.53% in CDS mode and 4.79% in CMS mode), where the lag and the amplifier's gain error from its
lower open-loop gain at 70 C add. Our own target of 3% for the charge error is missed at every corner,
while the specification's 5% is met at every corner. The run ended in SIGNOFF PASS.

The OTA closes two loops in every line: the gain-8 loop through Cf while SHS tracks, and the
unity-feedback loop through the AZ switch while AZ is high, when every hold switch is open. The loop
bench reads both with a two-injection probe between the OTA's output and everything it drives, on the
schematic (`loop.pm_deg`, `loop.pm_az_deg`). A 1.1 pF lvt gate capacitor joins OUT while AZ is high and
brings the auto-zero loop's crossover from about 33 to 11 to 12 MHz. The auto-zero loop runs inside the
drawn core, where no probe can break it, so `loop_core` reads it on the extracted core from the
closed-loop response at inn (T = G / (1 - G), `klondike/loop_gain.py`); on the schematic that estimate
reads 3.2 to 4.3 deg above the probe at the five corners.
`signoff/pending` lists what is still open.

## Read noise

The read noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in a transient. The noise bench holds the column in its amplification phase with SHS tracking, runs
`.noise` at OUT, weights the output density by 4 sin^2(pi f T_CDS) with T_CDS = 2.1 us (SHR's hold to
SHS's hold), adds the kT/C of both hold capacitors and the shot noise of FD's leakage over T_CDS, and
refers the sum to FD through the chain's gain from the same run. FD hangs on a noiseless 2.5e15 H
inductor from its post-reset level, so its leakage sets no wrong operating point and the helper adds no
noise in the CDS band.

The model (`klondike/model.py`) writes the same read from three block decks in `benches/model/`, run at
the corner, and from the line timing. The model bench runs the noise bench only for the estimate that it
compares against and takes none of the model's inputs from that run, so an error in any block shows in
`model.noise_err_pct`. A front-end density four times too high, for example, doubles the front end's part
and puts the model 38 % above the estimate at tt.

The front end's deck holds the core with row 0 selected. We run the follower there on a noiseless bench
current equal to the column source's, and the OTA on noiseless copies of the column source's bias, because
the column source's noise belongs to the amplifier's block. The density at COL is then 98 % the follower's
at tt, the rest coming from row 0's drivers through FD. The amplifier's deck holds the column source and the
core with both rows unselected, and drives COL through a noiseless resistor of 1/gm from a source that puts
COL at the follower's level. The column source's bias network reaches OUT through COL and through the OTA's
vbp and vbpc, and the two paths are correlated, which is why the column source sits in this deck and not in
the front end's. The hold deck holds the hold pair with the DAC and the comparator on it.

| parameter | deck | how |
|---|---|---|
| C_FD, follower gain | `front_end.sp` | `.ac` with a test current into FD, at 10 kHz |
| follower gm | `front_end.sp` | conductance at COL at 10 kHz, which the ideal bench current does not load |
| front end's gamma, K and pole | `front_end.sp` | `.noise` at COL, fitted as (4 k T gamma / gm + K / f) / (1 + (f / fp)^2) |
| FD's leakage | `front_end.sp` | current of FD's noiseless DC helper at FD's post-reset level |
| amplifier gain and loop pole | `amplifier.sp` | `.ac` from COL to OUT, at 10 kHz and at -3 dB |
| amplifier block's w, K and pole | `amplifier.sp` | `.noise` at OUT, fitted as (w + K / f) / (1 + (f / fp)^2) |
| hold capacitance | `hold.sp` | `.ac` with a test current into OUTS while SHS holds |
| T_CDS | line timing | SHR holds at 2.4 us and SHS 2.0 us after TG rises at 2.5 us, so 2.1 us |

The output density is the front end's times the amplifier's gain squared through the loop's pole, plus
the amplifier block's own. That density has a pole of its own (0.63 to 0.98 MHz over the corners, against
1.03 to 1.56 MHz for the loop), because its column-source part passes COL's pole as well as the loop's.
Both densities are fitted with their poles in relative error from 100 Hz (COL) or 1 kHz (OUT) to 5 MHz.
The front end's flicker corner lies near its pole, so only a band that reaches past the pole separates its
white level from the pole. Each fit reproduces its own block's spectrum through CDS within 1.6 %
(`model.front_fit_err_pct`, `model.amp_fit_err_pct`).

Over the five corners the model reads within 1.2 % of the estimate (0.47 % at tt, 0.21 % at ss_cold,
0.57 % at ss_hot, 1.16 % at ff_cold and 0.87 % at ff_hot, in the model bench of the sign-off run, extracted
core). At tt its parts are 1.53 e- from the front end, 2.61 e- from the amplifier block, 0.21 e- from the
hold capacitors and 0.12 e- from FD's leakage. At 70 C the leakage term grows to 0.88 e- (ss_hot and
ff_hot). The read noise of 2.8 to 3.5 e- over the corners is set by referring the output noise to FD
through a C_FD of about 3 fF, which the lag and the leakage drift call for, and it stays well inside the
specification's 10 e- and its stretch goal of 5 e-.

![output noise density](plots/noise_density.png)

## Correlated multiple sampling

With CMS high, each hold node averages four samples of OUT instead of one, as the analog CMS of
Kamoshita et al. ("A Proposal of Analog Correlated Multiple Sampling with High Density Capacitors for Low
Noise CMOS Image Sensors", section II) does with switched capacitors. Each of the four hold nodes (OUTR,
OUTS, REFR, REFS) is a bank of four units, each with its own sampling switch, a quarter of the CDS switch
with its half-size dummies. Every unit of a bank tracks OUT from its phase's start and holds when its own
strobe falls. After the last signal sample JOIN closes three join switches on each node, and the units
share their charge, so the held level is the mean of the four samples. The replica pair's banks sample
VCM and VTGT on the same strobes, so their switches inject alike and the trim target stays VTGT - VCM.
The search calibrates in CMS mode when CMS is high during calibration, because the units' switches and
the join inject differently from the single CDS sample.

In CDS mode (CMS low) the join switches stay closed whatever JOIN does, the four strobes of a bank fall
together at the CDS instants, and each bank is one hold capacitor of 1.24 pF (tt).

The averaging needs equal weights, and most of a node is DAC. We spread the DAC's top plates over the
four units of each node, so each unit carries about a quarter of it, and unit 1, which is the node that
the comparator and the next stage see, carries fewer hold units to make up for their load:

| unit | DAC units on its top plate | hold units | holds at (reset, signal) |
|---|---|---|---|
| 1, the joined node | bits 3 to 0 and the half unit (15.5) | 10 | 1.6 us, 4.5 us |
| 2 | half of bit 5 (16) | 16 | 1.867 us, 4.833 us |
| 3 | half of bit 5 (16) | 16 | 2.133 us, 5.167 us |
| 4 | bit 4 (16) | 17 | 2.4 us, 5.5 us |

Every capacitor of a node is sampled again in every line, and the join only shares charge, so the CMS
gain is the sum of the weights and is 1 by construction. N_out is counted with a CMS gain of 1, and the
bank-weight bench prints what it measures. A node holds no charge of the previous line when its first
unit holds, because JOIN opens before the reset phase and every unit tracks OUT again from its phase's
start.

### Timing

| signal | CDS mode | CMS mode |
|---|---|---|
| SHR1 to SHR4 | 1.5 to 2.4 us, all four | from 1.5 us, falling at 1.6, 1.867, 2.133 and 2.4 us |
| SHS1 to SHS4 | 2.45 to 4.5 us, all four | from 2.45 us, falling at 4.5, 4.833, 5.167 and 5.5 us |
| JOIN | ignored | low from 1.44 to 5.55 us |
| INJ | 4.6 to 9.8 us | 5.67 to 9.8 us |
| CMS | low | high |

The reset samples start once the auto-zero has settled and end at the CDS instant, 0.1 us before TG
rises. The signal samples start 2.0 us after TG's rising edge, as the CDS sample does. The windows are as
wide as the line allows (0.27 us between reset samples and 0.33 us between signal samples), because at
ss_hot the closed-loop time constant is about 0.2 us and closer samples correlate. INJ then still lasts
4.13 us, which holds the search's 4.06 us and leaves more than 4 us to the next stage. The held output is
read 80 ns after the join and moves by a few microvolts in the 25 ns after that.

### Read and trim

The read bench in CMS mode (`cms_read`, `cms_lag`) counts N_out with the CMS gain of 1. In the sign-off
run on commit 884d9f6 (extracted core) it reads 3.38 to 4.79 % low over the corners, ss_hot the worst,
with a lag of 1.48 to 2.38 %, against 2.97 to 4.53 % and 1.50 to 2.55 % in CDS mode. At tt the CMS read
is 0.32 % lower than the CDS read. The CMS gain of 0.9986 makes 0.14 % of that, and most of the rest comes
from the first reset sample. OUT is still about 1.5 mV below its settled level 0.2 us after AZ opens, and
that shortfall is still shrinking from line to line after power-up (2.0 mV in the calibration line and
1.5 mV in the first lit line, read bench at tt before the auto-zero load), so the dark and the lit lines do not share exactly the
same mean reset level. A later first reset sample would cost noise at ss_hot, where the ratio has the
least margin.

The trim bench in CMS mode (`cms_dark_trim`, `cms_cal_time`) calibrates with the banks sampling and
joining as in a read. In the same sign-off run it lands within 2.0 mV of a 60 mV target at every corner
(+1.45 mV at tt, -2.04 at ss_cold, +0.37 at ss_hot, -0.07 at ff_cold and +0.71 at ff_hot). Calibration ends 38.76 us after enable, 1.1 us later than in CDS mode
because INJ starts later. At tt the 0 and 100 mV targets land -1.35 and -2.68 mV from target
(`doc/cms_trim_seeds.md`). The 20 seeds in CMS mode (`make cms-trim-seeds`) have not been run to the end
on the final timing.

### Weights and gain

The bank-weight bench (`benches/banks.sp`) drives the hold block, with the DAC at its rest code and the
comparator idle, from VCM through 500 ohm. From the second line on the input steps up by 50 mV once
unit k - 1 of each bank has held, so each line reads the summed weights of units k to 4, and the
differences give each unit's weight. These are the weights of the OUTS bank (OUTR's agree within
0.3 %), from the bank-weight bench of the sign-off run on commit 884d9f6 (schematic hold block):

| corner | unit 1 | unit 2 | unit 3 | unit 4 | CMS gain | spread |
|---|---|---|---|---|---|---|
| tt | 0.2508 | 0.2467 | 0.2465 | 0.2547 | 0.9986 | 2.0 % |
| ss_cold | 0.2443 | 0.2491 | 0.2491 | 0.2567 | 0.9991 | 2.8 % |
| ss_hot | 0.2442 | 0.2489 | 0.2490 | 0.2566 | 0.9987 | 2.8 % |
| ff_cold | 0.2588 | 0.2443 | 0.2430 | 0.2521 | 0.9982 | 4.3 % |
| ff_hot | 0.2584 | 0.2436 | 0.2440 | 0.2509 | 0.9969 | 4.5 % |

Unit 1 is heaviest at the fast corners and lightest at the slow ones, because the comparator's
followers and the switches' junctions on the joined node scale with the corner. The spread stays inside
the project's 10 % (`cms_weights`), and a spread of 4.5 % raises the white noise of a mean of four samples
by less than 0.1 %. The replica pair's weights are not measured, because it samples steady levels.

### Noise

The CMS estimate runs the noise bench in CMS mode (banks apart, every signal unit tracking) and weights
OUT's `.noise` density by |sum_k w_k exp(-j 2 pi f t_k)|^2 for the printed weights and instants, with the
reset weights negative. It adds each unit's kT/C as the join shares it, which sums to the kT/C of the whole
node, as in CDS, and the shot noise of FD's leakage as a Poisson count sampled at the eight instants,
which over these windows is that of an interval of 2.63 us against T_CDS = 2.1 us. Like the CDS figure it
is an estimate, because ngspice has no periodic noise analysis. The model takes the same weights and
instants and the amplifier deck's loop pole (0.2 us at ss_hot), and its noise against M below spreads M
samples evenly over the same windows, with M = 1 at the CDS instants.

| corner | CDS estimate | CMS estimate | ratio | CMS model | model against estimate |
|---|---|---|---|---|---|
| tt | 3.009 e- | 2.035 e- | 0.676 | 2.050 e- | 0.8 % |
| ss_cold | 2.789 e- | 1.965 e- | 0.705 | 1.973 e- | 0.4 % |
| ss_hot | 3.179 e- | 2.371 e- | 0.746 | 2.375 e- | 0.2 % |
| ff_cold | 3.053 e- | 1.974 e- | 0.647 | 1.994 e- | 1.0 % |
| ff_hot | 3.483 e- | 2.396 e- | 0.688 | 2.416 e- | 0.8 % |

These are from the model bench of the sign-off run on commit 884d9f6 (`.ci/run` on a clean clone,
extracted core, other blocks as schematic). The project's limit on the ratio is 0.75, so ss_hot meets it
with little to spare. With the first timing, samples 0.25 us apart from 1.625 us and from 4.5 us, ss_hot
read 0.766 and missed (`doc/failures.md`). The model's noise at tt falls from 3.02 e- at M = 1 (the CDS
instants) to 2.29 e- at M = 2 and 2.05 e- at M = 4, and stays at 2.05 e- at M = 8.

The white part of the noise falls by about the square root of M where the samples decorrelate, and the
1/f part rises a little with the longer interval, so the gain flattens above M = 4. At ss_hot the loop
is slowest, so the samples correlate most, and FD's leakage adds most.

![read noise against M](plots/cms_noise.png)

### Power and area

CMS adds no bias current. The eight strobes and JOIN switch once a line each, and the read bench of the
sign-off run on 884d9f6 gives 75.9 uW at tt in both modes. The hold capacitance is the same in both
modes, 59 hold units and 63.5 DAC units of 2 x 2 um on each of the four nodes (1,960 um2 of cap_mim_m3_1 in
all). The sampling switches are split into quarters with the same total gate area, and the 12 join
switches add about 2.3 um2 of gate. The hold block has 9 more logic cells (eight strobe inverters in
place of two, the CMS inverter, the join gate and its inverter), and the column 8 more input buffers. The
sample-and-hold and the DAC are not drawn, so no drawn area is given.

## Start-up trim

The comparator's own offset is about 5.6 mV sigma, mostly from its followers' bias units, which alone
would put a column's trimmed level up to 20 mV or more from its target. The search cancels it by running
twice, the second time with each hold pair's two nodes trading followers, so the held differential
reaches the comparator turned over while the offset keeps its sign. The two codes then sit on either side
of the ideal code by the offset, and their rounded mean with the half unit lands within half an LSB
(2.4 mV) of it. What is left is that rounding, the part of the comparator's trip that does not change sign
with the swap (-1.0 to +0.3 mV at a 60 mV target over the corners), and the change of the dark level from
the calibration line to the next, which is largest at ss_cold (about +2 mV), where the well still settles.

Each of the model's 1,000 drawn columns takes the corner's held dark level (from the fourth dark line of
the column, read after the well has settled) plus a Gaussian draw of its mismatch, the comparator's trip
in each swap state at the corner (the comparator bench's deck at a 60 mV target, OUTR at VCM + 35 mV),
and a Gaussian draw of the comparator's offset, which enters the first pass with one sign and the second
with the other. Both spreads are sums over devices of the kit's threshold matching coefficient over the
square root of the device's area, each times the device's weight: the dark level's is TG's threshold
times the held level's sensitivity to TG's gate, and the comparator's counts each follower one to one,
each follower bias unit by gm_b / gm_f, each pair device through the follower's gain, each tail unit by
the target times its gm / I, and each latch device divided by the pair's gm / I times its threshold. The
swap switches carry no current and count for nothing. The draws are searched bit by bit in both passes
with the six bit steps that the DAC shows at the hold pair, exactly as `rtl/cal_sar.sv` searches, and
the half unit is added when the two codes' sum is even. The model puts the comparator's offset at 6.6 to
10.7 mV sigma and the worst of the 1,000 trimmed columns 1.6 to 3.3 mV from the target (3 sigma 1.6 to
3.5 mV), against the specification's 12 mV. No drawn code reaches 0 or 63 (codes 28 and 29). The 20
seeds of the trim bench land between -2.22 and +1.88 mV, and the untrimmed dark output of the same seeds
between -60.1 and -58.6 mV at a 60 mV target (`doc/trim_seeds.md` has the extreme seeds at 0 and 100 mV).

![trim residual](plots/trim_residuals.png)

## Settling

The settling figure is the lit-minus-dark difference at TG + 2 us against the same difference at TG + 7
us, so FD's leakage, which moves both lines alike, cancels. The lit line's charge is sized from a probe run
at the corner for a 60 mV column step (59.3 to 59.6 mV in the sign-off run). OUT leaves its floor 84 to
137 ns after TG falls, and the figure is at most 0.066 mV (ss_hot) on the extracted core. Each line drifts
by up to 1.0 mV over the 5 us at 70 C, from FD's junction leakage, and the two drifts cancel within the
figure. The plot shows the worst corner, with the two instants that the bench reads.

![settling at the worst corner](plots/settling.png)

## Read transfer

The read bench puts 580 and 1,160 e- into the well and reads them back through CDS as N_out = dCDS / (8
k), with k from a reference line that puts 200 e- straight onto FD with TG idle. k is read 1.3 and 2.3 us
after that charge ends, once COL has settled, and the two readings agree within 0.3% at every corner. Every
lit line reads low, by 3.0 to 4.5% over the corners (1,109 to 1,125 e- for 1,160 e-). Most of it is the lag:
as TG falls, a lit line, whose FD sits lower, gives back more of TG's channel charge to the well than a
dark line does, and the next line reads 1.5 to 2.5% of the signal. The amplifier's closed-loop gain of
about 7.94 instead of 8 takes most of the rest.

![charge error of the read against N](plots/read_transfer.png)

## Retention and integration time

A full well of 1,160 e- behind the off TG at VTGL = -0.4 V loses charge through the gate at most 2.8 e- per
ms (ff_hot, 70 C), and far less at the other corners (retention bench, schematic pixel). A loss of 1% then
takes about 4.2 ms at 70 C, which is the longest integration time for that bound. The barrier falls
steeply with VTGL, so VTGL must stay at or below -0.39 V (`doc/pin_ranges.md`).

## Crossings

Each block's shortest bench was run once at four crossings of the ranges (ss at 1.98 V and 0 C, ff at
1.62 V and 70 C, and the passives moved against the transistors at both ends) by `make crossings`, on the
extracted core with the FD plate and the comparator with its swap switches. All 32 rows hold there
(`doc/crossings.md`). The settling figure at ff, 1.62 V and 70 C, where the reset switch leaks most into a
low FD, is 0.008 mV. That run came before the CMS banks and the auto-zero load. With the auto-zero load,
the loop bench and `loop_core` were run at the same four crossings (`signoff sim verif/crossings.toml`,
not yet in `doc/crossings.md`): the auto-zero loop has 75.3 to 77.4 deg on the schematic and a
closed-loop estimate of 70.1 to 72.5 deg on the extracted core, and the amplification loop 90.7 to 92.5 deg.

## Layout

The core (two pixels and the column amplifier with its 5 x 5 MIM array) is drawn by `layout/core.tcl` in
Magic, about 73 x 140 um (10,171 um2), with zero DRC errors and an LVS match in `signoff run
signoff/core.toml`. Each pixel carries its 2.0 fF FD plate, an m2 plate between vss plates on m1 and m3,
and FD's wire keeps clear of TG, RST and the follower's drain. `doc/layout.md` describes the floorplan,
the plate and the matching. The core is 3.6 times as wide as a 20 um pixel column, and the other blocks
are not drawn.

![core layout](core_layout.png)

## Logic

The search is `rtl/cal_sar.sv`, simulated in the column runs through ngspice's d_cosim. Its self-checking
testbench (`verif/cal_sar_tb.sv`, Icarus) runs a reset test that fails on any unknown output, offsets
across and beyond the DAC's range with ties, random offsets and enable times, a release case, and the
columns that the model draws (`tests/cases/cal_sar_model_draws.txt`, written by `make model-cases` with
`scripts/model_cases.py`), each of which must end on the code that the model's own search gives. The
stock OpenROAD flow places and routes it on sky130hd (`flow/run_flow.sh`). The testbench's comparator
model has a threshold of either sign in each case and answers with the held pair turned over while swap
is high, and the bench checks that the two passes land within half an LSB of the target, that swap waits
four clocks after a strobe before it rises and six clocks before the next strobe, and that every strobe
lasts two clocks. It also sweeps CAL_EN's phase over a line in CDS and in CMS timing, once with RST_N
high long before CAL_EN and once with RST_N held low until it rises with CAL_EN, with the line at five
phases against the clock: in 100 ns steps, then in 2.5 ns steps across the end of INJ and across each
step where the time to done jumps up, and prints the longest time from CAL_EN to done in each timing and
sequence. In the sign-off run on commit 84cafdd the testbench ran 4,862 cases (4,400 of them in the phase
sweeps) with no failure and no unknown output, the longest time to done was 37.85 us in CDS timing and
38.95 us in CMS timing in both sequences, with CAL_EN 822.5 ns into the line, and the flow closed with
+0.162 ns of worst slack at the slow and fast corners with a 5 % derate and no routing violation.
