Written by `make layout` (scripts/layout_results.py) from `signoff run signoff/int_a.toml`.

# int_a layout

Run made 2026-12-25 10:45 UTC, on commit 65bf519, from the extracted layout of int_a (Magic's extraction of the drawing with the isolbox put back, `make layout-files`). The verdict of the run was SIGNOFF OPEN int_a (not signed off): 4 passed; open: lvs; not applicable: lock, lef, rebuilt, goals.

## Checks

| Check | Status | Item | Result |
|---|---|---|---|
| lock | n/a | | there is no ../shared/lock, so nothing was compared |
| drc | pass | int_a (pass) | no violation |
| lvs | open | int_a (fail) | in the schematic, xbuf/XDISO uses isolbox, which is neither a defined subcircuit nor a device of the kit (open item of signoff/pending) |
| pex | pass | int_a (pass) | 1316 fF and 0 resistors of wiring in build/signoff/int_a/netlists/int_a.spice |
| lef | n/a | | no block is handed over with a LEF |
| spec | pass | int_a_settle (pass) | 0.035652 % (at most 0.1) at ss_hot spd=0; 4 values from 0.0039037 to 0.035652 |
| spec | pass | corners (pass) | tt, ss_hot, ss_cold, ff_cold |
| rebuilt | n/a | | no [[rebuilt]] view is listed |
| goals | n/a | | no [[goal]] has a bound |
| faults | pass | cb_drop_on_cay (pass) | the command exited with 2 and printed 'the layout does not match the schematic' |

## Figures

| Figure | Value | Unit |
|---|---|---|
| int_a.area_um2 | 23650.2 | um2 |
| int_a.wiring_fF | 1316.33 | fF |
| spec.int_a_settle | 0.035652 | % |

## Rows

The figure of each row at each corner, from the extracted layout:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Worst | Where | Status |
|---|---|---|---|---|---|---|---|---|---|
| int_a_settle | at most 0.1 | % | 0.008164 | 0.03565 | 0.01072 | 0.003904 | 0.03565 | ss_hot spd=0 | met |

## Notes of the run

- density rules run only on cells with density = true
- antenna rules are not run
- int_a was extracted by the kit's KLayout deck, for its isolbox
- wire resistance is extracted only where parasitics = "rc"
- decks with kit devices that are in no layout: int_a (13)
- mismatch was not simulated
