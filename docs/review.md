# cunbiq review table

One line per finding of the plan's design review (DR-1 to DR-12) and of the second review of the
plan (R2-1 to R2-3, issue 4), with the test or run that answers it and its result, or the later work
that owes it. "Run" names the command; figures are from the schematic (xschem netlists with
estimated wire loads) at typical unless stated.

| Finding | Test or run | Result |
|---|---|---|
| DR-1 charge-equation signs | tests/test_charge.py (pytest): the charge/phase equations reproduce eq. (3.42) to 1e-3 for the matched and two other capacitor sets; the crossed-Cb slip is caught; `resp` prints the DC gain's sign (gain_1mhz is signed) | pytest passes; resp: see the README's table |
| DR-2 loop factor in settling | `settle` (stretched-phase reference) at tt; loop factors 1/(1-A.beta) printed by `noise` | see the README; ss_hot is run by `signoff run` (corners), not yet judged as met |
| DR-3 CKOUT timing | every whole-filter bench samples OUT at CKOUT's fall (benches/post_common.py); `clkgen` prints ckout_margin_ns (P2 rise minus CKOUT fall) | tt: see the README; the crossing mos_ss, 3.6/1.08 V is owed to `make crossings` (not built) |
| DR-4 follower headroom | `buf` at ss_cold prints the gain at VCM +-0.45 V; isolbox extraction: tests/extract/ | see the README |
| DR-5 offset budget | `offset`, 30 fixed-seed mismatch samples at tt, statistic 3 sigma; `buf --samples 30` gives each buffer's sigma | see the README |
| DR-6 non-overlap gap | `clkgen` prints gap12_ns, gap21_ns | tt and ff_cold in the README; ss_hot settling owed to the corners |
| DR-7 clock power | `resp` prints power_mw at both speeds; `clkgen` prints ncgen's power | see the README |
| DR-8 level-shifter crossing | owed to `make crossings` (not built): a first run of lshift at mos_ss 3.6/1.08 V, -20 C by hand gave duty error 0.086 ns; mos_sf gave no operating point then | open, on the pending list (make_corners) |
| DR-9 loop and noise need a DC path | `loop` holds p1 with presets off and a stated bench-only 1 Gohm DC path at X1, X2 (pole near 100 Hz) | see the README |
| DR-10 device voltages at 3.6 V | owed to `make crossings` (not built) | open, on the pending list (make_corners) |
| DR-11 noise terms | `noise` (command bench) prints each kT/C and buffer contribution, with the loop factor, and says it is an estimate | see the README |
| DR-12 CI time | .ci/run prints each step's time; the README's table of core-minutes per bench | see the README |
| R2-1 level shift when NMOS and PMOS do not track (mos_sf, mos_fs) | owed to `make crossings` (not built) | open, on the pending list (crossing_sf_fs) |
| R2-2 CKOUT falls after p1 while p2 disturbs OUT | ncgen gives an early tap P1D for dshift, so CKOUT falls before p2 rises; `clkgen` prints ckout_margin_ns | tt: see the README; the slow-DVDD crossing owed to `make crossings` |
| R2-3 start-up row passes a filter that never starts | `startup` applies 0.5 V differential DC, settles to the DC gain times the input, and prints a failing settle_ns when the final gain is outside 0.943 +-0.03 | see the README |
