# Core layout

The core (`cells/core.spice`: two pixels and the column amplifier `colamp`) is drawn by one Magic script,
`layout/core.tcl`. Every transistor and MIM unit is a cell from the PDK's own Magic generators
(`magic::gencell_makecell sky130::...`), and every wire is a box painted by the script. The standard
cells (the auto-zero inverter and its tap) are the PDK's. `make layout` writes `build/gds/core.gds`, and
`make plot` renders `build/core_layout.png` from it with KLayout (`layout/plot.py`), with each block
outlined and named. `make plots` copies that picture to `doc/core_layout.png`.

![core layout](core_layout.png)

## Floorplan

From the bottom up the core holds the two pixels, the two rows of folding sinks, the row of folding
cascodes with the bias diodes, the auto-zero switch and the auto-zero load's switch, the input pair, the
PMOS cascode row, the PMOS tail and load row, the auto-zero load (one lvt pfet of 9 fingers of 4 x 4 um
on vdd, whose gate is the capacitor), and the 5 x 5 MIM array on top. Each row of transistors has its gates on the bottom
and its sources and drains on the top. Gates reach a channel of m3 tracks below the row and sources and
drains a channel above it, each through its own m2 stub. Every track ends on one m2 riser for its net.
The risers of the pixel lines, col and inn stand at the left edge, next to the pixels and the array, and
all others at the right edge. Wells and substrate are tied through each device's guard ring, and the
rings of a row share one m1 rail.

The core is about 73 x 140 um, and `signoff run signoff/core.toml` counts 10,171 um2 (`core.area_um2`,
from the layout); the auto-zero load's row adds about 740 um2. The FD plates sit inside the pixels'
outline. The core is far wider than the 20 um column pitch that the plan budgets. The generic channels cost
most of it. A pitch-matched core needs the pixels and the amplifier drawn apart, which this script does
not attempt.

## Pixel

The transfer gate and the reset switch are the two fingers of one nfet_01v8, so FD is their shared
drain, and one m1 drop of about 1.5 um takes it to the follower's gate. The follower sits in its own
n-well, whose ring is tied to its source and to col in m1. The photodiode is the bench's, so `pd` is
labelled on the transfer gate's source and gets no wire. Both pixels are drawn by the same procedure and
differ only in their position and net names.

### FD plate

FD's capacitance is set on purpose by a metal capacitor to vss beside the pair, above the row select.
It is a square plate of FD on m2, between vss plates on m1 and m3 that reach 0.35 um past it on every
side. The m1 plate lands on the row select's ring, and the m3 plate comes down to a via2 on the vss
stub. An m2 link joins the FD plate to the drop, halfway between the follower and the pair. The vss
plates also keep FD away from anything that later crosses the plate.

The added capacitance is the one variable `fd_plate_ff` at the top of `layout/core.tcl` (2.0 fF), and
the script solves the plate's side a from

    C = 213.5 aF/um2 x a^2 + 98.5 aF/um x 4a + 200 aF

The three terms (the plate's area, its edge, and the link with its via) were fitted to Magic's
extraction of sides from 0.6 to 3.1 um, and the fit is within 7 aF of each. The area term is close to
the sum of Magic's own m1-m2 and m2-m3 overlap figures (220 aF/um2). The "added" capacitance is FD's
extracted wire capacitance minus that of the same layout without the plate, its link and the vss plates
(0.645 fF on fd0). The side must be at least 0.3 um and the vss plates must stay inside the 6 um pixel,
so the script accepts about 0.34 to 3.47 fF and stops with an error outside that range.

| `fd_plate_ff` (fF) | side (um) | added on fd0, extracted (fF) |
|---|---|---|
| 0.5 | 0.58 | 0.501 |
| 1.0 | 1.22 | 0.999 |
| 1.9 | 2.05 | 1.906 |
| 2.0 | 2.12 | 1.998 |
| 2.5 | 2.49 | 2.512 |
| 3.0 | 2.81 | 2.993 |
| 3.3 | 3.00 | 3.302 |

Each row is `make extracted` with the variable changed, and each of those layouts passed the DRC and LVS
of `signoff run signoff/core.toml --only drc,lvs`. The schematic carries the same value as `Cfd_plate`
(`cells/pixel.sch`, 2.0 fF from fd to vss), so the schematic runs of the column see it too. LVS refuses
ideal elements, so `make layout` writes `build/lvs/pixel.spice`, the pixel netlist without its ideal
capacitors, and `signoff/core.toml` matches the core against that.

### FD's neighbours

The edges of TG, RST and the follower's drain couple into FD, so FD's own wire keeps clear of them. The
transfer gate's m2 stub steps 0.4 um to the left before it drops to its track. It used to run 0.16 um
from the FD drop for about 2 um. The reset gate's m1 now keeps to the right of FD's contact instead of
covering it. The link and the plate stay about 0.5 um or more from TG, RST and the drain. What is still
at 0.15 to 0.2 um lies inside the device cells: the pair's two gate contacts beside FD's contact, and
the follower's drain contact beside its gate contact.

| coupling of fd0 (fF) | before the plate | with the 2.0 fF plate |
|---|---|---|
| to tg0 | 0.100 | 0.110 |
| to rst0 | 0.053 | 0.041 |
| to the follower's drain | 0.014 | 0.023 |
| to vrst | 0.079 | 0.119 |
| to col | 0.221 | 0.252 |
| to vss | 0.227 | 2.084 |
| FD's wire, total | 0.696 | 2.643 |

Both columns are Magic's extraction of the core (`make extracted`, `build/extracted/core_pinned.spice`).
Magic counts fringe out to 8 um, so the plate and its link add about 0.045 fF towards TG although no TG
shape is within 0.5 um of them, while moving the stub took 0.035 fF off. As a share of C_FD the coupling
to TG drops from 5.7 % to 3.1 %, and to RST from 3.0 % to 1.1 % (C_FD of the `core_fd` bench at tt,
1.77 and 3.59 fF).

## Column amplifier

| group | arrangement |
|---|---|
| Cin, Cf | 5 x 5 units, Cf in the centre, the eight Cin units around it, sixteen dummies in the outer ring with both plates on vss |
| input pair | 8 units of 2 fingers (W 10 um), A B B A B A A B in one well tied to tail |
| PMOS loads and their cascodes | A B B A, between the two halves of the tail and its cascode |
| folding sinks | 20 fingers of L 4 um over two rows, drains A B A B A above B A B A B, so both share one centroid |
| folding cascodes | 2 fingers of W 4 um each, A B B A |
| bias diodes | side by side |
| auto-zero switch and dummy | next to the folding cascodes, with the inverter that drives the dummy |

The array's bottom plates join on m3 within each ring (col for Cin, vss for the dummies), and Cf's
bottom plate leaves through a via2 beside its top-plate contact. The top plates of the inner 3 x 3 units
(inn) join on m4 in the gaps between rows. Units of different bottom nets are 1.2 um apart, because the
MIM rule keeps other m3 1.34 um away from a cap.

## Extracted netlist

`make extracted` runs `signoff extract` on the core and writes `build/extracted/core_pinned.spice`,
which both configurations simulate (their `extracted` key). It is Magic's netlist with one change,
made by `layout/pinned_pd.py`. The bench photodiode is a pinned well, which holds no charge above its
pinning level, and the pixel schematic gives the transfer gate no source junction for that reason. In
the layout that side is a contacted n+ stripe, so Magic gives it a junction of 0.13 um2 and about
0.18 fF of wire. Both would keep charge that the well gives up, so the script sets that junction to zero
and drops the wire capacitors on pd. On the layout before the FD plates, Magic's netlist unchanged lost
about a fifth of the charge at each transfer in the read bench (charge error 21.9 % at tt), and the
pinned side 2.1 % (both with the reference read before COL settled). With the plates and the settled reference the pinned side gives 3.4 % (table below).

## Sign-off

`signoff/core.toml` (kind analog) holds the DRC and LVS of the drawn core and one row on the core
alone, the conversion gain at FD (`benches/core_fd.sp`). The column source is not drawn, and the analog
configuration refuses a row whose bench holds a block without layout, so this bench biases nothing. Both
rows stay unselected, the amplifier is unpowered, the line is held at 1.05 V, and 200 electrons are put
straight onto fd0. The column's own benches (`signoff/column.toml`) simulate the extracted core through
its `layout` and `extracted` keys, with the other blocks as schematic.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| FD conversion gain, row unselected (`core_fd.fd_gain_uv_per_e`, at least 25 uV/e-) | 43.5 | 43.7 | | | 43.6 | `signoff run signoff/core.toml` |
| C_FD, row unselected (`core_fd.cfd_ff`, fF) | 3.68 | 3.67 | | | 3.68 | same run |
| conversion gain at COL (`cg.cg_uv_per_e`, uV/e-) | 49.2 | 49.4 | 48.9 | 49.9 | 49.4 | `signoff run signoff/column.toml` |
| same, charge put onto FD (`cg.cg_ref_uv_per_e`, uV/e-) | 50.8 | 50.8 | 50.6 | 50.8 | 50.5 | same run |
| C_FD, row selected (`cg.cfd_ff`, fF) | 3.01 | 3.04 | 3.05 | 2.96 | 2.97 | same run |
| charge error of the read (`read.charge_err_pct`, at most 5 %) | 3.4 | 3.8 | 4.5 | 3.0 | 3.2 | same run |
| lag into the next dark line (`read.lag_pct`, at most 3 %) | 2.0 | 2.5 | 2.3 | 1.7 | 1.5 | same run |
| settling error (`settle.settle_mv`, at most 1 mV) | 0.009 | 0.063 | 0.066 | 0.001 | 0.009 | same run |

All figures are from the extracted core with 2.0 fF plates (`core_pinned.spice`), with the other blocks
as schematic. The column run is `signoff run signoff/column.toml` on commit b4e8ced. signoff
labels the column rows "on the schematic", but the run folders' `cells.spice` hold the extracted core.
Each C_FD is q divided by the gain at FD. With the row selected the follower bootstraps part of its
gate, so C_FD is lower there.

Before the plates, `core_fd` at tt gave 90.5 uV/e- (C_FD 1.77 fF), and the column benches gave
129.5 uV/e- at COL and a C_FD of 1.12 fF with the row selected. The larger FD trades conversion gain for
lag and drift. The lag at tt fell from 4.6 % to 2.0 % (read bench with the settled reference), and the
settling error at ff_hot, which the reset switch's leak into FD set, from 1.20 mV to 0.009 mV.

The planted layout fault (`tests/faults/cin_row_open.patch`) stops the Cin bottom-plate bridges one row
short, which leaves three Cin units off col, and LVS reports it.

## Known gaps

- The OTA schematic still carries its estimated wire loads (`Cw_*`), which LVS refuses as ideal
  elements. `make layout` writes `build/lvs/ota.spice` and `build/lvs/pixel.spice`, the schematic
  netlists without their ideal capacitors, and the core is matched against those.
- The noise bench groups its contributors by device path, so on the extracted core every core device
  falls into one group (`contributor_core_e`). The finer split of the core comes from a schematic run.
