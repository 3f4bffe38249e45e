# Core layout

The core (`cells/core.spice`: two pixels and the column amplifier `colamp`) is drawn by one Magic script,
`layout/core.tcl`. Every transistor and MIM unit is a cell from the PDK's own Magic generators
(`magic::gencell_makecell sky130::...`), and every wire is a box painted by the script. The standard
cells (the auto-zero inverter and its tap) are the PDK's. `make layout` writes `build/gds/core.gds`, and
`make plot` renders `doc/core_layout.png` from it with KLayout.

![core layout](core_layout.png)

## Floorplan

From the bottom up the core holds the two pixels, the two rows of folding sinks, the row of folding
cascodes with the bias diodes and the auto-zero switch, the input pair, the PMOS cascode row, the PMOS
tail and load row, and the 5 x 5 MIM array on top. Each row of transistors has its gates on the bottom
and its sources and drains on the top. Gates reach a channel of m3 tracks below the row and sources and
drains a channel above it, each through its own m2 stub. Every track ends on one m2 riser for its net.
The risers of the pixel lines, col and inn stand at the left edge, next to the pixels and the array, and
all others at the right edge. Wells and substrate are tied through each device's guard ring, and the
rings of a row share one m1 rail.

The core is about 72 x 131 um (signoff counts 9,430 um2), far wider than the 20 um column pitch that the plan
budgets. The generic channels cost most of it. A pitch-matched core needs the pixels and the amplifier
drawn apart, which this script does not attempt.

## Pixel

The transfer gate and the reset switch are the two fingers of one nfet_01v8, so FD is their shared
drain, and one m1 drop of about 1.5 um takes it to the follower's gate. The follower sits in its own
n-well, whose ring is tied to its source and to col in m1. The photodiode is the bench's, so `pd` is
labelled on the transfer gate's source and gets no wire. Both pixels are drawn by the same procedure and
differ only in their position and net names.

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
and drops the wire capacitors on pd. With Magic's netlist unchanged the read bench loses about a fifth of
the charge at each transfer (charge error 21.9 % at tt), and with the pinned side 2.1 %.

## Sign-off

`signoff/core.toml` (kind analog) holds the DRC and LVS of the drawn core and one row on the core
alone, the conversion gain at FD (`benches/core_fd.sp`). The column source is not drawn, and the analog
configuration refuses a row whose bench holds a block without layout, so this bench biases nothing. Both
rows stay unselected, the amplifier is unpowered, the line is held at 1.05 V, and 200 electrons are put
straight onto fd0. The column's own benches (`signoff/column.toml`) simulate the extracted core through
its `layout` and `extracted` keys, with the other blocks as schematic.

| figure | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| FD conversion gain, row unselected (`core_fd.fd_gain_uv_per_e`, at least 25 uV/e-) | 90.8 | 90.8 | | 91.6 | `signoff run signoff/core.toml` |
| conversion gain at COL (`cg.cg_uv_per_e`, uV/e-) | 129.5 | | | 134.5 | `signoff sim signoff/column.toml cg` |
| same, charge put onto FD (`cg.cg_ref_uv_per_e`, uV/e-) | 134.4 | | | 136.9 | same runs |
| C_FD (`cg.cfd_ff`, fF) | 1.12 | | | 1.08 | same runs |
| charge error of the read (`read.charge_err_pct`, at most 5 %) | 2.1 | 2.9 | | 0.8 | `signoff sim signoff/column.toml read` |
| settling error (`settle.settle_mv`, at most 1 mV) | | | 2.78 | | `signoff sim signoff/column.toml settle` |

All figures are from the extracted core (`core_pinned.spice`), with the other blocks as schematic. The
read at ss_cold and ff_hot ran on the layout just before the tracks went to their least pitch, and every
other figure on the current one. The settling row misses at ss_hot on the schematic too (6.7 mV in the
same kind of run).

The planted layout fault (`tests/faults/cin_row_open.patch`) stops the Cin bottom-plate bridges one row
short, which leaves three Cin units off col, and LVS reports it.

## Known gaps

- The OTA schematic still carries its estimated wire loads (`Cw_*`), which LVS refuses as ideal
  elements. The core is matched against `build/lvs/ota.spice`, the OTA netlist without them.
- The noise bench groups its contributors by device path, so on the extracted core every core device
  falls into one group (`contributor_core_e`). The finer split of the core comes from a schematic run.
