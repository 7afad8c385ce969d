Written by `make corners` (scripts/results.py corners) from `signoff sim signoff/cunbiq.toml resp thd --corner tt,ss_hot,ss_cold,ff_cold --at spd=0 --at fclk=100e6 -j 2 --out build/results/corners`.

# Corners

Runs made 2026-12-25 10:58 to 2026-12-25 11:29 UTC, on commit 39c8e4a, from the extracted layout of int_a and the schematics of the other blocks, at SPD=0 (50 MS/s). The corners are those of the limits file.

| Figure | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Gain at 1 MHz | 0.92 to 0.98 | V/V | 0.9525 | 0.9484 | 0.9574 | 0.9247 |
| Gain at fs/10 less the DC gain | -0.5 to 0.5 | dB | 0.007132 | 0.07718 | 0.107 | -0.1576 |
| -3 dB frequency | 0.1224 to 0.1496 | x fs | 0.1356 | 0.1351 | 0.1356 | 0.1349 |
| THD, 1 Vpp differential | <= -50 | dBc | -63.3 | -62.03 | -54.98 | -70.17 |

## Failed runs

Every run finished and printed its figures.
