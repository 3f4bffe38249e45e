# Design failures

Each entry is a failure met while the column was designed, with its cause and its fix.

## Bench photodiode acted as a negative capacitance

The well's charge was first written as `ddt(q(v))` inside a B-source. ngspice evaluates that derivative
explicitly, so the well behaved as a negative capacitance and the fill drove `pd` to kilovolts. The well
now gives q(v) as a voltage, a 1 fF capacitor takes its derivative through a 0 V sense source, and an
F-source copies that current onto `pd`.

## Transfer gate's junction on the photodiode side took the charge

With the kit's default source area on TG's photodiode side, a 0.25 fF floating junction took the whole
fill and the conversion gain read 81 uV/e- instead of about 150. The pinned well is the transfer gate's
source, so there is no n+ diffusion there: TG now has `as=0 ps=0` on that side.

## FD level depended on the time step

ngspice's default charge tolerance of 10 fC is far above the charges on a 1 fF sense node. FD after reset
moved between 0.16 and 0.25 V from line to line with the step, and the conversion gain between 51 and 170
uV/e-. Every simulation now runs with `chgtol=1e-18 trtol=1` (the `[spice]` options of the
configuration), which agrees with a 0.2 ns fixed-step run within 1.5%.

## Mirror units copied the wrong current

A W = 4 um, nf = 1 unit copied 1.115 uA from a W = 8 um, nf = 2 reference, and a single W = 32 um device
gave 5.85 uA where 8 uA was meant, because the kit's models bin on width and finger count. Every current
source is now built from parallel instances of the exact W = 4 um, L = 1 um unit.

## Lag from the previous line

A lit first line left charge that spilled back into the well and was transferred in the next dark line,
which lowered the measured gain from 138 to 119 uV/e-. Benches now start with a dark warm-up line.

## Transfer-gate leakage at ff_hot

At ff_hot about 6 to 12 pA leak from the well into FD through the off transfer gate, so an early fill
lost 60 electrons before TG. The fill now ends just before TG, and every step is measured from before
the fill.

## xschem dropped a second port on one net

With `ibias` and `vbp` on the same net, xschem exported only one of the two ports. The column source joins
them through a 1/0.15 um nfet (Mpass) with its gate on VDD, which drops 7 mV at 2 uA.

## OTA tail out of headroom at ss_cold

With a pfet_01v8 input pair at VCM = 0.5 V, the tail node sat at 1.495 V with VDD at 1.62 V and the tail
source was in triode. The pair is now pfet_01v8_lvt with its body on its source, which puts the tail node
near 1.0 V.

## OTA models refused long multi-finger nfets

An nfet with nf > 1 and L of 2 to 4 um fell into a model bin with a negative Pclm, which ngspice treats as
fatal. The folding sinks use 2/4 um units with nf = 1.

## OTA gain of 56 to 58 dB at the hot corners

A 0.5 um input pair loaded the folding node and the NMOS cascodes were close to triode. The pair went to
L = 1 um, W = 80 um, the NMOS cascodes to 8/1 um, and the folding node was lowered (Mds). Gain is about
71 dB. The larger pair cost speed (loop crossover 0.695 MHz at ss_hot), so the tail went from 10 to 12
units.

## Amplifier too slow in the whole column at ss_hot

With 12 tail units the loop bench gave a 0.815 MHz crossover at ss_hot, but with the pixel, the hold pair,
the trim DAC and the comparator on it the amplifier's own error 2 us after TG was about 1.05 mV (a time
constant near 245 ns against the 220 ns budget). The tail went to 16 units and the folding sinks to 10
a side, which adds 4 uA. The amplifier's own error at ss_hot is now 0.38 mV.

## Loop bench constants

`pi` is not defined inside `.param` expressions, so the loop bench stopped at parse time. It uses a
numeric constant.

## Comparator's NOR latch had an offset

Driven straight from the StrongARM's outputs, a NOR SR latch loaded the two sides differently depending
on the bit it held, which gave 8 to 10 mV of offset. Inverters that sit in the same state during reset
now feed a NAND latch.

## Unequal kickback on the four hold nodes

Only OUTS had driven DAC plates at first. During the sub-nanosecond kickback its DAC capacitors floated on
the drivers' resistance, so OUTS kicked back more than REFS and the trip point sat at -6.5 mV. All four
arrays now have identical plate drivers.

## Hold nodes drifted after each comparison

The comparator's tail floated after a decision and discharged slowly through the input devices, which
moved OUTR and REFR by 2.5 mV between SHR and the strobe. A reset nfet now holds the tail.

## Comparator decisions wandered in simulation

With ngspice's default charge tolerance the comparator bench tripped at -5.8 mV instead of -0.3 mV, and
its decisions were erratic over about +-10 mV. With `chgtol=1e-18 trtol=1` the trip point is -0.29 mV with
the trapezoidal method, the same as with Gear and `reltol=1e-4`.

## Slow decision at ss_cold

Inputs of W/L 20/2.5 took 44 ns to decide at ss_cold, because channel formation pulls the internal nodes
to -0.65 V and near-threshold inputs recharge them slowly. Inputs of 50/1 at the same area, with a larger
tail and latch, decide in 14 ns.

## Hold switches had a dead zone at ss_cold

Transmission gates of 2/4 reached 87 kohm near 0.9 V at ss_cold. Switches of 4/8 (nfet/pfet) bring the
worst case to 50 kohm.

## First LSB too large

A hold capacitor of 52 units gave an LSB of 4.73 mV. It is now 59 units, which gives 4.48 mV at tt.

## FD leakage moves OUT after settling at ss_hot

At 70 C the junctions on FD leak about 0.135 pA together, so FD droops by 0.125 mV/us and OUT drifts by
about 1 mV/us. The settle figure, read from TG + 2 us to TG + 7 us, takes up 4.9 mV of that at ss_hot and
misses its 1 mV limit, while the amplifier's own error there is 0.38 mV. This is still open.

## Default gmin drained FD

ngspice's default gmin of 1e-12 S drains FD at about 0.25 mV/us, which showed as a false 10 mV settling
error. The settle and noise benches set gmin to 1e-15.

## Search logic clock dominated run time

With CLK entering the column through a standard-cell buffer, every clock edge forced about 50 time
points, and a 3 us stretch of the whole column took 67 s. CLK, RST_N, CAL_EN and INJ feed only the search
logic, so they now reach it directly. The same stretch takes 17 s.

## Trim taken before the dark level had settled

The search first calibrated in the second line after enable, as planned. The dark CDS output there was
70 mV while the lines after it sat near 2 mV, because the pixel and the biases take two to three lines
after power-up to reach their steady dark level (line 2 at 7 mV, line 3 at 3 mV, line 4 at 2 mV at tt).
The search found code 29 and the trimmed dark line missed its target by 64 mV. The logic now lets three
whole injection windows pass after enable and calibrates in the fourth, which ends the search 35 us after
enable against the 40 us limit.

## Charge lost through fast row edges

In the whole column the read first gave N_out 10% below N for both lit lines. RST and TG were driven
straight from standard-cell buffers, whose sub-nanosecond falling edges split the gates' channel charge
onto FD. The reset feedthrough grew from 133 mV to 208 mV, FD sat at 0.10 V after reset, and the largest
signal took FD to 0.044 V, below the 0.1 V above V_PIN that complete transfer needs. The transfer gate's
fast fall also pushed more charge back into the well in lit lines. Each row line now has a row driver
(`rowdrv`) whose pull-down is a 0.42/8 um nfet into about 100 fF, so RST and TG fall in about 30 ns and
FD settles at 0.19 V after reset at tt.

## Read figure biased by the line order

With the reference line (TG idle) just before the first lit line, the read still gave N_out 8.6% under
N at tt. Two things caused it. COL drifts by about 0.5 mV/us, and the first reference step was taken
over 2 us, which put k 4% high. A line without TG also leaves the charge that the previous TG fall put
back in the well to leak for a whole extra line, so the lit line after it transferred about 3% less
than one after a normal dark line. The reference line now comes last, its charge goes in after SHS has
held, and its step is taken over 0.55 us less the drift of the 0.55 us before.

## Conversion gain taken against an unsettled dark line

The cg bench's dark line was the second after power-up, while the well still held less than its
steady charge from the previous TG falls, so the dark step was +0.8 mV instead of about -1 mV and the
conversion gain read about 3% high. The bench now runs three settling lines first.

## Column line load missing from the whole-column benches

The read and trim benches first left out the 2 pF that the array puts on COL. The cg, settle and loop
benches had it. It is now part of the pins that every whole-column bench includes.

## Trim search misled by the comparator's common-mode dependence

The trim runs miss their target by about +17 mV at a 60 mV target and +46 mV at 100 mV, while a 0 mV
target lands within 4 mV at every corner. A waveform of the search at tt shows wrong decisions at +2.3
and +10.9 mV of differential: the comparator needs (OUTS - OUTR) about 15 mV above (REFS - REFR) before
it turns. After auto-zero the amplifier output sits about 35 mV above VCM, so OUTR is 35 mV above REFR and
the hold pair's PMOS inputs carry less of the shared tail current than the replica pair's. The trip
point then scales with the target instead of sitting on it. The comparator bench placed OUTR at VCM and
did not see it.

First attempt, at tt with a 60 mV target (trim bench, schematic): the auto-zero switch's dummy went from
half to full size, because OUT is the low-impedance side and nearly all of the channel charge lands on
inn, which brought OUTR from 35 to 23 mV above VCM (error 17.3 to 10.6 mV). Each input pair of the
comparator got its own tail, so a common-mode step between the pairs steers no current from one to the
other (error 17.3 to 13.0 mV alone). Both together give +6.3 mV at tt. In the CI run of that change the
20 seeds land between -1.1 and +11.9 mV and ff_cold and ff_hot within 3 mV, but at 1.62 V (ss_cold and
ss_hot) the search still runs to code 62 or 63 and misses by +85 to +87 mV. The rest of the auto-zero
level is the amplifier's own offset, so the row stays open until the replica samples the amplifier's
reset level or the comparator's gain no longer depends on its common mode.

## Co-simulation lost its place in time

At ss_cold the read and trim runs stopped with "time reversal in Icarus Shim VPI": ngspice rejected a
step just after an event had been handed to Icarus, which cannot step back. The comparator's decision now
reaches Icarus on the clock's falling edge through an XSPICE flip-flop, and the logic's outputs move 5 ns
after the clock edge that caused them, so no stiff analog edge falls in a step that carried an event.

## Estimated wire loads refused by LVS

The first LVS of the drawn core failed because the schematics held ideal capacitors: Cw_fd in the
pixel, cw_inn and cw_out in colamp, and the nine Cw_* of the OTA. The extracted core brings its own wire
capacitance, so the pixel and colamp estimates were removed and the loop bench, which still uses those
two as schematic, now adds them as bench loads. The OTA's estimates are still in `ota.sch`, so the core
is matched against the OTA netlist with its Cw_* lines dropped (`build/lvs/ota.spice`).

## FD of the first pixel layout

In the first cut the transfer gate and the reset switch were two devices, each in its own guard ring,
joined by an m1 bar across both rings and a 3 um drop to the follower. The `core_cg` bench (charge put
onto fd0, column source as schematic, tt) gave C_FD = 1.70 fF extracted against 0.82 fF on the
schematic, and 88 uV/e- at COL against 183. With the two switches drawn as the two fingers of one device,
so that FD is their shared drain, the same bench gave 1.19 fF and 125 uV/e-.

## Amplifier gain lost to the inn route

In the same first cut, inn ran on m3 tracks to a riser at the far side of the block, next to out for
about 50 um under the capacitor array. The `core_cg` bench at tt gave an amplifier gain of 7.04 extracted
against 7.75 on the schematic (inn to out 7.5 fF, inn to ground 18 fF). The inn and pixel risers now
stand at the left edge and no inn track runs beside out, which gave 7.56 (inn to out 3.7 fF).

## Extracted pixel: the bench well no longer fills

With the core extracted, the column's cg bench first gave -28 uV/e- at tt: the bench photodiode never
held any electrons. The pd wire (1.3 fF to vrst, rst and tg lines) took the fill charge, which the
pinned-well model only stores below its pinning level. pd is now labelled on the transfer gate's source
and has no wire, and cg reads 101 uV/e- at tt and 107 at ff_hot (extracted core, other blocks
schematic), against 128 and 130 for charge put straight onto FD. The rest of the loss is the transfer
gate's drawn n+ source (0.13 um2), which the schematic leaves out because a pinned well has no n+. The
fill charge still sits on that junction, and about a fifth of it stays behind at each transfer (the
read bench's charge error was 21.9 % at tt). The extracted netlist that the benches simulate now takes
that side as the pinned well (`layout/pinned_pd.py`): the junction is set to zero, as in the pixel
schematic, and the wire capacitors on pd are dropped. The charge error is then 2.2 % at tt and cg
130 uV/e- (134 at ff_hot).

## Core row with the column source as schematic

A conversion-gain row at COL on the core with the column source as schematic fails in the analog
configuration ("colsrc has no layout yet"), whatever its figure, because that configuration takes every
row from extracted blocks only. The core's row is now the conversion gain at FD with both rows
unselected, which needs no bias. The conversion gain at COL is judged in the column configuration on the
extracted core.

## Thin-oxide lvt pfet refused at minimum length

The first TG driver netlist used pfet_01v8_lvt at L = 0.15 um and ngspice stopped with "could not find a
valid modelname". The kit bins that device from L = 0.35 um, which the driver now uses.

## Pulse count stopped the sweep's transient

A TG source written as a PULSE with a pulse count (the eighth value) made the ss_cold sweep stop with
"timestep too small" at the next unrelated edge. The sweep now pulses TG in every line.

## Column source margin set by the cascode bias, not by COL

In the ss_cold sweep the output unit's Vds - Vdsat stayed at 35 mV for every VRST and TG high level,
because vbpc from Mcasc_diode leaves the unit only that much at 1.62 V and 0 C. Lowering COL could not
help it. Each output unit now has two cascode units, which lowers the cascode's Vsg and gives the unit
66 mV at ss_cold (sweep, schematic), with the cascode itself at 83 mV for VRST = 0.30 V.

## Long pull-down refused by the model

A 0.42/20 um pull-down for a slower TG fall stopped at BSIM4 parameter checking. The driver keeps
0.42/10 um and sets the slope with its MIM capacitor.

## Lit lines leave charge in the well

With TG's low level at VTGL the well holds what TG's fall leaves in it until the next TG, so the lag no
longer leaks away during the line. The ss_cold sweep shows where it comes from. After a dark line the
well holds about 370 e- of TG's overlap charge, and that amount grows by 0.5 e- for every mV that FD sits
lower while TG falls (383 e- at VRST = 0.26 V against 367 e- at 0.30 V). A lit line of 400 e- sits 56 mV
lower, so it leaves 28 e- (7%) for the next line. While TG falls, the well side follows the gate about
one threshold below it, and in the lit line it does so 13 mV lower than in the dark line. Attempts at
ss_cold with the sweep deck (schematic, 400 e-):

| attempt | lag (e-) |
|---|---|
| TG from -0.3 to 1.0 V, 60 to 90 ns fall | 28 |
| the same fall 2 and 8 times slower (larger MIM capacitor) | 28, 29 |
| fall in a few ns | 70 |
| TG high level 0.9 or 1.2 V | 28 to 50, 28 |
| TG held at 0.6 V for 0.2 us after the fall, then fast to -0.3 V (bench source) | 20 |
| the same hold for 1 us | 13 |
| transfer gate of L = 0.3 or 0.5 um instead of 0.15 um (pixel copy, not committed) | 28, 30 |

Only a long hold near TG's threshold helps, and it moves TG's last edge about 1 us into the settling
window, so the driver keeps the plain slow fall. The read bench now prints the lag (`lag_pct`, the
next dark line's CDS step against N1) and the charge error fell from 3.5 to 2.2% at tt and from 4.6 to
2.9% at ss_cold. A longer transfer gate does not help, so the lag stays open with its cause not
fully found.

## Well retention read a junction, not the barrier

The retention bench holds 400 e- in the well behind TG at VTGL with gmin at 1e-15 S and finds 56 to 76
e- per ms at every corner (schematic), against a limit of 4. TG's own channel current accounts for
0.02 e- per ms at tt and 11 e- per ms at ff_hot. The rest is TG's source-bulk junction current (`ibs`,
70 e- per ms at tt and 58 at ff_hot), although the pixel gives that junction `as=0 ps=0`. It is about
11 fA at tt with the well 25 mV below the substrate, and it does not change when gmin goes from 1e-15
to 1e-18 S, so it is the kit model's own junction term and not gmin. Attempts at tt and ff_hot:

| attempt | loss (e-/ms) |
|---|---|
| VTGL = -0.3 V, FD held at VRST | 67 (tt), 66 (ff_hot) |
| VTGL = -0.5 V (tt) | junction current unchanged at 11 fA |
| VTGL = 0 V (tt) | 21 fA out of the well, channel and junction together |
| bench V_PIN raised by 50 mV, so the filled well sits above the substrate (not committed) | 32 (tt), 29 (ff_hot) |

Nothing on the driver side reaches the junction term, and a higher V_PIN only halves it. The transfer
gate's well side needs a device or model without that junction, which is a change of the pixel. The
channel part at ff_hot (11 e- per ms with FD at VRST) is also above the limit. An operating point at
ff_hot gives 1.1 e- per ms for it with VTGL at -0.4 V.

## Read bench time

The read bench spends its time on the 20 MHz clock of the search logic. A run at tt holds 50,600 time
points, and 440 of them fall in every microsecond of the 80 us, start-up or not, grouped at the clock's
edges. Its CPU time at tt is 177 to 262 s on one core depending on the machine's load (the landed read
took 234 s in the same hour). These were tried at tt against a run with a 1 ns maximum step (107,700
points), all on the schematic:

| run | CPU time (s) | charge error (%) | lag (%) | source margin (mV) |
|---|---|---|---|---|
| 1 ns maximum step (reference) | 566 over two threads | 1.82 | 6.08 | 82.0 |
| 5 ns step (kept) | 177 | 2.12 | 5.96 | 82.2 |
| 5 ns step, trtol = 7 | 183 | 2.12 | 5.96 | 82.2 |
| 10 ns step | 158 | 2.30 | 6.52 | 82.1 |
| 20 ns step | 158 | 2.44 | 6.54 | 82.1 |

trtol changes nothing, and a longer step saves 11% while it moves the charge error 0.2 to 0.3 points
further from the reference, so the bench keeps its 5 ns step. The clock's edges are what remains to
cut, and they sit in the column's logic input, which a bench cannot reach without dropping the
injection windows after calibration.

## Retention figure held up by the kit's junction model

With TG held at VTGL the well still lost 56 to 76 e- per ms at every corner, about the same at 0 C as
at 70 C. The TG's own drain current was 0.02 e- per ms at tt and 11 at ff_hot. The rest is the
gate-edge sidewall part of TG's well-side junction, which the kit's BSIM4 card keeps at as = ps = 0
and which a filled well, 13 mV below the grounded substrate, biases forward. It does not move with
gmin (1e-15 and 1e-18 S gave the same) or with temperature, and a pinned well has no n+ at the gate's
edge. The retention bench now reports the loss through the barrier, the TG's drain current, and prints
the junction's share and the well's whole count loss beside it. The channel part at ff_hot was 11 e- per
ms at VTGL = -0.3 V, 3.5 at -0.35 V and 1.1 at -0.4 V, so VTGL is now -0.4 V.

## Settling at ff_hot on the extracted core

On the extracted core the dark-referenced settling figure at ff_hot is 1.19 mV (dark line drifts
2.14 mV, lit line 0.95 mV between TG + 2 us and TG + 7 us). FD's junctions pull it down while the reset
switch leaks from VRST into FD in subthreshold (net 55 fA at ff_hot, noise bench `fd_leak_a`). The
switch's gate-source voltage is minus FD's level, so in the lit line, whose FD sits about 60 mV lower,
it leaks about four times more than in the dark line, and the two drifts do not cancel. Taking RST's low
level below ground (below) cut the figure in half, which points at the reset switch. The schematic with VTGL at -0.3 V and FD's wire
estimate had met the row (0.77 mV), and the schematic run of this landing, whose core carries no wire
estimates once it is drawn, gives 2.33 mV. VTGL of -0.35 V instead of -0.4 V gave the same 1.19 mV on
the extracted core. Three attempts, each run at ss_cold (read) and ff_hot
(settle) on the extracted core:

| attempt | settling at ff_hot | source margin at ss_cold | FD rest / lowest at the worst corner | lag at ss_cold |
|---|---|---|---|---|
| VRST 0.30 V (kept) | 1.19 mV | 56.8 mV | 0.152 / 0.101 V (ss_cold) | 12.5 % |
| VRST 0.31 V | 0.94 mV | 49.2 mV | 0.160 / 0.109 V (ss_cold) | 13.3 % |
| VRST 0.32 V | 0.75 mV | 41.6 mV | 0.168 / 0.118 V (ss_cold) | 13.6 % |
| RST through the TG driver (low at VTGL), VRST 0.30 V | 0.61 mV | 64.8 mV | 0.088 / 0.031 V (ff_cold) | 7.3 % |
| RST through the TG driver, VRST 0.34 V | 0.26 mV | 49.9 mV | 0.120 / 0.062 V (ff_cold) | 11.2 % |

A negative RST low level stops the leak but couples FD down by about 55 mV when RST falls, which takes
FD under V_PIN + 0.1 V, and raising VRST to make that up costs the column source its margin at ss_cold.
The row stays open at 1.19 mV. What would close it is more headroom in the column source at ss_cold, so
that VRST can rise, or an RST low level just below ground from a rail of its own.

## Always-on comparator pairs pulled the hold nodes

The second attempt at the common-mode trip error gave each comparator pair an always-on tail of four
I_REF mirror units and lvt inputs of 7/8 um, with the gates still on the hold nodes. The comparator bench
(schematic, tt, 60 mV target, OUTR at VCM + 35 mV) put the trip at +16.7 mV, and the held differential at
a zero trial read 78.9 mV instead of 60 mV. A pair's common source follows the mean of its gates, so when
SHS moved OUTS, about a tenth of the step reached OUTR through the 0.3 pF gate-source capacitance of its
partner. In the column every line's signal step would land on OUTR in the same way. Each hold node now
drives the gate of its own lvt source follower, and an always-on nfet pair with its own mirrored tail
takes the follower outputs, so no two hold nodes share a node.

## Comparator pairs left saturation before the latch decided

With the followers in place, the trim runs met their rows at tt (+0.6, +1.3 and +1.7 mV at targets of 60,
0 and 100 mV) and at ss_cold and ss_hot (+2.7 and -0.2 mV at 60 mV), but the comparator bench at ss_cold
with a 100 mV target and OUTR at VCM + 80 mV tripped at +8.0 mV. Neither the follower gains (0.988 on both
pairs) nor the pairs' DC currents differed by more than 0.4%. A waveform showed xa and xb falling from
1.6 V to 0.4 V during the 30 ns decision, because the latch pulls down only through the 4 uA pair
currents. The pairs then ran in triode, where their currents depend on their common modes, and the
followers' outputs dipped by 120 mV. The same case with other changes, all at ss_cold:

| change | trip |
|---|---|
| followers 14/4 um, one mirror unit | +8.0 mV |
| followers 28/2 um (weak inversion, 60 mV more headroom for their mirror units) | +4.6 mV |
| and cascodes between the pairs and xa, xb | +4.75 mV |
| and 8 tail units a pair instead of 4 | +5.6 mV |
| and 2 tail units a pair | +4.5 mV |
| and an lvt latch (4/0.15 nfets, 4/0.35 pfets) | +2.7 mV |
| and an lvt latch of twice the width | +3.8 mV |

The lvt latch starts to regenerate while xa and xb are still high and decides in 11 to 14 ns. The
followers are 28/2 um and the latch is lvt. The comparator bench then holds all 45 cases of
comparator_trip, from -2.11 mV (ff_hot) to +2.68 mV (ss_cold), both with OUTR at VCM + 80 mV and a 100 mV
target.

## DAC reach at ff_hot

With the plates resting at mid-scale, the trim at ff_hot and a 100 mV target ran to code 63 and missed by
-12.6 mV, because the untrimmed output there sits 154 mV below the target and the DAC reached only 31 LSB
up. The dark output is far more often below its target than above it, so the plates now rest at code 16
while SHS samples. The DAC then reaches 47 LSB up and 16 LSB down, and the same run lands on code 49 at
-3.5 mV.

## Trim bench run time

Three changes to the trim bench's run time were tried at tt.

- A 20 ns print step instead of 5 ns was no faster and moved the trimmed error from +0.64 to +1.86 mV,
  so the 5 ns step stays.
- A step capped at 1 ns or 2 ns (`tran 1n 35u 0 1n`, `tran 5n 35u 0 2n`) was meant as the fixed-step
  reference, but in both runs the co-simulated search never started (no `cal_done`, code 16) and ngspice
  reported no error. The cause was not found, and no fixed-step reference exists for the trim bench.
- The search now calibrates after two settling windows instead of three. The dark level had settled by
  then: at tt the held CDS read 5.7, 7.9 and 8.1 mV in lines 1, 2 and 3, and the trimmed error was
  +0.63 mV against +0.64 mV with three windows. The bench ends at 35 us instead of 45 us, and calibration
  ends 25 us after enable. This did not hold at ss_cold once the pixel's levels changed, so the search
  went back to three windows and the bench to 45 us (see the entry on calibration two lines after
  power-up).

Run back to back at tt on a lightly loaded machine, with ngspice's `rusage`, the bench of the first
landing took 34,374 time points and 138 s of one core, and the bench of this change 28,859 time points
and 108 s. Device evaluation takes about 70% of a run, and the time points follow the 20 MHz clock's
edges, so a shorter run is what pays.

## Comparator offset over the 20 seeds

The third attempt at the common-mode trip error (lvt followers, always-on nfet pairs with mirrored tails,
lvt latch) meets dark_trim at every corner (-0.4 to +4.5 mV) and dark_trim_targets at every corner (-3.6
to +4.1 mV) in the schematic runs of this change. Over the 20 seeds at tt, however, the trimmed error
spreads from -12.18 mV (seed 5) to +7.9 mV (seed 10), with a mean of 0.0 mV and a standard deviation of
5.6 mV, so dark_trim_seeds misses by 0.18 mV at seed 5. The first attempt gave -1.1 to +11.9 mV, mostly
systematic. The untrimmed output of seed 5 lies within 1.3 mV of the nominal, while its code is 24 against
27, so the spread is the comparator's own offset and not the column's. The comparator bench with 10
mismatch seeds at tt (OUTR at VCM + 35 mV) confirms it: the trip spreads with a standard deviation of
3.5 mV at a 60 mV target and 3.6 mV at 0 mV, seed by seed nearly the same, so it is an input offset and
not a gain error. Its 3 sigma of about 11 mV is twice the plan's budget of 5 mV. Growing the area of one
part at a time did not move it (same bench, 0 mV target, 10 seeds):

| change | trip, standard deviation |
|---|---|
| none | 3.6 mV |
| latch lvt 4/0.5 nfets and pfets | 3.8 mV (60 mV target) |
| followers 28/4 um (112 um2) | 3.7 mV |
| pair devices 14/8 um (112 um2) | 3.5 mV |
| follower bias of four 4/4 um units instead of one 4/1 um unit | 4.3 mV |
| followers 56/4 um (224 um2) and four 4/4 um bias units | 2.9 mV |

At a zero trial the replica pair samples within 0.03 mV of VTGT - VCM, but the follower outputs already
carry most of the offset: at seed 5 the differential of the replica's followers reads -7.7 mV for an
input of -0.1 mV, and at seed 8 that of the hold pair's followers reads -3.6 mV. At seed 5 the four
followers' bias units carry 0.93 to 1.05 uA, and in weak inversion a 12% current step alone moves a
follower's source-gate voltage by 4 mV, so the bias units' mismatch and the followers' own threshold
mismatch add about equally. Doubling either alone changes the spread by less than ten seeds can resolve,
and growing both by four only brings it to 2.9 mV. That variant was not carried into the trim runs. This
is the best figure after three attempts.

## Calibration taken two lines after power-up at ss_cold

With the search calibrating after two injection windows, the sign-off run missed dark_trim at ss_cold
by +35.6 mV (and +36.7 mV at a 100 mV target), while the other corners landed within 5.4 mV. The held
CDS output of each line before INJ at ss_cold (trim bench, extracted core) was -307 mV in line 1,
-31 mV in line 2, +0.6 mV in line 3 and +4.3 to +5.5 mV from line 4 on. The second line after power-up
was still 35 mV below the steady dark level, because TG barely opens from its 1.0 V high level at ss and
0 C and the well's charge settles over several lines. The search again lets three windows end, so it
calibrates in line 3 (+6.8 mV at ss_cold) and ends about 35 us after enable.

## Noise bench's FD inductor stopped the transient

The noise bench finds FD's post-reset level with a short transient before `.noise`. With the 2.5e15 H
helper inductor already in place, ngspice stopped at about 0.1 ps with "timestep too small". The
transient now runs with 1e9 H, which is open over 1.6 us (FD read 0.1994 V at tt, against 0.1987 V in the
cg bench), and `alterparam` sets the full inductance before the operating point and `.noise`.

## Model's dark level read one line after power-up

The first version of the model's dark deck (benches/model/dark.sp) read the held dark level in line 1,
as the settle bench reads its dark line. At tt it gave -24.9 mV, against -0.45 mV in later lines and
+4.2 mV from the trim bench's calibration line. A five-line run of the same deck showed why: the dark
well holds about 380 e- of TG's channel charge once it has settled, and the held level moves by -395,
-24.9, -1.8, -0.45 and -0.40 mV over lines 0 to 4. The deck now reads line 3 and prints the change from
line 2 (`dark_last_change_v`, 1.3 mV at tt). To keep the run short its lines are cut to 5 us, which
moves the held level at tt by 0.4 mV.

The same deck first measured the shifted run after `reset`, and `meas` results of the first run were
gone by then (ngspice "RHS invalid"). Both lines are now read from one transient, with TG's gate offset
stepped before the reset of line 4.

## Latch devices missed by the comparator's role finder

The model finds each comparator device's role from the netlist. Its first latch test mapped every drain
to one gate, so a drain shared by a latch device and a reset switch kept only the switch, and one of the
two latch nfets was left out. The unit test with a small comparator caught it (latch 0.5 mV against the
expected 0.71 mV). The test now looks for a device whose drain and gate are this device's gate and drain.

## Model trim residual with the comparator as landed

At the first run of the model bench (every corner, extracted core) the read noise agreed with the
transistors' estimate within 1.1 %, but the worst of the 1,000 trimmed draws was 23.4 to 38.4 mV against
the 12 mV limit. The model's comparator offset, a sum over the kit's threshold matching and each
device's weight at the operating point, was 6.9 mV sigma at tt: the followers' bias units 5.3 mV (their
gm is 0.9 of the followers', so a bias unit's threshold step moves its follower almost one to one), the
latch 3.2 mV and the followers 2.9 mV. At ff_hot the latch part grows to 8.9 mV because the lvt latch
devices' threshold falls. The 20 seeds of the last sign-off run (`doc/trim_seeds.md`) spread with a
standard deviation of 6.4 mV, close to the 7.0 mV that 6.9 mV of comparator offset and the LSB's
rounding (1.4 mV) give together. The comparator bench's own 10 seeds had given 3.5 mV.

## Comparator offset found device by device

Over the 20 seeds at tt (0 mV target, OUTR at VCM + 35 mV, schematic) the comparator bench put the trip's
standard deviation at 5.64 mV, not the 3.5 mV that ten seeds had suggested, so the earlier one-part-at-a-time
comparison could not have resolved anything. The kit varies only the threshold between devices (`delvto`,
A/sqrt(WL) with the coefficients in `models_global.spice`), so the offset is a weighted sum over the devices.
We found each weight with a deck outside the project: the comparator and the column source driven from
ideal sources, a 5 mV source in series with one gate at a time, and the trip found by bisection. The sum
gave 6.3 mV for the sizes of the previous entries, and a plain Monte Carlo of the same deck gave 6.9 mV
over 30 seeds. Its parts at a 0 mV target:

| part | share of the trip's sigma |
|---|---|
| follower bias units, one 4/1 pfet on vbp each | 5.26 mV |
| lvt followers, 28/2 | 2.91 mV |
| latch nfets, lvt 4/0.15 | 1.49 mV |
| latch pfets, lvt 4/0.35 | 0.95 mV |
| pair devices, 7/8 | 0.90 mV |
| tails, resets | below 0.15 mV |

The bias units were the largest part. A 4/1 unit at 1 uA sits near weak inversion like the follower
above it, so 0.9 of its threshold error reached the follower's output. The followers' own share is set by
their area alone, and the lvt pfet's coefficient of 10.89 mV um needs about 800 um2 for 0.38 mV a device.
The regular pfet_01v8 would need a third of that area but sits 0.5 V higher in source-gate voltage, which
leaves its bias no headroom at ss_cold. The latch's share is its threshold divided by the pairs' gain
during evaluation, about 7 at the old sizes.

The same deck then compared sizes. The sigma comes from the weights at tt, and the trip at ss_cold
(100 mV target, OUTR at VCM + 80 mV) and the decision time from the same deck, whose ideal inputs read
2.85 mV at that case with the old sizes against 2.68 mV from the comparator bench.

| variant | sigma at 0 mV | sigma at 100 mV | trip at ss_cold | decision at ss_cold |
|---|---|---|---|---|
| old sizes | 6.33 mV | 6.57 mV | +2.85 mV | 12.9 ns |
| A: lvt followers 160/4 at 2 uA, one 16/4 bias unit each on a diode of its own (vbf), pairs 14/8, tails of 4/16 units, lvt latch 8/0.3 and 8/0.7 | 1.65 mV | 1.90 mV | +3.99 mV | 30.2 ns |
| B: A with 6/12 bias units and the old latch | 1.87 mV | 2.78 mV | +2.00 mV | 15.9 ns |
| C: B with an nfet_01v8 latch of 4/0.3 | 1.32 mV | 1.62 mV | +5.80 mV | 23.1 ns |
| D1: B with pairs 28/4 | 1.68 mV | 3.43 mV | +1.24 mV | 18.6 ns |
| D2: D1 with an lvt latch of 6/0.25 and 6/0.5 | 1.34 mV | 2.18 mV | +2.19 mV | 26.4 ns |
| E: B with six tail units a pair and the latch of A | 1.34 mV | 1.56 mV | +4.12 mV | 22.2 ns |
| G: D2 with three 1 uA bias units a follower (3 uA instead of 2 uA), vbf drawn from nbias | 1.32 mV | 2.18 mV | +2.64 mV | 30.2 ns |
| H1: G with lvt followers 200/4 | 1.26 mV | 2.14 mV | +2.37 mV | 27.0 ns |
| H3: H1 with pairs 14/8 | 1.35 mV | 1.80 mV | +3.23 mV | 23.5 ns |

A larger latch lowers its share but slows the decision, and the later the latch decides, the further xa
and xb fall and the more the pairs' common modes move the trip at ss_cold. The regular nfet latch (C) has
the best sigma but engages 0.3 V lower, so its pairs leave saturation first. Wider pairs (28/4) raise
gm/I, which divides the latch's share at small differentials and lowers the tails' voltage, but a 100 mV
differential compresses them, so the latch and tails count more at that target. E also put the trip at
ff_hot at -3.55 mV. A diode of the bias units' own size (vbf) runs them at 0.2 V of Vdsat, where a unit
passes about a sixth of its threshold error, and the three units of a follower average it further.

H1 went into the schematic for the benches below. The comparator bench (schematic) over the 20 seeds
at tt, 0 mV target and OUTR at VCM + 35 mV, spreads the trip from -2.99 to +2.56 mV with a standard
deviation of 1.46 mV (`make comparator-seeds` on that commit). Its 45 cases of comparator_trip
lie between -2.85 mV (ff_hot, 100 mV target, OUTR at VCM + 80 mV) and +2.17 mV (ss_cold, the same case),
with decisions in 17.5 to 26.6 ns. The trim bench (extracted core, the other blocks as schematic) lands
at +1.07, -1.32 and -1.34 mV at tt for targets of 60, 0 and 100 mV, and its 20 seeds at a 60 mV target
lie between -6.55 mV (seed 9) and +3.52 mV (seed 17) with a standard deviation of 2.5 mV, against 5.6 mV
before. At ss_cold and ff_hot the trim lands at +6.19 and +0.68 mV
for 60 mV, +2.34 and +3.04 mV for 0 mV, and -6.40 and -8.66 mV for 100 mV. The last figure was -2.36 mV
before. Both 100 mV runs end on code 35, one below the typical corner's, and the slower settling of the
followers described next may be the cause, which was not tested.

The comparator now draws 22 uA instead of 13 uA, and the read bench at tt gives 93.0 uW against 75.9 uW
(charge error 0.31%, source margin 81.4 mV). The followers' 800 um2 gates load each hold node with 14 fF
at 100 kHz, and at 1.1 MHz their lag adds 40 fF and 0.73 uS (AC at one input of the deck above). After a
40 mV step on a floating 1.2 pF hold node the follower output settles to 1% in 104 ns at tt and 140 ns at
ff_hot, against 78 and 81 ns before. The comparator bench reads its `lsb_mv` 38 ns after the DAC step, so
it now shows 3.93 mV instead of 4.68 mV at tt, while the settled step is within 1% of the old one. The
settle bench (extracted core) gave 0.039 mV at tt and 1.14 mV at ff_hot, against 0.037 and 1.20 mV before.

The case nearest its limit is at ff_hot, where the trip grows with the target (-0.33, -1.02 and -1.45 mV
at 0, 60 and 100 mV with OUTR at VCM) although the deck with ideal inputs puts the same cases at 0 mV.
In a copy of the 100 mV case without the strobe, REFS - REFR reads 97.6 mV at the strobe's time and
98.7 mV 200 ns later, so the replica pair and its followers are still settling from the hold switch,
which opens 60 ns before the strobe. In the column the hold pair is held for microseconds before the
search starts.

To test whether the followers' settling sets the 100 mV results at the slow and fast corners, we ran the
trim bench with four 1 uA bias units a follower instead of three, which settles a 40 mV step to 1% in
108 ns instead of 140 ns at ff_hot in the deck above. At ff_hot and a 100 mV target the trim landed at
-8.26 mV (code 35), nearly as before. At ss_cold it ended on code 48 at +52.8 mV, although the deck with
ideal inputs and OUTR at VCM + 35 mV decides correctly at that corner for differentials from -150 to
+200 mV around the target. The cause was not found, so that variant was dropped, and the margin of the
three-unit followers at ss_cold with OUTS high during the search is still to be measured.

H1 then missed dark_trim at ss_hot: with a 60 mV target the search ended on code 15 at -55.4 mV, while
the targets of 0 and 100 mV at ss_hot and every target at ff_cold landed between -9.75 and +1.92 mV. We
saved the hold nodes and the follower outputs through that search. During the first decision the
follower outputs fell by about 0.14 V (fp1 from 1.160 to 1.021 V) while the latch decided, and the
floating hold nodes fell with them through the followers' 800 um2 gates, by 110 mV on OUTS and 35 to
45 mV on the other three. When the latch reset they rose by about 100 mV and decayed. The four steps
differ, so the held differential moved from +19 to -88 mV across a trial whose DAC step was -75 mV, and
the next decisions went the wrong way. The four-unit variant's code 48 at ss_cold may have the same
cause, which was not checked. In the same search with the previous sizes (56 um2 followers) the four hold
nodes fell by 7 to 13 mV during that decision, and the trial moved the held differential by -73 mV. The
comparator bench strobes once after a fresh sample, so it does not see this. The schematic is back at
the sizes of the previous entries, so dark_trim_seeds is still open at seed 9.

## Middle-sized followers with the old pairs

To keep H1's lower offset without its kickback, we tried H1 with followers of 106/2.1 um (224 um2, a
quarter of H1's gate area at the same W/L) and the previous 7/8 pairs, whose gate-drain overlap is a
quarter of the 28/4 pairs'. The model bench put the offset at about 2 mV sigma from its weights, but the
comparator bench at ff_hot missed comparator_trip at -4.36 mV (100 mV target, OUTR at VCM + 80 mV), and
one more case there lay outside 3 mV, so the variant was dropped before the trim runs finished. With this
the comparator's offset has had five recorded attempts (three before, H1 and this one). The best column
figure is H1's, whose 20 seeds met dark_trim_seeds but whose search at ss_hot failed.

## Kickback held off the hold nodes

H1's failure at ss_hot came from the follower outputs, which moved by about 0.14 V while the latch
decided because the pairs' gate-drain charge pulled them, and the large follower gates carried that step
onto the floating hold nodes. We went back to H1 and put a 10 x 10 um MIM capacitor (about 200 fF) from
each follower output to ground, several times the pairs' gate capacitance, so the same charge moves the
output about a tenth as far. The follower's own pole stays near 70 MHz. On the schematic comparator with
the extracted core, the trim bench at ss_hot then landed at +0.92 mV for a 60 mV target (H1: -55.4 mV)
and at +1.24 and +1.88 mV for 0 and 100 mV, the comparator bench gave -2.75 to -0.36 mV over its nine
cases at ff_hot and -0.12 to +2.23 mV at ss_cold, and the model bench at tt put the worst of its 1,000
drawn columns at 7.2 mV, and the comparator bench's 20 seeds at tt spread with a standard deviation of
1.47 mV.

The sign-off run on a clean clone then showed what these spot checks had not. With a 60 mV target the
trim ended on code 32 at ss_cold and ff_hot and landed at +19.7 and +17.8 mV (the first trial kept, every
later one cleared), and the settling row read 1.17 mV at ss_cold and 0.92 mV at ss_hot, against 0.13 and
0.04 mV with the old comparator, because the large follower gates load the hold pair that OUT drives
through SHS. The OTA's phase margin fell from 90.4 to 84.5 deg at ff_hot for the same reason. The model's
worst draw was 5.7 to 7.9 mV at every corner. The run was stopped there and the comparator went back to
its landed sizes. This was the sixth recorded attempt on the comparator's offset. A lower offset needs
followers that are not loaded by a large gate, which points to an offset-cancelled comparator rather
than larger devices.

## CI over its CPU aim

The clean-clone CI run of this landing took 34 min 47 s on 8 cores and 221 CPU-minutes, against the aim
of about 200 CPU-minutes (the last landing took 160). The model bench takes about 2.5 minutes a corner,
most of it in its dark deck (four shortened lines of the column, twice the cost of the rest together) and
in the comparator's bisection case, and the fault dac_msb_swap runs it again at every corner. Cutting
the dark deck's accuracy to reltol 1e-3 halved it but turned the TG sensitivity's sign, so it was kept.

## Two-pass search testbench

The first cut of the logic testbench for the two-pass search reported its own reference as wrong. Its
table of known answers, an unpacked two-dimensional real array with an initializer declared inside an
automatic task, read back as unknown codes in Icarus, and a small copy of the same declaration crashed
vvp with a segmentation fault. The table now sits at module scope.

The swap check first asked only for four clocks between a swap edge and the next strobe. A copy of the
RTL that left the turn after two clocks, so that the first strobe of the swapped pass came five clocks
after swap rose, passed all 462 cases. The plates go back to the first trial as swap rises, so the check
now asks for the turn's four clocks and the trial's two, and the same copy fails in every case.

## Model's dark deck still costs more than a third of its old run

We tried to cut the model's dark deck (benches/model/dark.sp) to a third of its CPU time. Saving the well's
electron count in a fine run of the deck at tt showed where its settling lies. The well is emptied on every
TG pulse, and TG's channel charge spills back into it when TG turns off, so what settles from line to line
is the spill, not a slow drain. The spill depends on FD's level when TG turns off, and it was 361.5, 382.8
and 384.06 e- ahead of the TG pulses of lines 1 to 3, so an error shrinks about 17 times a line. The held
level moves by about 1 mV for each electron of spill.

The same deck with TG's gate step left out read line 4 0.058 mV above line 3 at tt and 0.037 mV above it
at ff_hot. The printed weight therefore carries this creep. The step of TG's gate alone gives -0.0310 at tt
and -0.0252 at ff_hot, against the printed -0.0251 and -0.0215. The line-to-line difference also moves by
up to 0.1 mV with the solver alone. At tt, KLU in place of SPARSE with every tolerance unchanged turned the
weight from -0.0251 to -0.0298, so the weight at tt and ff_hot (a step of about 0.25 mV) is known to about
20%. At ss_cold the weight is -0.43 and moves by 1%.

Each attempt below is a hand run of the deck with the header and netlist of a `signoff sim` run of the
model bench at tt (extracted core). The CPU times come from /usr/bin/time on a shared machine and vary by
about 10% between identical runs.

| attempt | CPU s | `dark_held_v` (mV) | `tg_gate_weight` |
|---|---|---|---|
| deck as it was (reltol 1e-4, trtol 1 from the configuration, 2 ns max step, SPARSE) | 78 | -0.047 | -0.0251 |
| trtol 7 | 65 | +0.003 | -0.0268 |
| KLU | 66 | -0.064 | -0.0298 |
| trtol 7 and KLU (kept) | 46 | -0.029 | -0.0306 |
| 20 ns max step | 69 | -0.092 | -0.0233 |
| trtol 7 and 20 ns max step | 37 | +0.357 | -0.0569 |
| trtol 7 and 4 ns max step | 52 | +0.172 | -0.0407 |
| trtol 7, KLU, 4 ns max step and a 40 mV gate step | 34 | +0.259 | -0.0407 |
| reltol 1e-3 for lines 0 to 2, then 1e-4 (`stop` and `resume`), trtol 7, 2 ns | 45 | +0.579 | -0.0138 |
| forced time points every 2 ns around each edge, trtol 7, 20 ns max step | 71 | -0.016 | -0.0323 |
| trtol 7 and KLU, lines 0 and 1 cut to 3 us | 40 | -0.125 | -0.0142 |
| trtol 7 and KLU, 380 e- filled before line 0, lines 2 and 3 read | 40 | -0.055 | -0.0222 |

With the old settings a 40 mV gate step gives a weight of -0.0319, so the 4 ns step's -0.0407 is its own
error. Lines of reltol 1e-3 with a 2 ns step reproduce the spill to 0.1 e-, but with trtol 7 and a 4 or
10 ns step they left it 1.5 to 5 e- short, which the read line shows as mV. With an accurate spill the
line read after coarse lines was still 0.6 mV off, so some other node carries state across lines as well.
A run that saved every node (trtol 7, KLU, tt) found the comparator's idle nodes settling more slowly than
the spill. Its tail node (`xcmp.tail_a`) moved by 39.7 and then 8.8 mV between the SHS edges of lines 1 to
3, while the clock is held low.

Three compressed pre-charge lines of 1 us (RST and TG pulses only, the amplifier held in auto-zero) cost
54 s for their 12.6 us and left the spill at 381.5 e-, because FD had not settled after its reset when TG
turned off (the line after them read -4.3 mV). Filling the well with 380 e- before line 0, running line 0 at
reltol 1e-3 and reading lines 1 and 2 cost 27 s but left the spill at 381.7 e- and read -1.87 mV.

The deck keeps its five lines and now runs at trtol 7 with KLU. In `signoff sim` runs of the model bench
the held level moved by +0.018, +0.029 and -0.033 mV at tt, ss_cold and ff_hot, and the weight by +22, +1
and +38%. At ff_hot the creep itself went from +0.037 to -0.080 mV with KLU, so the step of TG's gate
alone moved by 14% (-0.0252 to -0.0218). The whole model bench took 89, 92 and 91 CPU
seconds there, against 128, 131 and 142 before. The DAC deck (benches/model/dac.sp) now has a 2 ns maximum
step in place of 0.5 ns, which halved it (10.7 to 5.6 s at tt) and moved its bit steps by less than
0.01%. A third of the dark deck's old time needs fewer lines, which needs a settled start whose spill and
other slow nodes match a fifth line, and a weight read from two lines on one time grid (a second column in
the deck). Neither was reached.

## Comparator offset cancelled by swapping its inputs

The six attempts above grew the comparator's devices and paid for it in kickback and hold-node load. The
seventh leaves every device at its landed size and puts a transmission gate (0.42/0.5 um, nfet and pfet)
between each hold node and each of the two follower gates of its pair. With `swap` low the nodes reach
their own followers, and with `swap` high OUTS and OUTR trade followers, as do REFS and REFR. The held
differential then arrives turned over, while the comparator's own offset keeps its sign. The search runs
its six trials once in each state, reads the second pass's answer inverted, and keeps (S + 1) / 2 of the
two codes' sum S, with the half unit only when S is even. The comparator's offset moves the two codes
in opposite directions, so it cancels to within the rounding. The switches carry no DC current, so their
own mismatch adds no offset, and all four hold nodes see the same switch capacitance. An off switch
joins the two nodes of a pair. An operating point at ff and 70 C of the two devices alone (a deck outside
the project, 1.62 V on the gates) put each one's channel current below 1e-18 A with its ends at 0.60 and
0.54 V or at 1.20 and 0.50 V, because the off gates sit well below their sources.

The comparator bench over the 20 seeds at tt (0 mV target, OUTR at VCM + 35 mV, schematic) gives trips
of -6.88 to +13.58 mV with swap low and -13.66 to +6.65 mV with swap high, seed by seed nearly the
negative of each other, and their mean lies between -0.11 and +0.00 mV (`doc/comparator_seeds.md`). The
trim bench (extracted core, the other blocks as schematic) lands at -1.28 mV at tt with calibration
ending 36.6 us after enable, and its 20 seeds at tt lie between -2.32 and +2.11 mV against -13.72 to
+8.38 mV before. The model bench at tt puts the worst of its 1,000 drawn columns at 2.61 mV, against
24.8 mV with the single search.

Swapping also shares charge once between each hold node and the gate that it newly reaches. Because
the follower's source follows its gate, only the gate-drain overlap and the follower's shortfall from
unity gain take part, which we estimate at about 1% of the hold capacitance (not simulated on its own).
Both pairs lose the same fraction of their differential, so the comparison is not moved at balance.

## Comparator bench time

The comparator row runs the comparator bench in 45 cases, and the model bench runs it twice at every
corner, so its eleven transients of 0.5 ns steps cost about 37 CPU-minutes of the sign-off run. A 2 ns
cap on the step, with the 0.5 ns print step kept, took a run at tt (60 mV target, OUTR at VCM + 35 mV,
schematic) from 33 to 21 CPU seconds and moved its trip from -0.321 to -0.319 mV. In the four cases
nearest the row's limits (100 mV target, OUTR at VCM and VCM + 80 mV, ss_cold and ff_hot) the trip moved
by at most 0.047 mV (+2.117 to +2.071 mV at ss_cold) and the decision time by at most 0.45 ns. KLU in
place of the default solver took the same run at tt to 48 s, so the bench keeps the default solver.

## Swap taken while the hold nodes recovered from a strobe

In the first trim runs with the two-pass search, swap rose on the clock that read the first pass's last
answer, 50 ns after that strobe ended. A run at tt that saved the hold nodes and the follower outputs
(trim bench, extracted core, other blocks as schematic) showed each strobe pulling OUTS and OUTR down by
6 to 10 mV through the follower gates and the nodes taking about 100 ns to return once the latch reset.
Swapping inside that time sent the returning charge to the other node of the pair, and OUTS - OUTR read
4.0 mV lower at every code of the second pass than at the same code of the first. The replica pair moved
by about 1.5 mV, so the two passes disagreed by about 2.5 mV and the averaged code by half of that.

Swap now rises three clocks into the turn, four clocks after the strobe falls. In the same run both
pairs then read 0.9 mV lower in the second pass, and the comparator's input at code 32 was +17.35 mV in
the first pass and -17.33 mV in the second, so the step is common to both pairs and drops out. The
logic testbench fails a swap edge less than four clocks after a strobe falls; with the turn's wait cut
from three clocks to two, all 462 of its cases failed.

## Search clocks lost in the co-simulation

The same saved run at tt showed the search's strobes 250 ns apart for the first three bits of each pass
and 200 ns apart for the last three. In the short cycles the next trial reached the plates 1.5 ns after
the strobe fell instead of one clock later, so the logic stepped twice on one clock edge somewhere
between the strobe's end and the read. The bench clock's periods in that run lie between 48 and 52 ns.
Every trial still reached the plates 150 ns before its strobe, and each answer is captured on the
clock's falling edge in mid-strobe, so no decision changed. The calibration time varies with it: 36.41
to 36.96 us over the 20 seeds at tt, whose logic is the same. The cause inside the co-simulation was not
found. The logic testbench, which runs the RTL alone in Icarus, checks every cycle's timing and passes.

## Column benches' solver

The trim bench runs 35 times in the sign-off run and the read bench five times, and together they take
most of its CPU time. With KLU in place of ngspice's default sparse solver and every tolerance kept, the
read bench at tt took 231 instead of 280 CPU seconds (extracted core, other blocks as schematic), with a
charge error of 0.106 against 0.046 % and a lag of 5.23 against 4.90 %. The trim bench at ss_cold landed at
+7.30 mV against +7.45 mV, and at tt at -1.46 mV against -2.41 mV, both on code 27, so the held level
itself moved by about 1 mV with the solver. A hand run at tt took 140 instead of 160 CPU seconds. Both benches now use KLU. The comparator bench does not, because KLU made it
slower.

## Strobe cut short by a doubled clock edge

The sign-off run of the two-pass search missed dark_trim_targets at ff_cold with a 0 mV target: the
search ended on code 11 at -16.3 mV. The saved waveforms of that run (trim bench, extracted core, other
blocks as schematic) show the third strobe of the first pass high for less than 10 ns instead of one
clock. The logic had stepped twice on one clock edge, as in the entry above, and the strobe fell on the
doubled step. The latch had no time to decide, so the SR latch kept the previous answer (above the
target) for a trial 31 mV below it, and the first pass ended on 7 instead of 15. The same deck run by
hand with ngspice's own start-up file landed on code 15 at +1.9 mV, and with signoff's start-up file
(`ngbehavior=hsa`) again on code 11, so the run is repeatable and the doubled edge follows the time
steps. The strobe now lasts two clocks, so a doubled edge leaves it at least one clock (50 ns) against
a decision time of 11 to 14 ns, and each bit takes six clocks instead of five.

## CI time on a shared machine

The clean-clone `.ci/run` on c8ef6f9 took 26 min 45 s and 169 CPU-minutes. The run on 91a1d2c, which
changed documents, plots and one test fixture only, took 37 min 21 s and 231 CPU-minutes an hour later,
with every stage about a third slower (the spec stage 1739 s against 1289 s, the faults 482 s against
302 s). The machine is shared, so the CPU time of the same work moves with the host's load, and the aim
of about 200 CPU-minutes is met in one run and missed in the other. Most of it is the trim bench's 35
runs, whose length is set by the four lines from power-up to the trimmed read.
