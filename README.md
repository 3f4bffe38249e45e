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

Figures at the typical corner (tt, 1.8 V, 27 C) on the schematic, from `signoff run signoff/column.toml`
(report in `build/signoff/column/`). The limits are the specification's. Rows that are not met yet are
listed in `signoff/pending` with their reasons.

RESULTS_TABLE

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
