# Comparator offset over the mismatch seeds

The trim comparator decides the sign of (OUTS - OUTR) - (REFS - REFR), and the search runs once with
its inputs as drawn and once with each pair's two nodes swapped, reading the second answer inverted.
The comparator's own offset moves the two trip points in opposite directions, so the search, which
averages the two codes, sees their mean. The table gives the comparator bench's trip point at tt in
both states for each of the 20 mismatch seeds, with a 0 mV target and OUTR at VCM + 35 mV. The
comparator, the hold pairs, the DAC and the column source are simulated from their schematics.
The runs came from this command (`make comparator-seeds` writes its runs under build/):

```
signoff sim signoff/column.toml comparator -j 3 --corner tt --samples 20 --at target_mv=0 --at outr_mv=35 --at swap=0,1 --out build/comparator-seeds
```

| seed | trip, swap low | trip, swap high | mean |
|---|---|---|---|
| 1 | +8.02 mV | -8.04 mV | -0.01 mV |
| 2 | +13.50 mV | -13.60 mV | -0.05 mV |
| 3 | +1.13 mV | -1.26 mV | -0.07 mV |
| 4 | +13.63 mV | -13.66 mV | -0.02 mV |
| 5 | +0.45 mV | -0.49 mV | -0.02 mV |
| 6 | +5.72 mV | -5.80 mV | -0.04 mV |
| 7 | -6.88 mV | +6.65 mV | -0.11 mV |
| 8 | -0.87 mV | +0.77 mV | -0.05 mV |
| 9 | -1.07 mV | +1.03 mV | -0.02 mV |
| 10 | +2.53 mV | -2.57 mV | -0.02 mV |
| 11 | +1.78 mV | -1.87 mV | -0.04 mV |
| 12 | +1.38 mV | -1.43 mV | -0.02 mV |
| 13 | -2.17 mV | +2.14 mV | -0.01 mV |
| 14 | -1.20 mV | +1.14 mV | -0.03 mV |
| 15 | -2.14 mV | +2.02 mV | -0.06 mV |
| 16 | -6.16 mV | +6.06 mV | -0.05 mV |
| 17 | +1.24 mV | -1.29 mV | -0.03 mV |
| 18 | -0.08 mV | -0.08 mV | -0.08 mV |
| 19 | +9.41 mV | -9.45 mV | -0.02 mV |
| 20 | -2.38 mV | +2.30 mV | -0.04 mV |

| trip | mean | standard deviation | lowest | highest |
|---|---|---|---|---|
| swap low | +1.79 mV | 5.65 mV | -6.88 mV | +13.63 mV |
| swap high | -1.87 mV | 5.63 mV | -13.66 mV | +6.65 mV |
| mean of the two | -0.04 mV | 0.03 mV | -0.11 mV | -0.01 mV |
