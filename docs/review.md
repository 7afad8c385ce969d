# cunbiq review table

One line per finding of the plan's design review (DR-1 to DR-12) and of the second review of the
plan (R2-1 to R2-3, issue 4), with the test or run that answers it and its result, or the later work
that owes it. "Run" names the command; figures are from the schematic (xschem netlists with
estimated wire loads) at typical unless stated.

| Finding | Test or run | Result |
|---|---|---|
| DR-1 charge-equation signs | tests/test_charge.py (pytest): the charge/phase equations reproduce eq. (3.42) to 1e-3 for the matched and two other capacitor sets; the crossed-Cb slip is caught; `resp` prints the DC gain's sign (gain_1mhz is signed) | pytest passes; R1 resp: DC gain +0.9425 at tt, f3db 0.1361 fs, main_typ met at tt and cutoff at every corner |
| DR-2 loop factor in settling | `settle` (stretched-phase reference) at tt; loop factors 1/(1-A.beta) printed by `noise` | R1 settle: 0.22% / 0.37% at tt, 2.0% / 2.95% at ss_hot: missed, listed (settle_int1, settle_int2); loop factors 2.11 and 2.65 at tt (R1 noise), in the README |
| DR-3 CKOUT timing | every whole-filter bench samples OUT at CKOUT's fall (benches/post_common.py); `clkgen` prints ckout_margin_ns (P2 rise minus CKOUT fall) | sampling at CKOUT in every bench; clkgen at tt: ckout_margin_ns 0.32, and by hand at mos_ss and mos_sf with 3.6/1.08 V, -20 C: 0.33 and 0.27 ns; the per-corner print is owed to `make crossings` (make_corners) |
| DR-4 follower headroom | `buf` at ss_cold prints the gain at VCM +-0.45 V; isolbox extraction: tests/extract/ | `signoff sim signoff/cunbiq.toml buf --corner ss_cold`: gain >= 0.982 at VCM +-0.45 V, 3.0 V (level shift +35 / +33 mV there, listed); tests/extract: Magic and netgen match the isolated NMOS but not the isolbox (a 'tool:' row, isolbox_extract) |
| DR-5 offset budget | `offset`, 30 fixed-seed mismatch samples at tt, statistic 3 sigma; `buf --samples 30` gives each buffer's sigma | R1: 3 sigma 29.6 mV against 15: missed, listed; B1: sigma 3.19 mV (ugb_buf, 18 of 30 samples) and 3.01 mV (ugb_bufb) |
| DR-6 non-overlap gap | `clkgen` prints gap12_ns, gap21_ns | 0.79 ns at tt; 0.59 ns at ff_cold on the first cut of ncgen (by hand), not rerun on the second; settling at ss_hot missed (DR-2) |
| DR-7 clock power | `resp` prints power_mw at both speeds; `clkgen` prints ncgen's power | R1: 15.9 mW at 50 MS/s, 4.09 mW at 12.5 MS/s (tt); clkgen: ncgen 1.29 mW a half with its switch-gate loads; a breakdown by block is not made yet |
| DR-8 level-shifter crossing | lshift at mos_sf and mos_ss, AVDD 3.6 V, DVDD 1.08 V, -20 C, run by hand (a scratch copy of the clkgen deck with the MOS section swapped, on a supply ramp); the kept run is owed to `make crossings` | duty error -0.054 ns (mos_sf) and 0.009 ns (mos_ss), delay 0.82 and 0.97 ns; open as a kept row (make_corners) |
| DR-9 loop and noise need a DC path | `loop` holds p1 with presets off and a stated bench-only 1 Gohm DC path at X1, X2 (pole near 100 Hz) | R1: peaking <= 0.017 dB at every corner, both bias settings, ff_cold quarter bias 0.011 dB |
| DR-10 device voltages at 3.6 V | owed to `make crossings` (not built) | open, on the pending list (make_corners) |
| DR-11 noise terms | `noise` (command bench) prints each kT/C and buffer contribution, with the loop factor, and says it is an estimate | R1: 378 uVrms at tt, 529 at ss_hot: missed there, listed |
| DR-12 CI time | .ci/run prints each step's time; the README's table of core-minutes per bench | about 305 core-minutes against 150: listed (ci_core_minutes) |
| R2-1 level shift when NMOS and PMOS do not track (mos_sf, mos_fs) | buf by hand at 3.0 V with the MOS section swapped | -78 / -83 mV at mos_sf 85 C, +75 / +72 mV at mos_fs -20 C: the case holds; open, listed (crossing_sf_fs) |
| R2-2 CKOUT falls after p1 while p2 disturbs OUT | dshift now starts with an AVDD inverter, so CKOUT's falling edge does not wait on DVDD; P1D taps p1; `clkgen` prints ckout_margin_ns | fixed: 0.32 ns at tt, 0.33 ns at mos_ss and 0.27 ns at mos_sf with AVDD 3.6 V, DVDD 1.08 V, -20 C (by hand), each above the 0.2 ns left for the ADC |
| R2-3 start-up row passes a filter that never starts | `startup` applies 0.5 V differential DC, settles to the DC gain times the input, and prints a failing settle_ns when the final gain is outside 0.943 +-0.03 | fixed: S1: 264-266 ns, final gains 0.936-0.943 at the four corners; an earlier run with the old capacitors (gain 0.878) was refused as not started |
