Written by `make layout` (scripts/layout_results.py) from `signoff run signoff/int_a.toml`.

# int_a layout

Run made 2026-12-25 02:14 UTC, on commit 9e858e2, from the extracted layout of int_a (Magic's extraction of the drawing with the isolbox put back, `make layout-files`). The verdict of the run was SIGNOFF OPEN int_a (not signed off): 4 passed; open: lvs; not applicable: lock, lef, rebuilt, goals.

## Checks

| Check | Status | Item | Result |
|---|---|---|---|
| lock | n/a | | there is no ../shared/lock, so nothing was compared |
| drc | pass | int_a (pass) | no violation |
| lvs | open | int_a (fail) | in the schematic, xbuf/XDISO uses isolbox, which is neither a defined subcircuit nor a device of the kit (open item of signoff/pending) |
| pex | pass | int_a (pass) | 1302 fF and 0 resistors of wiring in build/signoff/int_a/netlists/int_a.spice |
| lef | n/a | | no block is handed over with a LEF |
| spec | pass | int_a_settle (pass) | 0.0375983 % (at most 0.1) at ss_hot spd=0; 4 values from 0.003903 to 0.037598 |
| spec | pass | corners (pass) | tt, ss_hot, ss_cold, ff_cold |
| rebuilt | n/a | | no [[rebuilt]] view is listed |
| goals | n/a | | no [[goal]] has a bound |
| faults | pass | cb_drop_on_cay (pass) | the command exited with 2 and printed 'the layout does not match the schematic' |

## Figures

| Figure | Value | Unit |
|---|---|---|
| int_a.area_um2 | 23650.2 | um2 |
| int_a.wiring_fF | 1301.8 | fF |
| spec.int_a_settle | 0.0375983 | % |

## Rows

The figure of each row at each corner, from the extracted layout:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Worst | Where | Status |
|---|---|---|---|---|---|---|---|---|---|
| int_a_settle | at most 0.1 | % | 0.005511 | 0.0376 | 0.00977 | 0.003903 | 0.0376 | ss_hot spd=0 | met |

## Notes of the run

- density rules run only on cells with density = true
- antenna rules are not run
- int_a was extracted by the kit's KLayout deck, for its isolbox
- wire resistance is extracted only where parasitics = "rc"
- decks with kit devices that are in no layout: int_a (11)
- mismatch was not simulated
