# Comparator offset over the mismatch seeds

The trim comparator decides the sign of (OUTS - OUTR) - (REFS - REFR), so its input offset lands in the
trimmed dark level. The table gives the comparator bench's trip point at tt for each of the 20 mismatch
seeds, with a 0 mV target and OUTR at VCM + 35 mV. The comparator, the hold pairs, the DAC and the column
source are simulated from their schematics. `make comparator-seeds` ran this command:

```
signoff sim signoff/column.toml comparator -j 3 --corner tt --samples 20 --at target_mv=0 --at outr_mv=35 --out build/comparator-seeds
```

| seed | trip |
|---|---|
| 1 | +8.02 mV |
| 2 | +13.50 mV |
| 3 | +1.13 mV |
| 4 | +13.63 mV |
| 5 | +0.45 mV |
| 6 | +5.72 mV |
| 7 | -6.83 mV |
| 8 | -0.87 mV |
| 9 | -1.08 mV |
| 10 | +2.58 mV |
| 11 | +1.78 mV |
| 12 | +1.38 mV |
| 13 | -2.17 mV |
| 14 | -1.20 mV |
| 15 | -2.10 mV |
| 16 | -6.06 mV |
| 17 | +1.28 mV |
| 18 | -0.08 mV |
| 19 | +9.41 mV |
| 20 | -2.38 mV |

signoff's summary of the seeds: `trip_mv=-6.8335..13.63(sigma 5.64)`
