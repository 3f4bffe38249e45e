# Design failures

Each note is a failure met while the column was designed, with its cause, its fix and the run that showed
it. A figure from an earlier state of the design says which. The first cut is the schematic column before
the core was drawn, with TG and RST swinging between 0 V and VDD. The latest figures are from the drawn
core before the FD plate (C_FD about 1.1 fF).

## Bench photodiode acted as a negative capacitance

The well's charge was written as `ddt(q(v))` inside a B-source, and ngspice evaluates that derivative
explicitly. The well then behaved as a negative capacitance, and in the first cut's benches (schematic)
the fill drove `pd` to kilovolts. The well now gives q(v) as a voltage, a 1 fF capacitor takes its
derivative through a 0 V sense source, and an F-source copies that current onto `pd`
(`benches/photodiode.spice`).

## Transfer gate's junction on the photodiode side took the charge

With the kit's default source area on TG's photodiode side, a 0.25 fF floating junction took the whole
fill. The cg bench read 81 uV/e- instead of about 150 (first cut, schematic). A pinned well has no n+
diffusion, so TG now has `as=0 ps=0` on that side.

## FD level depended on the time step

ngspice's default charge tolerance of 10 fC is far above the charges on a 1 fF sense node. In the cg
bench (first cut, schematic) FD after reset moved between 0.16 and 0.25 V from line to line with the
step, and the conversion gain between 51 and 170 uV/e-. Every simulation now runs with `chgtol=1e-18
trtol=1` (the `[spice]` options of `signoff/column.toml`). That agreed within 1.5% with a 0.2 ns
fixed-step run of the same bench, a variant that is not kept in the project.

## Mirror units copied the wrong current

The kit's models bin on width and finger count. A W = 4 um, nf = 1 unit copied 1.115 uA from a W = 8 um,
nf = 2 reference, and a single W = 32 um device gave 5.85 uA where 8 uA was meant (first cut, schematic).
The deck that gave these currents is not in the project and cannot be rerun. Every current source is now
built from parallel instances of one W = 4 um, L = 1 um unit.

## Lag from the previous line

A lit first line left charge that spilled back into the well and was transferred in the next dark line.
The cg bench's gain fell from 138 to 119 uV/e- (first cut, schematic). Benches now start with a dark
warm-up line.

## Transfer-gate leakage at ff_hot

With TG's low level at 0 V, about 6 to 12 pA leaked from the well into FD through the off transfer gate
at ff_hot, so an early fill lost 60 electrons before TG (cg bench, first cut, schematic). The fill now
ends just before TG, and every step is measured from before the fill. TG's low level has since moved to
VTGL (see the retention note).

## xschem dropped a second port on one net

With `ibias` and `vbp` on the same net, xschem exported only one of the two ports. The column source
joins them through a 1/0.15 um nfet (Mpass) with its gate on VDD, which drops 7 mV at 2 uA.

## OTA tail out of headroom at ss_cold

With a pfet_01v8 input pair at VCM = 0.5 V, the tail node sat at 1.495 V with VDD at 1.62 V, and the tail
source was in triode (first cut, schematic; the run was not recorded). The pair is now pfet_01v8_lvt with
its body on its source, which puts the tail node near 1.0 V.

## OTA models refused long multi-finger nfets

An nfet with nf > 1 and L of 2 to 4 um fell into a model bin with a negative Pclm, which ngspice treats
as fatal. The folding sinks use 2/4 um units with nf = 1.

## OTA gain of 56 to 58 dB at the hot corners

A 0.5 um input pair loaded the folding node and the NMOS cascodes sat close to triode. The pair went to
80/1 um, the NMOS cascodes to 8/1 um, and the folding node was lowered (Mds), which gave about 71 dB in
the loop bench (first cut, schematic). The larger pair cut the crossover at ss_hot to 0.695 MHz, so the
tail went from 10 to 12 units.

## Amplifier too slow in the whole column at ss_hot

With 12 tail units the loop bench crossed over at 0.815 MHz at ss_hot, but with the pixel, hold pair, DAC
and comparator on it the amplifier's own error 2 us after TG was about 1.05 mV in the settle bench (a
time constant near 245 ns against the 220 ns budget, first cut, schematic). The tail went to 16 units and
the folding sinks to 10 a side, which adds 4 uA, and the same bench then read 0.38 mV.

## Loop bench constants

`pi` is not defined inside `.param` expressions, so the loop bench stopped at parse time. It uses a
numeric constant.

## Comparator's NOR latch had an offset

Driven straight from the StrongARM's outputs, a NOR SR latch loaded the two sides differently depending
on the bit it held, which gave 8 to 10 mV of offset (comparator bench, first comparator, schematic).
Inverters that sit in the same state during reset now feed a NAND latch.

## Unequal kickback on the four hold nodes

At first only OUTS had driven DAC plates. During the kickback its DAC capacitors floated on the drivers'
resistance, so OUTS kicked back more than REFS and the trip sat at -6.5 mV (comparator bench, first
comparator, schematic). All four arrays now have identical plate drivers.

## Hold nodes drifted after each comparison

In the first comparator the tail floated after a decision and discharged slowly through the input
devices, which moved OUTR and REFR by 2.5 mV between SHR and the strobe (schematic, the run was not
recorded). A reset nfet then held the tail. The comparator's tails have been always on since its
followers came in (see the note on always-on pairs).

## Comparator decisions wandered in simulation

With ngspice's default charge tolerance the comparator bench tripped at -5.8 mV instead of -0.3 mV and
its decisions were erratic over about +-10 mV (first comparator, schematic). With `chgtol=1e-18 trtol=1`
the trip is -0.29 mV with the trapezoidal method, the same as with Gear and `reltol=1e-4`.

## Slow decision at ss_cold

Inputs of 20/2.5 um took 44 ns to decide at ss_cold in the comparator bench (first comparator,
schematic), because channel formation pulls the internal nodes to -0.65 V and near-threshold inputs
recharge them slowly. Inputs of 50/1 um at the same area, with a larger tail and latch, decided in 14 ns.
The present comparator has other pairs and an lvt latch (see the note on the latch deciding late).

## Hold switches had a dead zone at ss_cold

Transmission gates of 2/4 um reached 87 kohm near 0.9 V at ss_cold (first cut, schematic; the run was not
recorded). Switches of 4/8 um (nfet/pfet) bring the worst case to 50 kohm.

## First LSB too large

A hold capacitor of 52 units gave an LSB of 4.73 mV in the comparator bench at tt (first cut, schematic).
It is now 59 units, which gave 4.48 mV.

## FD leakage moves OUT after settling at ss_hot

At 70 C FD's junctions leak about 0.135 pA, so FD droops by 0.125 mV/us and OUT drifts by about 1 mV/us.
The settle figure, then read from TG + 2 us to TG + 7 us, took up 4.9 mV of that at ss_hot, while the
amplifier's own error was 0.38 mV (settle bench, first cut, schematic). The figure is now the
dark-referenced difference of a lit and a dark line at the same timing, so the common drift cancels. The
last sign-off run read 0.044 mV at ss_hot (extracted core, RST's low rail at 0 V).

## Default gmin drained FD

ngspice's default gmin of 1e-12 S drained FD at about 0.25 mV/us, which showed as a false 10 mV settling
error (settle bench, first cut, schematic). The settle and noise benches set gmin to 1e-15 S. The read
and cg benches followed later (see the note on the read bench's gmin).

## Search logic clock dominated run time

With CLK entering the column through a standard-cell buffer, every clock edge forced about 50 time
points, and a 3 us stretch of the whole column took 67 s (first cut, schematic, the bench was not
recorded). CLK, RST_N, CAL_EN and INJ feed only the search logic, so they now reach it directly, and the
same stretch took 17 s.

## Trim taken before the dark level had settled

The search first calibrated in the second line after enable. The pixel and the biases take two to three
lines to reach their steady dark level, so that line's dark CDS output was 70 mV while later lines sat
near 2 mV (line 2 at 7 mV, line 3 at 3 mV, line 4 at 2 mV). The search found code 29 and the trimmed line
missed its target by 64 mV (trim bench at tt, first cut, schematic). The logic now lets three injection
windows pass after enable and calibrates in the fourth.

## Charge lost through fast row edges

RST and TG were driven straight from standard-cell buffers, whose sub-nanosecond falls split the gates'
channel charge onto FD. The reset feedthrough grew from 133 to 208 mV, FD sat at 0.10 V after reset and
the largest signal took it to 0.044 V, below the V_PIN + 0.1 V that complete transfer needs. The read
bench gave N_out 10% below N for both lit lines (first cut, schematic, with the reference step then taken
over 2 us). Each row line got a row driver (`rowdrv`) with a 0.42/8 um pull-down into about 100 fF, so
RST and TG fell in about 30 ns and FD settled at 0.19 V after reset at tt. TG has since got its own
driver (`tgdrv`), and RST's driver now runs on its own low rail VRSL.

## Read figure biased by the line order

With the reference line (TG idle) just before the first lit line, the read bench gave N_out 8.6% under N
at tt (first cut, schematic). COL drifts by about 0.5 mV/us and the reference step was taken over 2 us,
which put k 4% high. A line without TG also leaves the charge of the previous TG fall in the well for a
whole extra line, so the next lit line transferred about 3% less. The reference line now comes last and
its charge goes in after SHS has held. The short window then chosen for its step turned out to read COL
before it settled (see the note on the gain reference).

## Conversion gain taken against an unsettled dark line

The cg bench's dark line was the second after power-up, while the well still held less than its steady
charge, so the dark step was +0.8 mV instead of about -1 mV and the conversion gain read about 3% high
(first cut, schematic). The bench now runs three settling lines first.

## Column line load missing from the whole-column benches

The read and trim benches first left out the 2 pF that the array puts on COL, which the cg, settle and
loop benches had. It is now in `benches/column_pins.spice`, which every whole-column bench includes.

## Trim search misled by the comparator's common-mode dependence

After auto-zero the amplifier output sits about 35 mV above VCM, so OUTR sat 35 mV above REFR, and the
hold pair's PMOS inputs carried less of the shared tail current than the replica pair's. The trip then
grew with the target. The trim bench (first cut, schematic) missed by about +17 mV at a 60 mV target and
+46 mV at 100 mV, while the comparator bench, with OUTR at VCM, did not see it. A full-size auto-zero
dummy and a tail for each pair brought tt to +6.3 mV, but at 1.62 V (ss_cold, ss_hot) the search still
ran to code 62 or 63 and missed by +85 to +87 mV in the CI run of that change. The comparator now has
source followers with always-on pairs (see the notes that follow), and its bench places OUTR at the
auto-zero levels that the column gives. The last sign-off run put its trips between -2.15 and +2.07 mV
(schematic).

## Co-simulation lost its place in time

At ss_cold the read and trim runs stopped with "time reversal in Icarus Shim VPI" (first cut, schematic).
ngspice had rejected a step just after an event was handed to Icarus, which cannot step back. The
comparator's decision now reaches Icarus on the clock's falling edge through an XSPICE flip-flop, and the
logic's outputs move 5 ns after the clock edge that caused them.

## Estimated wire loads refused by LVS

The first LVS of the drawn core failed because the schematics held ideal capacitors (Cw_fd in the pixel,
cw_inn and cw_out in colamp, and the nine Cw_* of the OTA). The extracted core brings its own wiring, so
the pixel and colamp estimates were removed and the loop bench adds them as bench loads. The OTA keeps
its estimates in `ota.sch`, and the core is matched against `build/lvs/ota.spice` with the Cw_* lines
dropped.

## FD of the first pixel layout

In the first layout the transfer gate and the reset switch were two devices in their own guard rings,
joined by an m1 bar and a 3 um drop to the follower. The core_cg bench (charge onto fd0, column source as
schematic, tt, extracted core, TG from 0 V to VDD) gave C_FD = 1.70 fF against 0.82 fF on the schematic.
Drawn as the two fingers of one device, so that FD is their shared drain, it gave 1.19 fF. The core_cg
bench has since become `benches/core_fd.sp` and the two-device layout is gone from `layout/core.tcl`, so
neither figure can be rerun as it was.

## Amplifier gain lost to the inn route

In the same first layout inn ran on m3 beside out for about 50 um under the capacitor array. The core_cg
bench at tt gave an amplifier gain of 7.04 extracted against 7.75 on the schematic (inn to out 7.5 fF).
With the inn and pixel risers at the left edge and no inn track beside out, it gave 7.56 (inn to out 3.7
fF). The same caveat on rerunning applies as in the note above.

## Extracted pixel: the bench well no longer fills

With the core extracted, the cg bench first gave -28 uV/e- at tt, because the pd wire (1.3 fF to the
vrst, rst and tg lines) took the fill charge that the pinned-well model only stores below its pinning
level. pd is now labelled on the transfer gate's source and has no wire. The rest of the loss was TG's
drawn n+ source (0.13 um2), which kept about a fifth of the charge at each transfer, and the read bench's
charge error was 21.9% at tt. The extracted netlist that the benches simulate now takes that side as the
pinned well (`layout/pinned_pd.py`), and the charge error became 2.2% and cg 130 uV/e- at tt. These
figures are from the extracted core with TG from 0 V to VDD, and the read bench then read its reference
before COL settled.

## Core row with the column source as schematic

A conversion-gain row at COL on the core with the column source as schematic fails in the analog
configuration ("colsrc has no layout yet"), because that configuration takes every row from extracted
blocks only. The core's row is now the conversion gain at FD with both rows unselected
(`benches/core_fd.sp`), and the gain at COL is judged in the column configuration.

## Thin-oxide lvt pfet refused at minimum length

The first TG driver netlist used pfet_01v8_lvt at L = 0.15 um, and ngspice stopped with "could not find a
valid modelname". The kit bins that device from L = 0.35 um, which the driver now uses.

## Pulse count stopped the sweep's transient

A TG source written as a PULSE with a pulse count made the ss_cold sweep stop with "timestep too small"
at the next unrelated edge. That sweep's deck (`doc/pixel_sweep/sweep.sp`) then pulsed TG in every line.
It has since been replaced by `benches/pixel_sweep.sp` (`make pixel-sweep`), which writes TG as a PWL
source.

## Column source margin set by the cascode bias, not by COL

In the ss_cold sweep of the pixel voltage plan (schematic, VTGL at -0.3 V) the output unit's Vds - Vdsat
stayed at 35 mV for every VRST and TG high level, because vbpc leaves the unit only that much at 1.62 V
and 0 C. Each output unit now has two cascode units, which gave the unit 66 mV and the cascode 83 mV at
VRST = 0.30 V in the same sweep. The variants were in `doc/pixel_sweep/colsrc_variants.spice`, which is
no longer in the project, and the present sweep cannot select them, so these points cannot be rerun.

## Long pull-down refused by the model

A 0.42/20 um pull-down for a slower TG fall stopped at BSIM4 parameter checking. The driver keeps 0.42/10
um and sets the slope with its MIM capacitor.

## Well retention read a junction, not the barrier

The retention bench (schematic, VTGL at -0.3 V, gmin 1e-15 S) found the 400 e- well losing 56 to 76 e-
per ms at every corner against the project row's 4. TG's own channel carried 0.02 e- per ms at tt and 11
at ff_hot. The rest was the gate-edge part of TG's well-side junction, which the kit's BSIM4 card keeps
with `as=0 ps=0` and which a filled well, just below the grounded substrate, biases forward. It did not
move with gmin (1e-15 or 1e-18 S), temperature or VTGL, and a V_PIN 50 mV higher (a bench copy not in the
project) only halved it. A pinned well has no n+ at the gate's edge, so the figure is now TG's own drain
current, with the junction's share and the whole count loss printed beside it. The channel part at ff_hot
was 11, 3.5 and 1.1 e- per ms at VTGL of -0.3, -0.35 and -0.4 V, so VTGL is -0.4 V. The last sign-off run
read 1.121 e- per ms at ff_hot (schematic).

## Read bench time

The read bench spends its time on the 20 MHz clock of the search logic, with about 440 time points in
every microsecond of the run. At tt (schematic, VTGL at -0.3 V, reference read before COL settled) a 1 ns
maximum step took 566 CPU seconds over two threads and gave a charge error of 1.82%, and the kept 5 ns
step 177 s and 2.12%. Steps of 10 and 20 ns saved 11% and moved the error 0.2 to 0.3 points further, and
trtol 7 changed nothing. The variants were edits of the tran line of `benches/read.sp` and are not kept.
The clock's edges are what remains, and a bench cannot cut them without dropping the injection windows
after calibration.

## Always-on comparator pairs pulled the hold nodes

The second attempt at the common-mode trip gave each comparator pair an always-on tail and lvt inputs of
7/8 um, with the gates still on the hold nodes. A pair's common source follows the mean of its gates, so
about a tenth of each SHS step on OUTS reached OUTR. The comparator bench (tt, 60 mV target, OUTR at VCM
+ 35 mV, schematic) tripped at +16.7 mV. Each hold node now drives its own lvt source follower, and an
always-on nfet pair with its own mirrored tail takes the follower outputs.

## Comparator pairs left saturation before the latch decided

With the followers in place, the comparator bench at ss_cold (100 mV target, OUTR at VCM + 80 mV,
schematic) tripped at +8.0 mV. During the 30 ns decision xa and xb fell from 1.6 to 0.4 V, because the
latch pulls down only through the 4 uA pair currents, and the pairs ran in triode. Variants of the
comparator with other followers, cascodes and tails (not kept) gave +4.5 to +5.6 mV, and an lvt latch
gave +2.7 mV. The followers are now 28/2 um and the latch is lvt (4/0.15 and 4/0.35 um), which starts to
regenerate while xa and xb are still high and decides in 11 to 14 ns. The bench's 45 cases then lay
between -2.11 and +2.68 mV (schematic, before the comparator's swap switches).

## DAC reach at ff_hot

With the plates resting at mid-scale, the trim bench at ff_hot and a 100 mV target ran to code 63 and
missed by -12.6 mV, because the untrimmed output sat 154 mV below the target and the DAC reached only 31
LSB up (schematic, before the core was drawn). The plates now rest at code 16 while SHS samples, so the
DAC reaches 47 LSB up and 16 down, and the same run landed on code 49 at -3.5 mV.

## Trim bench run time

At tt (schematic, before the core was drawn) a 20 ns print step was no faster and moved the trimmed error
from +0.64 to +1.86 mV. With the step capped at 1 or 2 ns the co-simulated search never started and
ngspice reported no error, so the trim bench has no fixed-step reference. The cause was not found. Both
were edits of `benches/trim.sp` that are not kept. Calibrating after two settling windows cut the run
from 138 to 108 s on one core, but it failed at ss_cold later (see the note on calibration two lines
after power-up).

## Comparator offset over the 20 seeds

The third attempt (lvt followers, always-on nfet pairs with mirrored tails, lvt latch) met dark_trim and
dark_trim_targets at every corner, but its 20 seeds at tt spread from -12.18 mV (seed 5) to +7.9 mV with
a standard deviation of 5.6 mV (trim bench, schematic, before the core was drawn), so dark_trim_seeds
missed by 0.18 mV at seed 5. Seed 5's untrimmed output lay within 1.3 mV of the nominal while its code
was 24 against 27, so the spread is the comparator's own input offset. The followers and their bias units
carry it about equally, and growing one part at a time did not move it in ten seeds of the comparator
bench (variants not kept). The offset was later traced device by device and then cancelled by swapping
the inputs (notes below).

## Calibration taken two lines after power-up at ss_cold

With the search calibrating after two injection windows, the sign-off run missed dark_trim at ss_cold by
+35.6 mV (trim bench, extracted core, before the comparator's swap switches). TG barely opens from its
1.0 V high level at ss and 0 C, so the well's charge settles over several lines, and the held CDS output
read -307, -31 and +0.6 mV in lines 1 to 3 and +4.3 to +5.5 mV from line 4 on. The search again lets
three windows end and calibrates in line 3, which read +6.8 mV at ss_cold.

## Noise bench's FD inductor stopped the transient

The noise bench finds FD's post-reset level with a short transient before `.noise`. With the 2.5e15 H
helper inductor in place, ngspice stopped at about 0.1 ps with "timestep too small". The transient now
runs with 1e9 H, which is open over 1.6 us (FD read 0.1994 V at tt against 0.1987 V in the cg bench,
schematic, before the core was drawn), and `alterparam` sets the full inductance before `.noise`.

## Model's dark level read one line after power-up

The model's dark deck (`benches/model/dark.sp`) first read the held dark level in line 1, which gave
-24.9 mV at tt against -0.45 mV in later lines (extracted core, before the comparator's swap switches).
The well's charge settles over three lines. The deck now reads line 3 and prints the change from line 2
(`dark_last_change_v`), and its lines are cut to 5 us. Its first version also lost the first run's `meas`
results after `reset`, so both readings now come from one transient.

## Latch devices missed by the comparator's role finder

The model finds each comparator device's role from the netlist. Its first latch test mapped every drain
to one gate, so a drain shared by a latch device and a reset switch kept only the switch. The unit test
with a small comparator caught it (latch 0.5 mV against the expected 0.71 mV). The test now looks for a
device whose drain and gate are this device's gate and drain.

## Model trim residual with the comparator as landed

At the model bench's first run (every corner, extracted core, before the swap switches) the worst of the
1,000 trimmed draws was 23.4 to 38.4 mV against the 12 mV limit. The comparator's offset was 6.9 mV sigma
at tt, with 5.3 mV from the followers' bias units, 3.2 mV from the latch and 2.9 mV from the followers,
and the latch part grew to 8.9 mV at ff_hot. The swap switches cancel it, and the last sign-off run put
the worst draw at 2.3 to 3.2 mV (model, from the extracted core). The read noise agreed within 1.1% in
that first run, but the model's amplifier term was then fitted to the noise bench's own run (see the note
on the model fitted to the reference run).

## Comparator offset found device by device

Over 20 seeds at tt the comparator bench put the trip's standard deviation at 5.64 mV (0 mV target, OUTR
at VCM + 35 mV, schematic, before the swap switches). The kit varies only the threshold between devices,
so we found each device's weight in a deck of the comparator and column source on ideal sources. That
deck is not in the project and cannot be rerun. Its sum gave 6.3 mV, with 5.26 mV from the followers'
bias units, 2.91 mV from the followers, and 1.49 and 0.95 mV from the latch's nfets and pfets. The best
of the sizes it compared (H1: lvt followers 200/4 um on three bias units each, pairs 28/4 um, a larger
lvt latch) went into the schematic. Its 20 seeds spread by 1.46 mV in the comparator bench (schematic)
and 2.5 mV in the trim bench (extracted core), but its 800 um2 follower gates carried the latch's
kickback onto the floating hold nodes. At ss_hot with a 60 mV target the search ended on code 15 at -55.4
mV (trim bench, extracted core), and the sizes went back.

## Middle-sized followers with the old pairs

H1 with followers of 106/2.1 um (a quarter of its gate area) and the old 7/8 um pairs missed
comparator_trip at ff_hot at -4.36 mV (comparator bench, 100 mV target, OUTR at VCM + 80 mV, schematic),
and the variant was dropped. That was the fifth attempt on the comparator's offset.

## Kickback held off the hold nodes

H1 came back with a 10 x 10 um MIM capacitor (about 200 fF) from each follower output to ground, so the
latch's kickback moved the output about a tenth as far. Spot checks passed (trim bench at ss_hot +0.92 mV
at a 60 mV target, extracted core). The sign-off run on a clean clone (extracted core) then ended the
trim on code 32 at ss_cold and ff_hot (+19.7 and +17.8 mV), read settling 1.17 mV at ss_cold against 0.13
mV before, and cut the phase margin at ff_hot from 90.4 to 84.5 deg, because the large follower gates
load the hold pair. The comparator went back to its landed sizes. That was the sixth attempt, and it
pointed to an offset-cancelled comparator.

## CI over its CPU aim

The clean-clone CI run before the swap switches took 34 min 47 s and 221 CPU-minutes, against an aim of
about 200. The model bench took about 2.5 minutes a corner, most of it in its dark deck. Running that
deck at reltol 1e-3 halved it but turned the sign of the TG sensitivity, so that variant was not kept.
Later clean-clone runs took 169 CPU-minutes on c8ef6f9 and 231 on 91a1d2c, whose benches are the same.
The machine is shared, so the CPU time of the same work moves with its load. Most of it is the trim
bench's 35 runs, whose length is set by the four lines from power-up to the trimmed read.

## Two-pass search testbench

The first logic testbench for the two-pass search reported its own reference as wrong. Its table of known
answers, a two-dimensional real array initialized inside an automatic task, read back as unknown in
Icarus, and a small copy of that declaration (not in the project) crashed vvp. The table now sits at
module scope. The swap check first asked only for four clocks between a swap edge and the next strobe,
and an RTL copy that left the turn after two clocks passed all 462 cases. The check now asks for the
turn's four clocks and the trial's two, and the same copy fails every case. Neither copy is kept. The
testbench is `verif/cal_sar_tb.sv`, run by the logic bench.

## Model's dark deck still costs more than a third of its old run

The dark deck settles slowly because TG's spill into the well depends on FD's level at TG's fall (361.5,
382.8 and 384.06 e- ahead of lines 1 to 3), and the comparator's idle tail node moves by 39.7 and then
8.8 mV between lines. Hand runs of `benches/model/dark.sp` with other options, steps and line counts
(extracted core, RST's low rail at 0 V) either moved the held level by up to 0.6 mV and the TG weight by
up to a factor of two, or saved little. Those variants are not kept. The deck now runs at trtol 7 with
KLU, which took it from 78 to 46 CPU seconds at tt, and the whole model bench took 89 to 92 CPU seconds
at tt, ss_cold and ff_hot against 128 to 142 before. KLU alone moved the TG weight at tt from -0.0251 to
-0.0298, so that weight is known to about 20%.

## Comparator offset cancelled by swapping its inputs

The seventh attempt keeps every comparator device at its landed size and puts a 0.42/0.5 um transmission
gate between each hold node and each of the two follower gates of its pair. With `swap` high the held
differential arrives turned over while the comparator's own offset keeps its sign. The search runs its
six trials in each state and keeps the rounded mean of the two codes, so the offset cancels. Over the 20
seeds at tt the comparator bench's two trips were nearly opposite, and their mean lay between -0.11 and
0.00 mV (schematic, `make comparator-seeds`, `doc/comparator_seeds.md`). The trim bench's 20 seeds at tt
then lay between -2.32 and +2.11 mV against -13.72 to +8.38 mV before (extracted core, RST's low rail at
0 V), and the model bench put the worst of its 1,000 drawn columns at 2.61 mV against 24.8 mV with the
single search. An operating point of the two off switches at ff and 70 C put their channel current below
1e-18 A. That deck is not in the project and cannot be rerun. The charge shared as the switches turn is
estimated at about 1% of the hold capacitance and was not simulated.

## Comparator bench time

The comparator row runs the comparator bench in 45 cases and the model bench runs it twice at every
corner, which cost about 37 CPU-minutes of the sign-off run. A 2 ns cap on the step, with the 0.5 ns
print step kept, took a run at tt from 33 to 21 CPU seconds and moved its trip by 0.002 mV. In the four
cases nearest the row's limits the trip moved by at most 0.047 mV (schematic). KLU made the bench slower,
so it keeps the default solver.

## Swap taken while the hold nodes recovered from a strobe

In the first two-pass trim runs swap rose 50 ns after the first pass's last strobe. Each strobe pulls
OUTS and OUTR down by 6 to 10 mV through the follower gates, and the nodes take about 100 ns to return,
so the returning charge went to the other node of the pair. The second pass read OUTS - OUTR 4.0 mV lower
than the first at every code, and with the replica pair's 1.5 mV the passes disagreed by about 2.5 mV.
This came from a run of the trim bench at tt with the hold nodes and follower outputs saved (extracted
core, RST's low rail at 0 V). The extra saves are not kept. Swap now rises four clocks after the strobe
falls, and the same run then read the first pass at +17.35 mV and the second at -17.33 mV at code 32. The
logic testbench fails a swap edge less than four clocks after a strobe.

## Search clocks lost in the co-simulation

The same saved run showed the search's strobes 250 ns apart for the first three bits of each pass and 200
ns for the last three. In the short cycles the logic stepped twice on one clock edge, while the bench
clock's periods lay between 48 and 52 ns. No decision changed, and the calibration time varied from 36.41
to 36.96 us over the 20 seeds at tt. The cause inside the co-simulation was not found. The logic
testbench, which runs the RTL alone in Icarus, checks every cycle's timing and passes.

## Column benches' solver

With KLU in place of ngspice's default sparse solver the read bench at tt took 231 instead of 280 CPU
seconds (extracted core, RST's low rail at 0 V, reference read before COL settled), with a charge error
of 0.106 against 0.046%. The trim bench landed at +7.30 against +7.45 mV at ss_cold and -1.46 against
-2.41 mV at tt, both on code 27, so the held level moves by about 1 mV with the solver. Both benches use
KLU. The comparator bench does not, because KLU made it slower.

## Strobe cut short by a doubled clock edge

The sign-off run of the two-pass search missed dark_trim_targets at ff_cold with a 0 mV target, ending on
code 11 at -16.3 mV (trim bench, extracted core, RST's low rail at 0 V). The third strobe of the first
pass was high for less than 10 ns because the logic stepped twice on one clock edge, so the latch kept
its previous answer. The same deck run by hand landed on code 15 with ngspice's own start-up file and on
code 11 with signoff's (`ngbehavior=hsa`), so the doubled edge follows the time steps. The strobe now
lasts two clocks, which leaves it at least 50 ns against a decision time of 11 to 14 ns. The last
sign-off run landed at +1.54 mV there.

## Gain reference read before COL settled

The read bench took its reference line's COL step 0.28 us after the charge ended, while COL was still
1.87 mV short, so k read about 7% low and every electron count was inflated. The reference is now read
about 1.3 and 2.3 us after the injection ends (76.5 and 77.5 us), and k is printed at both instants with
their change (`k_early_uv_per_e`, `k_uv_per_e`, `k_change_pct`). The drift is taken from the 1.5 us
before the injection. On the core before the FD plate at tt (read bench, extracted core) k reads 137.3
and 137.4 uV/e- at the two instants (change 0.06%), and the lit line's true charge error was 6.9%, not
the 0.17% printed before.

## cg bench's reference drifted after a TG pulse

The cg bench's own reference read, moved past the line's TG pulse to read it settled, drifted by 0.87
mV/us in the window before the injection because that window followed a TG pulse. The drift correction
then put the reference 3.4% off between its two instants. TG is now idle in the reference line. At tt on
the core before the FD plate (cg bench, extracted core) the bench then read `cg_ref` 136.9 uV/e-, a
change of 0.03% between the instants and C_FD 1.11 fF.

## Read bench at the default gmin

At ngspice's default gmin of 1e-12 S FD droops by 0.28 mV/us at tt (read bench as it was, extracted
core). The droop cancels when lines of the same FD level are compared but not between lines of different
FD level. The read and cg benches now run at 1e-15 S like the settle, noise, retention, core_fd, sweep
and model decks, and the read bench prints FD's droop in a dark line (`fd_droop_mv_per_us`, 0.06 mV/us at
tt on the core before the plate, extracted). The trim bench still runs at the default. Its figure
compares dark lines of one level, and it has not been run at 1e-15 S. The loop bench is an `.ac` deck
whose 10 Gohm helpers hold FD and inn at a hundred times the default gmin.

## Lit lines give charge back to the well as TG falls

While TG falls, the well side follows the gate about one threshold below it, so a lit line, whose FD sits
lower, leaves more of TG's channel charge in the well, and the next line reads it as lag. The ss_cold
sweep of the pixel voltage plan first showed it (schematic, VTGL at -0.3 V, RST's low rail at 0 V, with
`doc/pixel_sweep/sweep.sp`, which is no longer in the project). A 400 e- line left 28 e- (7%), a fall 2
or 8 times slower changed nothing, and only holding TG near 0.6 V for 1 us after its fall (a bench
source) brought it to 13 e-.

On the core before the FD plate (extracted, C_FD = 1.11 fF) FD rested at 0.155 V, because RST's fall from
VDD pulls FD down 145 mV. A lit line gives back 0.42 e- more per mV of FD's drop at tt and 0.85 at
ss_cold. The pixel sweep (`benches/pixel_sweep.sp`, `make pixel-sweep`, which writes its table into
`doc/pixel_voltages.md`) on the extracted core with a bench capacitor added on FD found at ss_cold:

| C_FD added | lag | charge error |
|---|---|---|
| 0 fF | 8.3% | -9.7% |
| 1 fF | 3.7% | -4.7% |
| 2 fF | 2.3% | -3.1% |
| 3 fF | 1.8% | -2.7% |

Once C_FD was above 2 fF, slowing TG's fall (300 fF or 1 pF more on its row line) and lowering RST's low
rail moved the lag by a few tenths of a percent at most, while the slower fall cost source margin. The
fix is about 2 fF drawn on FD as a metal plate in the core (C_FD about 3.1 fF), with RST's own low rail
VRSL at -0.05 V and TG's driver unchanged.

## Reset switch leakage at ff_hot set the settling miss

The settling figure at ff_hot read 1.19 to 1.20 mV against 1 mV on the extracted core (settle bench,
before the plate, RST's low rail at 0 V), the only miss of the last sign-off run. FD's junctions pull FD
down while the off reset switch leaks from VRST into FD in subthreshold with a gate-source voltage of
minus FD's level. At FD's low rest level of 0.155 V it leaked 3.6 fA into a dark FD and 34 fA into a lit
one, so the two lines drifted apart. The earlier attempts (settle at ff_hot, read at ss_cold and ff_cold,
extracted core) each broke another row:

| attempt | settling at ff_hot | source margin at ss_cold | FD rest / lowest |
|---|---|---|---|
| VRST 0.30 V | 1.19 mV | 56.8 mV | 0.152 / 0.101 V (ss_cold) |
| VRST 0.31 V | 0.94 mV | 49.2 mV | 0.160 / 0.109 V (ss_cold) |
| VRST 0.32 V | 0.75 mV | 41.6 mV | 0.168 / 0.118 V (ss_cold) |
| RST low at VTGL, VRST 0.30 V | 0.61 mV | 64.8 mV | 0.088 / 0.031 V (ff_cold) |
| RST low at VTGL, VRST 0.34 V | 0.26 mV | 49.9 mV | 0.120 / 0.062 V (ff_cold) |

RST now has its own low rail, VRSL at -0.05 V, sized from the leak rather than pushed as far down as
VTGL. With the larger C_FD of the note above FD rests at about 0.24 V. In the pixel sweep the settling
indicator at ff_hot (400 e- line) fell from 0.45 mV (nothing added on FD, VRSL at -0.05 V) to 0.003 mV (2
fF added).

## Model fitted to the reference run

The amplifier's noise densities were back-solved from the noise bench's own OUT spectrum, so the
model-to-estimate row could not catch even a x4 front-end error, and the total still agreed within 1 to
2% (model bench, extracted core). Every model input now comes from a deck of its own block
(`benches/model/front_end.sp`, `amplifier.sp` and `hold.sp`), with T_CDS from the line timing. The
amplifier block's density needed a pole of its own, because its column-source part passes COL's pole as
well as the loop's. A x4 front-end density now moves the model by 38% at tt (model), and the model agreed
with the estimate within 0.8% at every corner on the core before the plate (model bench, extracted core).

## Search never started at one mismatch seed

In the first sign-off run with the FD plate, seed 20 of the trim bench at tt ended without CAL_DONE and
with the plates at their rest code (extracted core). The logic's inputs came through ADC bridges with an
unknown band between 0.4 and 0.6 VDD, and INJ rises on the same 50 ns grid as the clock. At that seed
the clock edge fell inside INJ's unknown step, so the synchronizer took an X, the search's edge detector
saw X and then 1 instead of 0 and then 1, and ARM missed the window, and every window after it. The same
band explains the doubled clock edges of the note on the strobe: Verilog counts 0 to X and X to 1 as two
rising edges. The bridges now switch at one threshold, VDD/2, as a CMOS input does, and seed 20 then
calibrated in 37.7 us to +1.3 mV (the same run.sp rerun by hand with signoff's start-up file). The
two-clock strobe stays as margin.

Reruns by hand must use signoff's start-up file (HOME set to the run's `spice` folder, which holds its
`.spiceinit` with `ngbehavior=hsa`). Without it the same run.sp gave a different operating point at
t = 0 and a trim that completed, which looked at first like a race in the co-simulation.

## Noise bench stopped at ss_hot

With RST driven from VRSL through the thick-oxide driver, the noise bench's 1.6 us transient for FD's
post-reset level stopped at ss_hot on RST's fall ("Timestep too small" at 1.005 us), and the model bench,
which runs the same deck, stopped with it. A step of at most 1 ns (`tran 1n 1.6u`) runs through and
gives FD at 0.2473 V there. Gear integration also ran through (0.2476 V). The model's front-end deck
has the same transient and got the same step.

## Pin ranges first stated too wide

The first pin range runs (`make pin-ranges`, extracted core) missed at three of the ends first chosen.
VRST at 0.32 V left the column source 46 mV at ss_cold and a lag of 3.0%, and VTGH at 0.95 V gave a lag
of 4.4% and a charge error of 5.5% there. With the retention bench filled to the full well of 1,160 e-
instead of 400 e-, VTGL at -0.35 V let 8.6 e- per ms through the off TG at ff_hot and -0.37 V 5.5 e- per
ms (retention bench, schematic pixel). The ranges are now 0.28 to 0.31 V for VRST, 0.98 to 1.10 V for
VTGH and -0.45 to -0.39 V for VTGL, and the runs past the VRST and VTGH ends stay in `doc/pin_ranges.md`.

## CMS strobes gated inside the hold block

The first CMS hold block made each unit's strobe itself, from SHR or SHS, four sample lines and the CMS
pin, with an o21ai gate and an inverter a unit. The logic added about 70 transistors to a block that had
20, and the first 12 us of a trim run took 157 s against 80 s before the mode (one ngspice run at tt,
extracted core). The line timing now drives the eight unit strobes itself, as it drives every other
phase, and the hold block keeps one inverter a strobe for the switches' complements. The same 12 us then
took 82 s, and a whole trim run 537 s against 408 s before the mode.

## Unit 1 too light

Unit 1 of each bank is the joined node, so it was given 8 hold units, the comparator, the next stage and
the wiring being taken as about 11 units. The bank-weight bench gave it 0.237 of the bank against 0.254
for the others (spread 5.4 %, tt), so that load is nearer 8 units. With 10 hold units on unit 1 and 16,
16 and 17 on the others the spread is 1.8 % at tt and at most 4.2 % over the corners (ff_cold).

## The join's tail

The first CMS read took the held output 60 ns after the banks joined, and the output still moved by
0.46 mV in the 40 ns before that instant (bank-weight bench, tt). Banks that sampled different levels
equalize through the minimum join switches with a tail of some 10 ns. The held output is now read
100 ns after the join and checked 30 ns later, where it moves by about 1 uV, and INJ starts 20 ns after
the check.

## Noise bench stopped at ss_hot again

With the sample banks in place the noise bench's 1.6 us transient stopped again at ss_hot ("Timestep too
small" at 1.0 us, on the core's auto-zero inverter), which stopped the model bench too. A step limit of
0.5 ns ran through at all five corners, and the estimates moved by at most 0.4 % against the run before
the banks, so the CI run on 4d0ae20 used it. There the model bench under the planted fault dac_msb_swap
stopped the same way at ss_hot (on the reset switch's source this time), so the fault could not be judged
and `signoff/column.toml` ended in SIGNOFF FAIL although every row was met. On that deck, a limit of
1 ns, 0.1 ns or a 2 ns print step without a limit failed, and 0.25 ns, 0.5 ns with trtol = 7, and Gear
with 0.5 ns ran through, while Gear with 0.25 ns failed. A limit of 0.25 ns ran through on the five
corners and on the fault's deck, with FD's post-reset level within 0.05 mV of every other setting that
ran, so the noise bench and the model's front-end deck now use it. The model bench at ss_hot then ran
through on the fault's copy (model_trim 62.3 mV, caught) and on the design (1.79 mV, CMS ratio 0.746). A retry inside the deck was tried
first and dropped, because signoff voids any run in which ngspice reports an error.

## CMS noise at ss_hot with samples 0.25 us apart

With the reset samples at 1.625 to 2.375 us and the signal samples at 4.5 to 5.25 us, 0.25 us apart on
both sides, the CMS estimate was 0.700 of the CDS one at tt, 0.728 at ss_cold, 0.667 at ff_cold and
0.707 at ff_hot, but 0.766 at ss_hot (2.438 against 3.181 e-), against the project's 0.75 (model bench
at each corner, extracted core, first attempt). At ss_hot the closed-loop pole is lowest, so the samples
correlate most, and FD's leakage shot noise over the longer interval is 0.98 e- of the 2.44. The model
followed the estimate within 1.1 % at every corner. The windows were then widened as far as the line
allows: the reset samples run from 1.6 us, where the auto-zero has settled, to 2.4 us, the CDS instant,
and the signal samples from 4.5 to 5.5 us, which still leaves INJ 4.13 us, enough for the next stage and
for the search's 4.06 us. The same ss_hot spectrum then gives 0.746.

## Auto-zero loop at 38 to 44 deg of phase margin

The loop bench measured only the amplification loop (90.6 to 92.7 deg). With AZ and RST high and every
hold switch open, the same probe gave 41.97 deg at tt with a crossover at 33.0 MHz (schematic, loop bench
before the fix), 38.4 deg at ff_cold and 44.4 deg at ss_hot. The OTA is compensated by its output load:
in amplification OUT carries the 1.24 pF hold node at a feedback factor of about 1/9, while in auto-zero
it carries about 1 pF of Cin and wiring at unity feedback, and the crossover reaches the folding poles.
Attempts on that case at tt (schematic): the AZ switch widened from 0.84 to 2 and 4 um gave 42.6 and
43.1 deg, so its RC is not the cause; the folding sinks scaled by 1.4 and 1.8 with the PMOS loads by
1.5 and 2.5 gave 54.7 and 55.9 deg, with 8 and 13 dB less DC gain; a fixed load on OUT in auto-zero gave
60.6, 69.6 and 77.5 deg for 0.5, 1 and 2 pF. A 10 x 10 um pfet_01v8 gate capacitor switched onto OUT by AZ
gave 66.6 to 68.0 deg (tt, ff_cold, ss_hot); its threshold near 1 V leaves it little inversion at
1.62 V. The fix is an lvt pfet gate capacitor of 144 um2 (1.09 pF at tt) behind a 1 um switch on AZ, in
the colamp and the drawn core: 74.7 to 77.2 deg at the five corners and 75.3 to 77.4 at the four
crossings (schematic), with the amplification loop unchanged. On the extracted core the closed-loop
estimate (`loop_core`) gives 69.3 to 72.5 deg; on the schematic it reads 3.2 to 4.3 deg above the probe.
A 5 mV step on the OTA's VCM in auto-zero overshoots by 1.4 % on the extracted core at tt (a transient
run by hand on the `loop_core` deck).

## Noise bench stopped at ss_hot with the auto-zero load

With the auto-zero load drawn, the model bench stopped at ss_hot again: the noise deck's 1.6 us
transient ended with a step too small at the end of RST's fall (1.005 us, on the AZ inverter's output),
under the 0.25 ns step limit that had run through before. On that deck a limit of 0.2 ns failed too,
while 0.1 and 0.3 ns, Gear and trtol = 7 ran through, and itl4 = 30 or 100 did not help: the stop follows
the column's trtol = 1, not a step limit. That transient only sets FD's post-reset level for the
operating point, and the settings that ran agree within 30 uV, so the noise deck and the model's
front-end deck now run at ngspice's default trtol = 7. The model and noise benches then ran through at
the five corners, and the model bench on a copy with the planted fault dac_msb_swap ran through at
ss_hot and caught it (model_trim 62.3 mV).

## Calibration past 40 us at one phase of CAL_EN in CMS timing

The search counted the INJ windows that ended after the synchronised CAL_EN. A CAL_EN that reached the
logic one clock too late for a window's end waited for three more ends and then the next rise: four lines
less the window, plus the search. INJ lasts 4.13 us in CMS timing against 5.2 us in CDS timing, so the
logic bench's sweep of CAL_EN's phase gave at most 39.9975 us in CMS timing and 38.8975 us in CDS timing
(search logic alone), and the whole column in CMS mode at tt, with CAL_EN 9.755 us into a line, 40.0026 us
(trim bench, extracted core). The trim benches raised CAL_EN 1 us into a line (37.66 and 38.76 us) and the
logic bench kept its enables 250 ns clear of a window's end, so neither saw it. The fix lets a window whose
end reached the logic at most 20 clocks before CAL_EN did count as the first of the three, which takes
1 us off the longest wait: 38.9475 us in CMS timing and 37.8475 us in CDS timing (logic bench), and
38.95 us in the whole column with CAL_EN at the new worst phase, 10.805 us into the run (trim bench,
extracted core, tt). No window ends before CAL_EN at power-up, so the benches' calibration at 1 us runs as
before (38.7576 us and +1.45 mV in CMS mode at tt, sign-off run on 884d9f6).

## Calibration near 40 us when RST_N rises with CAL_EN

The search counted a window whose end reached the logic at most 20 clocks before CAL_EN as the first of
the three settling windows, from a record of ends that the synchronisers, inj_last and the since-end
counter kept. RST_N reset all of them, so when RST_N rose with CAL_EN, as the datasheet's power-up allows,
that record was empty: an end just before CAL_EN, or one 40 ns after it that the synchroniser never saw
open, did not count, and the search waited for three more ends. The logic bench released RST_N before it
moved the line and the trim bench raised RST_N at 1 us, so neither ran this sequence at the phase that
shows it. With the phase sweep run again with RST_N rising with CAL_EN (logic bench on afc25df), the
longest time to done was 39.9975 us in CMS timing and 38.8975 us in CDS timing, with 4,200 check failures
where the search came a line later than the count allows, and the trim bench in CMS mode with RST_N and
CAL_EN at 9.76 us took 39.998 us, the search in line 4, 2 ns inside the limit (signoff sim of the trim
bench on afc25df, extracted core, tt). Keeping the line's record out of reset was not taken, because it
needs CLK and INJ seen before RST_N rises, which the power-up sequence does not give. The fix counts
forward from CAL_EN: a line lasts 200 clocks, so a first end 180 clocks or more after CAL_EN follows one
that ended at most 20 clocks before it, and counts for that window too. Both sweeps then give 37.8475 us
in CDS timing and 38.9475 us in CMS timing with no failure, and the trim case at 9.76 us 29.998 us with
the search in line 3 and +1.48 mV at the 60 mV target (extracted core, tt, sign-off run on 84cafdd), and
the flow's slack went from +0.121 to +0.162 ns. The count takes the line timing as running, so at power-up
CAL_EN rises at least 1 us into the first line.
