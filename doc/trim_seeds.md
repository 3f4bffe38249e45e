# Start-up trim over the mismatch seeds

The trim search sets the 6-bit DAC on OUTS so that the dark CDS output lands on the target. Its row for
mismatch, `dark_trim_seeds`, runs the 20 seeds at tt with a 60 mV target. The two seeds with the highest
and the lowest untrimmed dark output are also trimmed at targets of 0 and 100 mV by `make trim-seeds`,
which CI does not run. Every figure here comes from the extracted core with the other blocks as
schematic.

## The 20 seeds at a 60 mV target

These are from the sign-off run that `.ci/run` made on a clean clone of commit c8ef6f9. The untrimmed
output (`dark_untrimmed_mv`, the held CDS of the calibration line minus the target) lies between -56.2 and
-53.0 mV. The trimmed error (`dark_err_mv`) is below.

| seed | untrimmed | code | trimmed error |
|---|---|---|---|
| 1 | -54.7 mV | 28 | +1.8 mV |
| 2 | -53.9 mV | 27 | -2.1 mV |
| 3 | -54.3 mV | 27 | -2.7 mV |
| 4 | -55.8 mV | 28 | -0.5 mV |
| 5 | -55.1 mV | 28 | +0.9 mV |
| 6 | -55.3 mV | 28 | +1.7 mV |
| 7 | -55.5 mV | 28 | -1.4 mV |
| 8 | -55.5 mV | 28 | +1.5 mV |
| 9 | -53.0 mV | 28 | +2.1 mV |
| 10 | -54.8 mV | 28 | +2.1 mV |
| 11 | -55.3 mV | 28 | -1.0 mV |
| 12 | -54.1 mV | 28 | +0.1 mV |
| 13 | -55.1 mV | 28 | -0.4 mV |
| 14 | -56.2 mV | 28 | -0.7 mV |
| 15 | -53.5 mV | 27 | -1.3 mV |
| 16 | -55.6 mV | 28 | -1.1 mV |
| 17 | -53.5 mV | 28 | +0.0 mV |
| 18 | -53.8 mV | 28 | +0.1 mV |
| 19 | -54.0 mV | 27 | -2.1 mV |
| 20 | -55.7 mV | 28 | -0.8 mV |

Every seed ends on code 27 or 28 and within 2.7 mV of the target. The comparator's own offset, 5.6 mV
sigma over 20 seeds of the comparator bench (`doc/comparator_seeds.md`), moves the two passes of the search in opposite
directions and drops out of the averaged code, so what is left is the rounding to half an LSB (2.4 mV)
and the change of the dark level from the calibration line to the next. With the single-pass search of
the previous landing the same seeds spread from -13.7 to +8.4 mV.

## Extreme seeds at 0 and 100 mV

Seed 14 has the lowest untrimmed output and seed 9 the highest. `signoff sim` runs seeds 1 to N, so the
target ran seeds 1 to 14 (`make trim-seeds TRIM_SEEDS_UP_TO=14 TRIM_SEEDS_JOBS=8`) on a tree whose
circuits, benches and logic are those of commit c8ef6f9.

| seed | trimmed error at 0 mV | trimmed error at 100 mV |
|---|---|---|
| 1 | +0.9 mV | +0.5 mV |
| 2 | +1.6 mV | -1.0 mV |
| 3 | -1.1 mV | -1.7 mV |
| 4 | -0.1 mV | -0.0 mV |
| 5 | -0.3 mV | -0.5 mV |
| 6 | +0.2 mV | +0.6 mV |
| 7 | -0.3 mV | -2.6 mV |
| 8 | -0.3 mV | -0.4 mV |
| 9 | +0.5 mV | +0.1 mV |
| 10 | +1.4 mV | +0.5 mV |
| 11 | +0.2 mV | -0.1 mV |
| 12 | -0.9 mV | +1.1 mV |
| 13 | +0.6 mV | +0.4 mV |
| 14 | -0.2 mV | -4.8 mV |

Both extreme seeds land within 5 mV at both targets (seed 14: -0.2 and -4.8 mV, seed 9: +0.5 and
+0.1 mV), and every seed run lies between -4.8 and +1.6 mV.
