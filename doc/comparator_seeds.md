# Comparator offset over the mismatch seeds

The trim comparator decides the sign of (OUTS - OUTR) - (REFS - REFR), so its input offset lands in the
trimmed dark level. The table gives the comparator bench's trip point at tt for each of the 20 mismatch
seeds, with a 0 mV target and OUTR at VCM + 35 mV. The comparator, the hold pairs, the DAC and the column
source are simulated from their schematics. `make comparator-seeds` ran this command:

```
signoff sim signoff/column.toml comparator -j 4 --corner tt --samples 20 --at target_mv=0 --at outr_mv=35 --out build/comparator-seeds
```

| seed | trip |
|---|---|
| 1 | -1.92 mV |
| 2 | +0.23 mV |
| 3 | +2.56 mV |
| 4 | -2.54 mV |
| 5 | -2.99 mV |
| 6 | +0.22 mV |
| 7 | +0.27 mV |
| 8 | +1.41 mV |
| 9 | -0.02 mV |
| 10 | +0.60 mV |
| 11 | -0.02 mV |
| 12 | +2.53 mV |
| 13 | +0.20 mV |
| 14 | +0.29 mV |
| 15 | +0.98 mV |
| 16 | -1.82 mV |
| 17 | +0.71 mV |
| 18 | +0.89 mV |
| 19 | +0.17 mV |
| 20 | +1.07 mV |

signoff's summary of the seeds: `trip_mv=-2.9854..2.5645(sigma 1.47)`
