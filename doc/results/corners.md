Written by `make corners` (scripts/results.py corners) from `signoff sim signoff/cunbiq.toml resp thd --corner tt,ss_hot,ss_cold,ff_cold --at spd=0 --at fclk=100e6 -j 2 --out build/results/corners`.

# Corners

Runs made 2026-12-25 01:17 to 2026-12-25 01:54 UTC, on commit 9e858e2, from the extracted layout of int_a and the schematics of the other blocks, at SPD=0 (50 MS/s). The corners are those of the limits file.

| Figure | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Gain at 1 MHz | 0.92 to 0.98 | V/V | 0.9475 | 0.9401 | 0.9467 | 0.9346 |
| Gain at fs/10 less the DC gain | -0.5 to 0.5 | dB | 0.01428 | 0.08869 | 0.1099 | -0.1186 |
| -3 dB frequency | 0.1224 to 0.1496 | x fs | 0.136 | 0.1356 | 0.1359 | 0.1356 |
| THD, 1 Vpp differential | <= -50 | dBc | -65.16 | -65.28 | -63.45 | -61.17 |

## Failed runs

Every run finished and printed its figures.
