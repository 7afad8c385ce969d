Written by `make corners` (scripts/results.py corners) from `signoff sim signoff/cunbiq.toml resp thd --corner tt,ss_hot,ss_cold,ff_cold --at spd=0 --at fclk=100e6 -j 2 --out build/results/corners`.

# Corners

Runs made 2026-12-24 07:37 to 2026-12-24 08:01 UTC, on commit 25492a7 with local changes, from the schematic, at SPD=0 (50 MS/s). The corners are those of the limits file.

| Figure | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Gain at 1 MHz | 0.92 to 0.98 | V/V | 0.9648 | 0.9457 | 0.955 | 0.9604 |
| Gain at fs/10 less the DC gain | -0.5 to 0.5 | dB | 0.06424 | 0.03621 | 0.0999 | -0.01588 |
| -3 dB frequency | 0.1224 to 0.1496 | x fs | 0.1361 | 0.1351 | 0.1358 | 0.1358 |
| THD, 1 Vpp differential | <= -50 | dBc | -60.91 | -69.91 | -63.27 | -64.09 |

## Failed runs

Every run finished and printed its figures.
