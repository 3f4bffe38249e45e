# Start-up trim over the mismatch seeds

The trim search sets the 6-bit DAC on OUTS so that the dark CDS output lands on the target. Its row for
mismatch, `dark_trim_seeds`, runs the 20 seeds at tt with a 60 mV target. The two seeds with the highest
and the lowest untrimmed dark output are also trimmed at targets of 0 and 100 mV by `make trim-seeds`,
which CI does not run. Every figure here is a schematic simulation from the runs of this change.

## The 20 seeds at a 60 mV target

The untrimmed output (`dark_untrimmed_mv`, the held CDS of the calibration line minus the target) has a
mean of -51.9 mV and a standard deviation of 4.7 mV, most of which comes from seed 18 at -71.0 mV. The
others lie between -53.6 and -48.4 mV. The trimmed error (`dark_err_mv`) is below.

| seed | untrimmed | code | trimmed error |
|---|---|---|---|
| 1 | -50.8 mV | 27 | +1.3 mV |
| 2 | -52.2 mV | 28 | +5.8 mV |
| 3 | -51.5 mV | 28 | +5.7 mV |
| 4 | -51.1 mV | 28 | +5.7 mV |
| 5 | -50.9 mV | 24 | -12.2 mV |
| 6 | -48.8 mV | 26 | -3.7 mV |
| 7 | -52.0 mV | 27 | +0.7 mV |
| 8 | -50.2 mV | 27 | +0.9 mV |
| 9 | -50.6 mV | 27 | +1.9 mV |
| 10 | -49.3 mV | 28 | +7.9 mV |
| 11 | -50.4 mV | 25 | -6.6 mV |
| 12 | -51.9 mV | 27 | +0.9 mV |
| 13 | -50.3 mV | 25 | -6.6 mV |
| 14 | -49.3 mV | 26 | -1.1 mV |
| 15 | -52.4 mV | 25 | -9.3 mV |
| 16 | -53.6 mV | 28 | +4.6 mV |
| 17 | -48.4 mV | 26 | -3.9 mV |
| 18 | -71.0 mV | 31 | -0.5 mV |
| 19 | -51.5 mV | 27 | +0.8 mV |
| 20 | -51.2 mV | 28 | +6.7 mV |

The codes spread from 24 to 28 although the untrimmed outputs of those seeds lie within 5 mV of each
other, so the spread of the trimmed error (5.6 mV rms) is the comparator's own offset. Seed 5 misses the
+-12 mV limit by 0.18 mV (see the last entry of `failures.md`).

## Extreme seeds at 0 and 100 mV

Seed 17 has the highest untrimmed output and seed 18 the lowest. `signoff sim` runs seeds 1 to N, so the
target runs seeds 1 to 18 (`make trim-seeds TRIM_SEEDS_UP_TO=18`), and only the two extreme seeds are
recorded here.

| seed | untrimmed at 60 mV | target | untrimmed | code | trimmed error |
|---|---|---|---|---|---|
| 17 (highest) | -48.4 mV | 0 mV | +8.1 mV | 13 | -2.5 mV |
| 17 (highest) | -48.4 mV | 100 mV | -91.4 mV | 35 | -2.0 mV |
| 18 (lowest) | -71.0 mV | 0 mV | -11.1 mV | 18 | +0.2 mV |
| 18 (lowest) | -71.0 mV | 100 mV | -111.1 mV | 39 | -4.0 mV |

Both extreme seeds land within 4 mV of the target at either end, so the DAC's reach and the search hold at
the largest and smallest offsets. The same run also trims seeds 1 to 16 at both targets. Their worst
figure is seed 5 again, at -11.3 mV for 0 mV and -15.7 mV for 100 mV, which comes from its comparator
offset and not from its untrimmed level.

## DAC reach

The plates rest at code 16, so the DAC moves OUTS by (code - 16) LSB: 47 LSB up and 16 LSB down. The
reach must cover the worst corner's untrimmed output, 3.5 standard deviations of the 20 seeds (16.4 mV)
and the residual of the plan's budget (10.5 mV).

| direction | worst untrimmed output | needed | LSB at that corner | reach |
|---|---|---|---|---|
| up | -153.3 mV (ff_hot, 100 mV target) | 180.2 mV | 4.62 mV | 47 LSB, 217 mV |
| down | +10.3 mV (ff_cold, 0 mV target) | 37.2 mV | 4.65 mV | 16 LSB, 74 mV |

The LSB comes from the comparator bench, which steps dac0 after the hold (`comparator.lsb_mv`, the change
of OUTS - OUTR). It stays under the 5 mV that the residual budget allows.
