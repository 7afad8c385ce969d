Written by hand for the tests, in the form of `make crossings`.

# Crossings

Runs made 2026-12-24 07:25 to 2026-12-24 07:50 UTC, on commit 25492a7, from the schematic.

## Conditions

| Corner | MOS | AVDD (V) | DVDD (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| ff_cold_3v6 | mos_ff | 3.6 | 1.32 | -20 | bcs | bcs |
| tt | mos_tt | 3.3 | 1.2 | 27 | typ | typ |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V | at most 3.3 | 4.1 | V | ff_cold_3v6 | 3.2 | 4.1 | missed on the schematic |
| highest gate to source or drain voltage of any MOS at the nominal AVDD, against the hv MOS rating of 3.3 V | at most 3.3 | 3.44 | V | tt | 3.4 | 3.44 | missed on the schematic |
| highest drain to source voltage of any MOS, against the hv MOS breakdown of at least 5.3 V | at most 5.3 | 4.2 | V | ff_cold_3v6 | 3.8 | 4.2 | met on the schematic |

## Device voltages

| Corner | Block | Volts | Device | Model | L (um) | Time (ns) |
|---|---|---|---|---|---|---|
| ff_cold_3v6 | lshift | 4.1 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.14 |
| ff_cold_3v6 | th | 2.1 | xdut.xhp.xth.xmp_th | sg13_hv_pmos | 0.45 | 131.75 |
| tt | ncgen | 3.2 | xdut.xhp.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 171.05 |
