Written by `make mc` (scripts/results.py mc) from `signoff sim signoff/cunbiq.toml resp thd --corner tt --at spd=0 --at fclk=100e6 --samples 30 -j 6 --out build/results/mc`.

# Mismatch at typical

Runs made 2026-12-24 07:37 to 2026-12-24 08:35 UTC, on commit 25492a7 with local changes, from the schematic, at tt and SPD=0 (50 MS/s), with fixed seeds. Sigma is the sample standard deviation; the worst sample is the one nearest to, or furthest beyond, a limit of the figure's rows.

| Figure | Limit | Unit | Nominal | Samples | Mean | Sigma | Worst (sample) |
|---|---|---|---|---|---|---|---|
| Gain at 1 MHz | 0.92 to 0.98 | V/V | 0.9648 | 30 | 0.9626 | missing | nan (1) |
| Gain at fs/10 less the DC gain | -0.5 to 0.5 | dB | 0.06424 | 30 | 0.0706 | missing | nan (1) |
| -3 dB frequency | 0.1224 to 0.1496 | x fs | 0.1361 | 30 | 0.1362 | missing | nan (1) |
| THD, 1 Vpp differential | <= -50 | dBc | -60.91 | 30 | -60.73 | 0.527 | -59.76 (15) |
| Output offset before the impulse |  | mV | -0.0005378 | 30 | -0.1035 | 5.7 | 13.31 (28) |

## Offset per sample

The mean differential output over the three samples before the impulse (bench resp, offset_mv):

| Sample | Offset (mV) |
|---|---|
| 1 | -2.354 |
| 2 | -2.688 |
| 3 | -2.148 |
| 4 | -5.645 |
| 5 | 0.03013 |
| 6 | 9.838 |
| 7 | -0.2396 |
| 8 | -2.084 |
| 9 | 1.854 |
| 10 | 9.543 |
| 11 | 3.928 |
| 12 | -5.909 |
| 13 | -2.604 |
| 14 | -0.8812 |
| 15 | 1.186 |
| 16 | 1.778 |
| 17 | 11.66 |
| 18 | 1.038 |
| 19 | -7.819 |
| 20 | -5.039 |
| 21 | -0.6564 |
| 22 | -5.887 |
| 23 | -1.4 |
| 24 | 5.96 |
| 25 | -8.355 |
| 26 | -0.9518 |
| 27 | -7.346 |
| 28 | 13.31 |
| 29 | 3.562 |
| 30 | -4.786 |

## Failed runs

Every run finished and printed its figures.
