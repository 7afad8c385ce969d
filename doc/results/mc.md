Written by `make mc` (scripts/results.py mc) from `signoff sim signoff/cunbiq.toml resp thd --corner tt --at spd=0 --at fclk=100e6 --samples 30 -j 7 --out build/results/mc`.

# Mismatch at typical

Runs made 2026-12-25 02:05 to 2026-12-25 03:06 UTC, on commit 9e858e2 with local changes, from the extracted layout of int_a and the schematics of the other blocks, at tt and SPD=0 (50 MS/s), with 30 fixed-seed samples. Mean and sigma (the sample standard deviation) are given only where every sample gave the figure; otherwise the samples that did not are listed. The worst sample is the one nearest to, or furthest beyond, a limit of the figure's rows.

| Figure | Limit | Unit | Nominal | Samples with a figure | Mean | Sigma | Worst (sample) | Samples without |
|---|---|---|---|---|---|---|---|---|
| Gain at 1 MHz | 0.92 to 0.98 | V/V | 0.9475 | 30 of 30 | 0.9477 | 0.000713 | 0.9463 (28) | none |
| Gain at fs/10 less the DC gain | -0.5 to 0.5 | dB | 0.01428 | 30 of 30 | 0.01592 | 0.0114 | 0.04626 (12) | none |
| -3 dB frequency | 0.1224 to 0.1496 | x fs | 0.136 | 30 of 30 | 0.136 | 0.000113 | 0.1363 (12) | none |
| THD, 1 Vpp differential | <= -50 | dBc | -65.16 | 30 of 30 | -64.67 | 1.39 | -62.54 (2) | none |
| Output offset before the impulse |  | mV | -0.0004109 | 30 of 30 | 0.5578 | 3.8 | -8.443 (5) | none |

## Offset per sample

The mean differential output over the three samples before the impulse (bench resp, offset_mv):

| Sample | Offset (mV) |
|---|---|
| 1 | -4.806 |
| 2 | 1.382 |
| 3 | 1.232 |
| 4 | -0.5446 |
| 5 | -8.443 |
| 6 | 6.768 |
| 7 | -4.005 |
| 8 | 3.742 |
| 9 | -0.2252 |
| 10 | 5.114 |
| 11 | -4.942 |
| 12 | -5.366 |
| 13 | -2.993 |
| 14 | 5.739 |
| 15 | -2.417 |
| 16 | 5.303 |
| 17 | 0.4147 |
| 18 | 3.684 |
| 19 | 1.393 |
| 20 | 2.739 |
| 21 | 4.82 |
| 22 | 4.157 |
| 23 | 3.81 |
| 24 | -0.4043 |
| 25 | 1.909 |
| 26 | -3.674 |
| 27 | 1.109 |
| 28 | 0.1133 |
| 29 | 0.9885 |
| 30 | 0.1378 |

## Failed runs

Every run finished and printed its figures.
