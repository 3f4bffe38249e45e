# klondike-column

klondike-column is one readout column of a low-light image sensor for a wearable fluorescence monitor, on
SKY130 (1.62 to 1.98 V, 0 to 70 C). A 4T pixel drives the column line through a thin-oxide,
minimum-gate pfet_01v8 source follower in its own n-well tied to its source, so the follower's gate-source
and well capacitances are bootstrapped out of the sense node. A cascoded mirror biases the line, an
auto-zeroed capacitive amplifier with a gain of 8 amplifies the reset and signal levels, and a hold pair
keeps both for correlated double sampling (CDS). At start-up a successive-approximation search in
SystemVerilog sets a 6-bit MIM charge-injection DAC so that the dark CDS output lands on a target set by
a pin. The core (the two pixels and the column amplifier with its capacitor array) is drawn by a Magic
script and simulated from its extraction.

```
                VTGH, VTGL                              VDD   IBIAS
                    |                                     |     |
   TG, RST ------[rows]----+                         +--[colsrc]--- vbp, vbpc ---+
                           |                         |                           |
  +------------------------|------ core (drawn) -----|---------------------------|------+
  |  PD (bench)   VRST     v                         |                           v      |
  |      |          |  [pixel x2] ------------------ COL -- Cin (8 Cu) -- inn --[ota]-- OUT ----+
  |                                                   |                  Cf, AZ switch          | |
  +---------------------------------------------------|-----------------------------------------+ |
                                             2 pF (bench)                                         |
                                                                                                 [sh]
   VCM, VTGT --> replica pair REFR, REFS                 hold pair OUTR, OUTS <--------------------+
                        \                                  |      ^
                         +------> [strongarm] <------------+      +-- [trimdac] <-- dac[5:0], half
                                       |  cmp        ^ cmp_clk                          ^
                                       +-------> [cal_sar] (SystemVerilog, in d_cosim) --+
```

## Results

The figures below come from the `signoff run signoff/column.toml` that `.ci/run` made on a clean clone of
this landing, which ended in SIGNOFF OPEN. In that run the core is simulated from its extraction
(`build/extracted/core_pinned.spice`, Magic's netlist with the transfer gates' photodiode side taken as
the pinned well, `doc/layout.md`) and every other block from its schematic. signoff's own table labels
these rows "schematic" because the other blocks are. The rows marked schematic were run with
`signoff sim signoff/column.toml BENCH --schematic --samples 0` on the same commit, with the core's
schematic, which carries no estimated wire loads once the core is drawn. The read noise is an estimate from
`.noise` through the CDS weighting, because ngspice has no periodic noise analysis. The limits are the
specification's, and the rows that are not met are listed in `signoff/pending` with their reasons.

| figure | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| charge error of the read (`read.charge_err_pct`, %) | extracted core | 0.27 | 3.38 | 1.92 | 0.61 | 1.91 | at most 5 |
| | schematic | 2.25 | 3.21 | 1.76 | 3.52 | 1.36 | |
| lag into the next dark line (`read.lag_pct`, %) | extracted core | 5.0 | 12.2 | 6.4 | 4.2 | 4.2 | none |
| | schematic | 7.1 | 8.4 | 7.3 | 5.4 | 4.1 | |
| column source margin (`read.src_margin_mv`, mV) | extracted core | 81.2 | 56.9 | 92.1 | 76.1 | 104.6 | at least 50 (project row) |
| | schematic | 80.1 | 64.3 | 92.5 | 74.3 | 102.4 | |
| power per column (`read.power_uw`, uW) | extracted core | 75.9 | | | | | at most 110 at tt |
| conversion gain at COL (`cg.cg_uv_per_e`, uV/e-) | extracted core | 129.0 | 119.7 | 124.3 | 134.5 | 132.9 | at least 25 (stretch 35) |
| | schematic | 175.2 | 161.3 | 158.3 | 192.3 | 186.6 | |
| C_FD (`cg.cfd_ff`, fF) | extracted core | 1.12 | 1.16 | 1.18 | 1.07 | 1.08 | none |
| read noise, estimate (`noise.noise_e`, e- rms) | extracted core | 1.27 | 1.21 | 1.58 | 1.24 | 1.61 | at most 10 (stretch 5) |
| | schematic | 0.91 | 0.89 | 1.68 | 0.85 | 1.64 | |
| settling error 2 us after TG (`settle.settle_mv`, mV) | extracted core | 0.037 | 0.125 | 0.040 | 0.011 | 1.20 | at most 1, open at ff_hot |
| | schematic | 0.013 | 0.079 | 0.31 | 0.014 | 2.33 | |
| OTA phase margin (`loop.pm_deg`, deg) | schematic | 91.5 | 92.6 | 92.5 | 90.4 | 90.4 | at least 60 |
| dark output after trim, 60 mV target (`trim.dark_err_mv`, mV) | extracted core | -1.19 | +6.84 | +1.88 | +0.39 | -2.78 | within 12 |
| dark output after trim, 0 and 100 mV targets (mV) | extracted core | -0.72, +0.25 | +2.25, +9.48 | +1.89, +1.68 | +1.90, +0.79 | -1.23, -2.36 | within 12 (project row) |
| dark output after trim, 20 seeds at tt (mV) | extracted core | -13.72 to +8.38 | | | | | within 12, open (seed 9) |
| dark output before trim, 20 seeds at tt (`dark_spread`, mV) | extracted core | -57.2 to -52.5 (3 sigma band) | | | | | recorded |
| calibration time (`trim.cal_us`, us) | extracted core | 35.0 | 35.2 | 34.9 | 35.2 | 35.2 | at most 40 |
| comparator trip against target, 9 cases (`comparator.trip_mv`, mV) | schematic | -0.64 to -0.02 | -0.13 to +2.68 | -0.09 to +0.56 | -1.09 to -0.06 | -2.11 to -0.08 | within 3 (project row) |
| well loss through the off TG (`retention.well_loss_e_per_ms`, e-/ms) | schematic | 0.001 | < 0.001 | < 0.001 | < 0.001 | 1.12 | at most 4 (project row) |
| conversion gain at FD, core alone (`core_fd.fd_gain_uv_per_e`, uV/e-) | extracted core, `signoff/core.toml` | 90.5 | 90.5 | | | 91.5 | at least 25 (project row) |

| figure | value | limit | run |
|---|---|---|---|
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | `logic` bench in the same sign-off run |
| flow slack at slow and fast with 5% derate, routing violations | +0.106 ns, 0 | at least 0, 0 | `flow` bench in the same sign-off run |
| core DRC errors, LVS | 0, match | 0, match | `signoff run signoff/core.toml` in the same CI run (SIGNOFF PASS) |
| core area | 9,430 um2 (72 x 131 um) | none | same |
| crossings | settling misses at ff, 1.62 V, 70 C (1.07 mV), every other row met | | `make crossings`, `doc/crossings.md` |
| CI time on 8 cores | 27 min 45 s wall, 179 CPU-minutes | 120 min, about 200 CPU-minutes | `.ci/run` on a clean clone |

## Pins

| pin | level | what it does |
|---|---|---|
| VDD, VSS | 1.62 to 1.98 V, 0 V | supplies |
| IBIAS | the bench sinks 2 uA | reference current, mirrored into every bias |
| VRST | 0.30 V | reset level of FD, set from a sweep at ss_cold (`doc/pixel_voltages.md`) |
| VTGH | 1.0 V | TG's high level, the upper rail of the TG row drivers |
| VTGL | -0.4 V | TG's low level, the lower rail of the TG row drivers, so the off gate holds a barrier against the filled well |
| VCM | 0.50 V | amplifier reference and the replica hold pair's reset sample |
| VTGT | VCM + target, target 0 to 100 mV (60 mV in the benches) | dark CDS output that the trim aims at |
| VTRL, VTRH | 0.55 V, 1.15 V | DAC plate levels |
| RS[1:0], RST[1:0], TG[1:0] | 0 or VDD logic levels | row select, reset and transfer of each row; TG and RST enter through the row drivers |
| AZ, SHR, SHS, INJ | 0 or VDD | column phases (line timing below) |
| CLK, RST_N | 20 MHz, active-low reset | search logic |
| CAL_EN | 0 or VDD | A rising CAL_EN starts one calibration, which ends about 35 us later with CAL_DONE high and the code held. Taking CAL_EN low clears CAL_DONE within three clocks and returns the plates to their rest code 16 without the half unit, so the trim is lost while TRIM[5:0] still shows the last code. The next rising edge calibrates again, so CAL_EN must stay high while the sensor reads. |
| PD[1:0] | bench photodiodes | pinned wells with V_PIN = 0 V |
| COL | column line, 2 pF added by the bench | pixel output |
| FD[1:0] | sense nodes | brought out for probing |
| OUTR, OUTS | hold outputs, 50 fF load each | the CDS output is OUTS - OUTR |
| CAL_DONE, TRIM[5:0] | logic outputs | search finished, and the code it found |

## Line timing

Every control is driven through 500 ohm with 5 ns edges. Times are from the start of a 10 us line.

| signal | high | purpose |
|---|---|---|
| RS | whole line | selects row 0, while row 1 stays unselected with its FD reset |
| RST | 0.2 to 1.0 us | resets FD to VRST |
| AZ | 0.2 to 1.4 us | auto-zero, released after RST |
| SHR | 1.5 to 2.4 us | samples the reset level |
| SHS | 2.45 to 4.5 us | tracks through the transfer and holds 2.0 us after the TG edge |
| TG | 2.5 to 2.7 us | transfers the charge, its rising edge is the settling reference |
| INJ | 4.6 to 9.8 us | trim injection, while the next stage converts and the search runs |

## Set-up and use

The project needs the tools on this machine's PATH: `signoff` (the project's sign-off command), xschem,
ngspice 45 with d_cosim, Icarus Verilog, Magic, KLayout and the stock OpenROAD flow, with the SKY130 PDK
under `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Today
`signoff/core.toml` ends in `SIGNOFF PASS` and `signoff/column.toml` in `SIGNOFF OPEN`, with the open
rows listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make read` | builds everything (netlists, search logic, core layout and its extraction) and runs the typical-corner read, printing its progress and figures and which rows missed |
| `make test` | installs the Python packages in `requirements.txt` and runs the tests |

`.ci/run` installs what it uses, builds everything from source, runs the tests and then `signoff run` on
each configuration in `signoff/`, and prints its wall and CPU time. Two longer runs are make targets
outside CI: `make crossings` (each block's shortest bench at the crossings of the ranges, table in
`doc/crossings.md`) and `make trim-seeds` (the extreme mismatch seeds at targets of 0 and 100 mV,
`doc/trim_seeds.md`).

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, and the hand-written levels above them (`colamp`, `core`, `rows`, `column`) |
| `layout/` | `core.tcl`, the Magic script that draws the core, the extraction step for the pinned well, and the layout plot |
| `rtl/` | `cal_sar.sv`, the trim search |
| `verif/` | the search logic's testbench, and the configuration of the crossings |
| `benches/` | ngspice testbenches, one per figure group, the pin levels and the bench photodiode |
| `flow/` | the stock OpenROAD flow for the search logic |
| `klondike/` | the CDS noise integration that the noise bench runs after `.noise`, and the flow report reader |
| `scripts/` | the main read and the crossings run |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review table, design failures, the pixel's voltage plan, the layout, the trim seeds and the crossings |
| `tests/` | tests of the project's own measurement code, and planted faults |
