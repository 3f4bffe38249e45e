# Start-up trim over the mismatch seeds

The trim search sets the 6-bit DAC on OUTS so that the dark CDS output lands on the target. Its row for
mismatch, `dark_trim_seeds`, runs the 20 seeds at tt with a 60 mV target. The two seeds with the highest
and the lowest untrimmed dark output are also trimmed at targets of 0 and 100 mV by `make trim-seeds`,
which CI does not run. Every figure here comes from the extracted core with the FD plate and the other
blocks as schematic.

## The 20 seeds at a 60 mV target

These are from `signoff run signoff/column.toml` on commit b4e8ced. The untrimmed output
(`dark_untrimmed_mv`, the held CDS of the calibration line minus the target) lies between -60.1 and
-58.6 mV. The trimmed error (`dark_err_mv`) is below.

| seed | untrimmed | code | trimmed error |
|---|---|---|---|
| 1 | -58.8 mV | 29 | -0.3 mV |
| 2 | -60.0 mV | 29 | +1.0 mV |
| 3 | -59.0 mV | 29 | +0.0 mV |
| 4 | -59.9 mV | 29 | +1.4 mV |
| 5 | -58.9 mV | 28 | -2.2 mV |
| 6 | -59.4 mV | 29 | -0.0 mV |
| 7 | -60.0 mV | 29 | -0.9 mV |
| 8 | -60.0 mV | 29 | +1.5 mV |
| 9 | -59.1 mV | 29 | -0.3 mV |
| 10 | -59.2 mV | 29 | -0.1 mV |
| 11 | -58.7 mV | 29 | +0.3 mV |
| 12 | -59.3 mV | 29 | +1.9 mV |
| 13 | -60.1 mV | 29 | +1.3 mV |
| 14 | -58.9 mV | 29 | +0.3 mV |
| 15 | -59.8 mV | 29 | -0.9 mV |
| 16 | -59.3 mV | 29 | -0.3 mV |
| 17 | -58.6 mV | 29 | +0.1 mV |
| 18 | -59.5 mV | 29 | -0.9 mV |
| 19 | -60.0 mV | 29 | -1.0 mV |
| 20 | -59.8 mV | 29 | +1.3 mV |

Every seed ends on code 28 or 29 and within 2.3 mV of the target. The comparator's own offset, 5.6 mV
sigma over 20 seeds of the comparator bench (`doc/comparator_seeds.md`), moves the two passes of the
search in opposite directions and drops out of the averaged code, so what is left is the rounding to half
an LSB (2.4 mV) and the change of the dark level from the calibration line to the next.

## Extreme seeds at 0 and 100 mV

Seed 13 has the lowest untrimmed output and seed 17 the highest. `signoff sim` runs seeds 1 to N, so the
target ran seeds 1 to 17 (`make trim-seeds TRIM_SEEDS_UP_TO=17 TRIM_SEEDS_JOBS=3`) on the same circuits,
benches and logic as commit b4e8ced.

| seed | trimmed error at 0 mV | trimmed error at 100 mV |
|---|---|---|
| 1 | +1.1 mV | +0.9 mV |
| 2 | -0.2 mV | +1.9 mV |
| 3 | +0.8 mV | +0.5 mV |
| 4 | +0.1 mV | +2.2 mV |
| 5 | -1.4 mV | -1.4 mV |
| 6 | +0.3 mV | -1.6 mV |
| 7 | -0.0 mV | -0.1 mV |
| 8 | +0.3 mV | -2.2 mV |
| 9 | +0.8 mV | +0.5 mV |
| 10 | +1.0 mV | +0.9 mV |
| 11 | +1.3 mV | +1.0 mV |
| 12 | +0.7 mV | +2.8 mV |
| 13 | +0.2 mV | +1.9 mV |
| 14 | +1.4 mV | +0.8 mV |
| 15 | +0.2 mV | -0.0 mV |
| 16 | +0.7 mV | +0.4 mV |
| 17 | +0.7 mV | +0.7 mV |

Both extreme seeds land within 2 mV at both targets (seed 13: +0.2 and +1.9 mV, seed 17: +0.7 and
+0.7 mV), and every seed run lies between -2.2 and +2.8 mV.
