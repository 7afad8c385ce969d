Written by `make mc` (scripts/results.py mc) from `signoff sim signoff/cunbiq.toml resp thd --corner tt --at spd=0 --at fclk=100e6 --samples 30 -j 7 --out build/results/mc`.

# Mismatch at typical

Runs made 2026-12-25 11:21 to 2026-12-25 12:37 UTC, on commit 2ed0004, from the extracted layout of int_a and the schematics of the other blocks, at tt and SPD=0 (50 MS/s), with 30 fixed-seed samples. Mean and sigma (the sample standard deviation) are given only where every sample gave the figure; otherwise the samples that did not are listed. The worst sample is the one nearest to, or furthest beyond, a limit of the figure's rows.

| Figure | Limit | Unit | Nominal | Samples with a figure | Mean | Sigma | Worst (sample) | Samples without |
|---|---|---|---|---|---|---|---|---|
| Gain at 1 MHz | 0.92 to 0.98 | V/V | 0.9525 | 30 of 30 | 0.9521 | 0.000548 | 0.953 (16) | none |
| Gain at fs/10 less the DC gain | -0.5 to 0.5 | dB | 0.007132 | 30 of 30 | 0.009842 | 0.029 | 0.07388 (18) | none |
| -3 dB frequency | 0.1224 to 0.1496 | x fs | 0.1356 | 30 of 30 | 0.1357 | 0.000244 | 0.1351 (30) | none |
| THD, 1 Vpp differential | <= -50 | dBc | -63.3 | 30 of 30 | -62.59 | 0.378 | -62 (26) | none |
| Output offset before the impulse |  | mV | -0.0002559 | 30 of 30 | 0.1654 | 4.31 | 8.083 (9) | none |

## Offset per sample

The mean differential output over the three samples before the impulse (bench resp, offset_mv):

| Sample | Offset (mV) |
|---|---|
| 1 | -4.956 |
| 2 | -1.022 |
| 3 | 3.547 |
| 4 | -2.948 |
| 5 | 5.79 |
| 6 | -7.142 |
| 7 | -0.4569 |
| 8 | -5.282 |
| 9 | 8.083 |
| 10 | -6.873 |
| 11 | 1.998 |
| 12 | 6.029 |
| 13 | 2.892 |
| 14 | -2.503 |
| 15 | 3.197 |
| 16 | -1.919 |
| 17 | -1.524 |
| 18 | -0.003557 |
| 19 | -4.059 |
| 20 | -5.497 |
| 21 | 5.052 |
| 22 | -0.5863 |
| 23 | -3.473 |
| 24 | -2.464 |
| 25 | 5.617 |
| 26 | 6.081 |
| 27 | -1.967 |
| 28 | 2.749 |
| 29 | 2.176 |
| 30 | 4.427 |

## Failed runs

Every run finished and printed its figures.
