# klondike-column

klondike-column is one readout column of a low-light image sensor for a wearable fluorescence monitor, on
SKY130 (1.62 to 1.98 V, 0 to 70 C). A 4T pixel drives the column line through a thin-oxide,
minimum-gate pfet_01v8 source follower in its own n-well tied to its source, so the follower's gate-source
and well capacitances are bootstrapped out of the sense node. A cascoded mirror biases the line, an
auto-zeroed capacitive amplifier with a gain of 8 amplifies the reset and signal levels, and a hold pair
keeps both for correlated double sampling (CDS). At start-up a successive-approximation search in
SystemVerilog sets a 6-bit MIM charge-injection DAC so that the dark CDS output lands on a target set by
a pin.

```
  PD (bench)   VRST      VDD   IBIAS        VCM
     |          |         |      |           |
  [pixel x2] --+-- COL --[colsrc]--vbp,vbpc--[ota]
  TG RST RS       |                   inn --+--Cf--+-- OUT --[sh]-- OUTR, OUTS --+--[strongarm]-- cmp --> [cal_sar]
               2 pF bench   COL --Cin(8 Cu)-+--AZ--+    VCM, VTGT -- REFR, REFS --+      ^                |  (RTL,
                                                                                         +--- cmp_clk -----+   d_cosim)
                                                  [trimdac] on OUTS <-- dac[5:0], half ----------------------+
```

## Results

Figures at the typical corner (tt, 1.8 V, 27 C) are schematic simulations from the `signoff run
signoff/column.toml` that `.ci/run` made on this landing (report in `build/signoff/column/`, which ended
in SIGNOFF OPEN). Nothing has been extracted yet.
The limits are the specification's. Rows that are not met yet are listed in `signoff/pending` with their
reasons, and the read noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.

| figure | tt | limit | bench | status |
|---|---|---|---|---|
| charge error of the read (`read.charge_err_pct`) | 3.5 % | at most 5 % | read | met at every corner (worst 4.6 % at ss_cold) |
| power per column (`read.power_uw`) | 53 uW | at most 110 uW | read | met |
| conversion gain at COL (`cg.cg_uv_per_e`) | 148 uV/e- | at least 25 (stretch 35) | cg | met at every corner (least 134 at ss_hot) |
| read noise (`noise.noise_e`), estimate from `.noise` through CDS | 1.09 e- rms | at most 10 (stretch 5) | noise | met at every corner (worst 1.30 at ff_hot) |
| OTA phase margin (`loop.pm_deg`) | 92 deg | at least 60 | loop | met at every corner (least 91 at ff_cold) |
| loop crossover (`loop.ugf_mhz`) | 1.26 MHz | none | loop | printed |
| settling error 2 us after TG (`settle.settle_mv`) | 0.38 mV | at most 1 mV | settle | missed at ss_hot and ff_hot (41 mV), open |
| calibration time (`trim.cal_us`) | 35.2 us | at most 40 us | trim | met at every corner |
| dark output after trim (`trim.dark_err_mv`) | +6.3 mV | within +-12 mV | trim | met at tt and on all 20 seeds (worst +11.9 mV), missed at the slow corners (up to +87 mV), open |
| dark output before trim (`trim.dark_untrimmed_mv`) | -51.9 mV | none (3 sigma recorded) | trim | printed |
| comparator trip against target (`comparator.trip_mv`) | +0.21 mV | within +-3 mV (project row) | comparator | met at every corner |
| column source margin (`read.src_margin_mv`) | 44.8 mV | at least 50 mV (project row) | read | missed (-70 mV at ss_cold while TG is high), open |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic | met |
| flow slack, routing violations | 0.11 ns, 0 | at least 0, 0 | flow | met |

## Set-up and use

The project needs the tools on this machine's PATH: `signoff` (the project's sign-off command), xschem,
ngspice 45 with d_cosim and Icarus Verilog, with the SKY130 PDK under `$PDK_ROOT`. Only a `signoff run`
that ends in `SIGNOFF PASS` is signed off. Today it ends in `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make read` | netlists the schematics, builds the search logic and runs the typical-corner read, printing its figures |
| `make test` | installs the Python packages in `requirements.txt` and runs the tests |

`.ci/run` installs what it uses, builds everything from source, runs the tests and then `signoff run` on
each configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, and the hand-written levels above them (`colamp`, `core`, `column`) |
| `rtl/` | `cal_sar.sv`, the trim search |
| `benches/` | ngspice testbenches, one per figure group, and the bench photodiode |
| `klondike/` | the CDS noise integration that the noise bench runs after `.noise` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and the design failures met |
| `tests/` | tests of the project's own measurement code, and planted faults |
