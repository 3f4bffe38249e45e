# Pixel voltage plan at 1.62 V

The transfer gate swings between two bench pins, VTGL = -0.3 V and VTGH = 1.0 V, through its own row
driver (`tgdrv`). The low level holds a barrier against the filled well, and the high level opens the
gate at ss and 0 C while it lifts FD by about 0.14 V instead of the 0.34 V that a swing to VDD gave. The
swing of 1.3 V also keeps every thin-oxide device in the driver well inside the kit's 1.95 V model
range, so the driver needs no 5 V devices. The column source has three 1 uA output units (3 uA through
the follower) and each unit has two cascode units. VRST is 0.30 V.

| pin or part | value | reason |
|---|---|---|
| VTGL | -0.3 V | barrier of the off TG against the filled well |
| VTGH | 1.0 V | opens TG at ss_cold, lifts FD by 0.14 V |
| VRST | 0.30 V | FD stays 36 mV above V_PIN + 0.1 V under 400 e- at ss_cold |
| I_COL | 3 uA (three units) | COL 41 mV lower than with four units at ss_cold |
| cascode units | two per output unit | the output unit keeps 66 mV of Vds - Vdsat at ss_cold instead of 35 mV |

## TG driver

The logic input is first brought into the 0 to VTGH range by two inverters on VTGH (lvt pfets, so they
turn on from a 1 V rail at ss and 0 C). A cross-coupled latch with its nfets in an isolated p-well on
VTGL then shifts the signal down, and an output inverter between VTGH and VTGL drives the row line. Its
pull-down is a 0.42/10 um nfet into a 100 fF MIM capacitor, so TG falls in 45 to 95 ns over the corners
and its channel charge drains to FD. Only the first inverter sees VDD, as any logic gate does. The
largest voltage on a device that reaches VTGL is 1.59 V at tt (read bench, schematic), a 0.29 V
overshoot of the latch node `hi` above VTGH while the latch flips. At ff_hot the lvt pfets that sit at
Vgs = 0 draw about 0.5 uA from VTGH per driver.

## The sweep at ss_cold

The TG high level, the follower current, the source's Vdsat and VRST were swept together at ss, 1.62 V
and 0 C on the schematic with `doc/pixel_sweep/sweep.sp` (run by `bash doc/pixel_sweep/run.sh` after
`make all`). Each point runs three dark lines, a lit line of 400 e-, a dark line that takes up the lag,
and a dark line with 400 e- put straight onto FD, which gives the pixel gain for the charge error. The
column source variants are in `doc/pixel_sweep/colsrc_variants.spice`.

The columns are FD's rest level after reset, TG's lift of FD, FD's lowest level in the lit line, COL's
highest level over the last four lines, the smallest Vds - Vdsat of the output unit and of its cascode
over the same lines, the charge error at COL for 400 e-, and the electrons that the lit line leaves for
the next dark line.

| column source | VTGH (V) | VRST (V) | FD rest (V) | TG lift (V) | FD min (V) | COL max (V) | unit margin (mV) | cascode margin (mV) | charge error at COL (%) | lag (e-) |
|---|---|---|---|---|---|---|---|---|---|---|
| four units, one cascode | 0.9 | 0.26 | 0.158 | 0.121 | 0.103 | 1.290 | 36 | 104 | -5.1 | 33 |
| four units, one cascode | 0.9 | 0.28 | 0.175 | 0.119 | 0.121 | 1.309 | 36 | 85 | -5.7 | 39 |
| four units, one cascode | 0.9 | 0.30 | 0.193 | 0.119 | 0.139 | 1.328 | 36 | 66 | -6.4 | 52 |
| four units, one cascode | 1.0 | 0.26 | 0.158 | 0.146 | 0.103 | 1.308 | 36 | 86 | -5.2 | 29 |
| four units, one cascode | 1.0 | 0.28 | 0.175 | 0.143 | 0.120 | 1.322 | 36 | 72 | -5.1 | 29 |
| four units, one cascode | 1.0 | 0.30 | 0.193 | 0.139 | 0.137 | 1.336 | 36 | 58 | -5.0 | 29 |
| four units, one cascode | 1.2 | 0.26 | 0.158 | 0.207 | 0.103 | 1.353 | 34 | 41 | -5.1 | 28 |
| four units, one cascode | 1.2 | 0.28 | 0.175 | 0.203 | 0.120 | 1.366 | 34 | 29 | -5.0 | 28 |
| four units, one cascode | 1.2 | 0.30 | 0.193 | 0.198 | 0.137 | 1.380 | 33 | 16 | -5.0 | 28 |
| three units, one cascode | 0.9 | 0.26 | 0.158 | 0.119 | 0.103 | 1.255 | 36 | 139 | -4.2 | 32 |
| three units, one cascode | 0.9 | 0.28 | 0.175 | 0.117 | 0.121 | 1.274 | 35 | 120 | -4.7 | 38 |
| three units, one cascode | 0.9 | 0.30 | 0.192 | 0.117 | 0.139 | 1.294 | 35 | 100 | -5.4 | 50 |
| three units, one cascode | 1.0 | 0.26 | 0.158 | 0.144 | 0.103 | 1.265 | 36 | 129 | -4.3 | 28 |
| three units, one cascode | 1.0 | 0.28 | 0.175 | 0.141 | 0.120 | 1.279 | 35 | 114 | -4.2 | 28 |
| three units, one cascode | 1.0 | 0.30 | 0.192 | 0.137 | 0.136 | 1.294 | 35 | 100 | -4.1 | 28 |
| three units, one cascode | 1.2 | 0.26 | 0.158 | 0.204 | 0.103 | 1.305 | 34 | 89 | -4.2 | 28 |
| three units, one cascode | 1.2 | 0.28 | 0.175 | 0.200 | 0.119 | 1.319 | 34 | 76 | -4.1 | 27 |
| three units, one cascode | 1.2 | 0.30 | 0.192 | 0.196 | 0.136 | 1.332 | 34 | 62 | -4.1 | 27 |
| three units, two cascodes | 0.9 | 0.26 | 0.158 | 0.119 | 0.103 | 1.256 | 66 | 121 | -4.2 | 32 |
| three units, two cascodes | 0.9 | 0.28 | 0.175 | 0.117 | 0.121 | 1.275 | 66 | 102 | -4.7 | 38 |
| three units, two cascodes | 0.9 | 0.30 | 0.192 | 0.117 | 0.139 | 1.295 | 66 | 83 | -5.5 | 50 |
| three units, two cascodes | 1.0 | 0.26 | 0.158 | 0.144 | 0.103 | 1.266 | 66 | 111 | -4.3 | 28 |
| three units, two cascodes | 1.0 | 0.28 | 0.175 | 0.141 | 0.120 | 1.280 | 66 | 97 | -4.2 | 28 |
| three units, two cascodes | 1.0 | 0.30 | 0.192 | 0.138 | 0.136 | 1.295 | 66 | 83 | -4.1 | 28 |
| three units, two cascodes | 1.2 | 0.26 | 0.158 | 0.204 | 0.103 | 1.307 | 65 | 72 | -4.2 | 28 |
| three units, two cascodes | 1.2 | 0.28 | 0.175 | 0.200 | 0.119 | 1.320 | 65 | 58 | -4.2 | 27 |
| three units, two cascodes | 1.2 | 0.30 | 0.192 | 0.196 | 0.136 | 1.334 | 65 | 45 | -4.2 | 27 |

Three things decide the choice. The output unit's margin does not move with VRST or VTGH at all,
because vbpc sets it, and with one cascode unit it is 35 mV at ss_cold. A second cascode unit lowers the
cascode's Vsg and gives the unit 66 mV, at the cost of about 17 mV of the cascode's own margin. With
VTGH at 0.9 V the gate opens too little at ss_cold, so the lag grows with FD's level (50 e- at
VRST = 0.30 V). At 1.2 V TG lifts FD by 0.2 V and the cascode keeps only 45 mV at VRST = 0.30 V. At
1.0 V the lag is 28 e- for every VRST and the lift is 0.14 V.

VRST sets FD's rest level about 0.108 V below it at ss_cold (reset feedthrough). The largest lit line
of the read (400 e-) then takes FD 56 mV lower, so VRST = 0.26 V leaves FD at 0.103 V, only 3 mV above
V_PIN + 0.1 V. We take VRST = 0.30 V, which leaves FD at 0.136 V and the cascode 83 mV.

The charge error at COL in the sweep is a pixel-level figure without the amplifier and CDS. The read
bench's `charge_err_pct` is the figure that the specification's rows judge.

## Results over the corners

| corner | source margin (mV) | charge error (%) | lag (% of N1) | FD rest (V) | FD min (V) | run |
|---|---|---|---|---|---|---|
| tt | 82.1 | 2.20 | 5.99 | 0.190 | 0.129 | read, schematic |
| ss_cold | 65.9 | 2.93 | 7.00 | 0.192 | 0.135 | read, schematic |
| ss_hot | 94.3 | 0.60 | 6.71 | 0.201 | 0.144 | read, schematic |
| ff_cold | 75.9 | 2.54 | 5.80 | 0.176 | 0.110 | read, schematic |
| ff_hot | 104.5 | 1.73 | 4.60 | 0.189 | 0.123 | read, schematic |

The source margin is `read.src_margin_mv` over the whole line after start-up, and FD min is FD's lowest
level in the 2 N1 line (400 e-). Every corner keeps FD at least 10 mV above V_PIN + 0.1 V, with the
least room at ff_cold, where the reset feedthrough is largest. The conversion gain of the cg bench is
133 to 154 uV/e- over the corners (schematic).

## Well retention

The retention bench (`benches/retention.sp`) holds 400 e- behind TG at VTGL and finds 56 to 76 e- per ms
at every corner, far above the 4 e- per ms of the project's row. Almost all of it flows through TG's
source-bulk junction on the well side, which the kit's model keeps even with `as=0 ps=0`. TG's channel
carries 0.02 e- per ms at tt and 11 e- per ms at ff_hot. `doc/failures.md` has the attempts.
