Written by `make datasheet` (scripts/datasheet.py) from recorded runs only.

# cunbiq datasheet

cunbiq is a pseudo-differential switched-capacitor low-pass biquad on IHP SG13G2, for the receive path of a network PHY ahead of its sideband ADC. Its active elements are unity-gain buffers (complementary source followers, an NMOS follower in an isolbox driving a PMOS follower) in place of op-amps. It realises H(z) = (0.1596 z^2 + 0.0695 z + 0.1596) / (z^2 - 1.043 z + 0.455).

## Features

- Low-pass biquad, flat to fs/10, at 50 MS/s (SPD low) or 12.5 MS/s (SPD high) with the same capacitors and a quarter of the bias.
- -3 dB frequency 0.1349 to 0.1358 fs over corners and both speeds, with no trim (run W).
- THD better than -50 dBc at 1 Vpp differential output at every corner (run W).
- Power 19.5 mW at 50 MS/s and 4.97 mW at 12.5 MS/s, typical (run W).
- One 20 uA bias reference, one 1.2 V clock and mode interface, a sample strobe (CKOUT) for the ADC.

## Block diagram

```
                +------------- Cc, Cd: Vh into X2 --------------+
                |                                               v
 INP --[th]--Vh-+--> [int_a] +Ca in, -Cb back --V1--> [int_b] +Ce1 in, -Ce2 damping --+--> OUTP
                         ^                                                           |   0.5 pF
                         +---------------- Cb: OUT into X1 --------------------------+
 INN --[th]-- the same half, mirrored -----------------------------------------------+--> OUTN
 each half has its own [ncgen]: CK33 -> p1, p2, advanced p1a, p2a, their complements, and P1D;
 p1 (transfer) is about 2 ns longer than p2 (sampling); each buffer drives its own cascode
 bias through source followers, so no bias net joins the halves

 DVDD 1.2 V:  CLK, RST_N, SPD --> [clkctl] --CKS, SPDB, PRST--> [lshift] x3 --> CK33, SPDQ, PRSTQ
 AVDD 3.3 V:  ncgen(P).P1D --> [dshift] --> CKOUT (DVDD): OUT is valid at its falling edge
 IREF --> [bias] --> one reference current to each of the 6 buffers and to vref, x1/4 when SPDQ is high
 VCM  --> preset level, decoupled on chip (6 pF), and --> [vref] <-- OUTP, OUTN (1 Mohm each)
 [vref]: 1/20 replicas of ugb_buf give the plate references VRY1 = VCM + s, VRY2 = VCM + 2s and
 VRX = VCM - s (s the buffer's level shift), VRX trimmed slowly until OUT's common mode is VCM
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | buffers, switches, clock generators, bias |
| DVDD | supply | 1.08 to 1.32 V | clkctl (kit standard cells), level shifter inputs and CKOUT |
| VSS | ground | 0 V | the one ground, both domains tap the same substrate |
| INP | in | VCM +-0.27 V | differential input, 1.05 Vpp for 1 Vpp out at fs/64 |
| INN | in | VCM +-0.27 V | differential input, the other half |
| OUTP | out | VCM -10.9 to +12.1 mV (row out_cm, run W), +-0.25 V | differential output, load 0.5 pF (the ADC's sampling capacitor) |
| OUTN | out | VCM -10.9 to +12.1 mV (row out_cm, run W), +-0.25 V | differential output, the other half |
| VCM | in | 1.80 V | preset level and vref's input (the plate references follow it), decoupled on chip |
| IREF | in | about AVDD - 1 V | 20 uA drawn out of the pin, the only bias reference |
| CLK | in | DVDD | master clock, 100 MHz |
| SPD | in | DVDD, asynchronous | low: fs = CLK/2 (50 MS/s), high: fs = CLK/8 (12.5 MS/s) at a quarter of the bias |
| RST_N | in | DVDD, asynchronous | low: sample clock stopped in p1, X1 and X2 preset to VCM |
| CKOUT | out | DVDD | p1 of half P shifted down, OUT is valid at its falling edge |

## Operating conditions

The filter is specified over the corners of its limits file, which span these conditions:

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| CLK | | 100 | | MHz |
| VCM | | 1.80 | | V |
| IREF, drawn out of the pin | | 20 | | uA |
| Load on OUTP, OUTN each | | 0.5 | | pF |

The PDK's process specification (SG13G2 Process Specification Rev. 1.2, sections 2.4 and 2.5) rates the hv MOS at a VGS of at most 3.3 V at 27 C, for a gate length of at least 0.6 um (NMOS) and 0.5 um (PMOS). It gives no drain to source rating but the breakdown BVDSS of at least 5.3 V (NMOS) and 5.3 V (PMOS).

The crossing run (X, bench vmax) found 3.752 V gate to source or drain at ss_hot_3v6, 3.448 V at the nominal AVDD of 3.3 V (at ss_pbcs), and 4.028 V drain to source at ss_hot_3v6.
The blocks whose devices exceed the 3.3 V VGS rating are, by corner, ff_cold_3v3 (mos_ff, AVDD 3.3 V, -20 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb, vref; ff_cold_3v6 (mos_ff, AVDD 3.6 V, -20 C): dshift, int_a, int_b, lshift, ncgen, ugb_buf, ugb_bufb, vref; ff_pwcs (mos_ff, AVDD 3.3 V, 27 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb, vref; ss_hot_3v3 (mos_ss, AVDD 3.3 V, 85 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb, vref; ss_hot_3v6 (mos_ss, AVDD 3.6 V, 85 C): dshift, int_a, int_b, lshift, ncgen, ugb_buf, ugb_bufb, vref; ss_pbcs (mos_ss, AVDD 3.3 V, 27 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb, vref; tt (mos_tt, AVDD 3.3 V, 27 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb, vref. The gate rating is exceeded in normal operation, which is the open item crossing_vgs_rating.
The drain to source voltage stays below the breakdown voltage.

## Performance

Every figure below comes from one of these recorded runs:

| Run | Command | Made | Source |
|---|---|---|---|
| W | `signoff run signoff/cunbiq.toml` | report of 2026-12-25 10:45 UTC, SIGNOFF OPEN | transistors, int_a from the extracted layout and every other block from the schematic |
| L | `signoff run signoff/int_a.toml` (`make layout`) | report of 2026-12-25 10:45 UTC, SIGNOFF OPEN | int_a alone, from the extracted layout |
| C | `make corners` | 2026-12-25 10:58 to 2026-12-25 11:29 UTC, commit 39c8e4a | extracted layout of int_a and the schematics of the other blocks |
| M | `make mc` | 2026-12-25 11:21 to 2026-12-25 12:37 UTC, commit 2ed0004 | extracted layout of int_a and the schematics of the other blocks |
| X | `make crossings` | 2026-12-25 10:53 to 2026-12-25 11:10 UTC, commit 39c8e4a | extracted layout of int_a and the schematics of the other blocks |
| D | `make model`, parameters model/tt.params (benches/model.py at corner tt, 3.3 V, 27 C) | page of 2026-12-25 08:01 UTC | model, at tt |

The worst value of each row is the one nearest to, or furthest beyond, its limits over the corners (tt, ss_hot, ss_cold, ff_cold) and the row's speeds. The margin is its distance to the nearest limit, in the row's unit, and negative where the row is missed.

| Row | Limit | Unit | Worst | Where | Margin | Status | Run |
|---|---|---|---|---|---|---|---|
| whole filter on transistors at typical, -3 dB frequency at 50 MS/s (main_typ) | at least 0.1224, at most 0.1496 | x fs | 0.1356 | tt spd=0 | 0.01324 | met | W |
| whole filter on transistors at every corner: gain at fs/4 below the DC gain, both speeds (stopband) | at most -20 | dB | -23.3 | ff_cold spd=1 | 3.305 | met | W |
| -3 dB frequency within 0.136 fs +-10%, both speeds, before any trim (cutoff) | at least 0.1224, at most 0.1496 | x fs | 0.1349 | ff_cold spd=0 | 0.01246 | met | W |
| gain at fs/10 within +-0.5 dB of the DC gain, both speeds (flat_fs10) | at least -0.5, at most 0.5 | dB | -0.1576 | ff_cold spd=0 | 0.3424 | met | W |
| passband gain at 1 MHz, fs = 50 MS/s (gain_1mhz) | at least 0.92, at most 0.98 | V/V | 0.9247 | ff_cold spd=0 | 0.004714 | met | W |
| THD at 1 Vpp differential output, coherent fs/64 input, 50 MS/s (thd) | at most -50 | dBc | -54.98 | ss_cold spd=0 | 4.98 | met | W |
| first integrator output settles to 0.1% within its phase, 50 MS/s (settle_int1) | at most 0.1 | % | 0.02779 | ss_hot spd=0 | 0.07221 | met | W |
| second integrator output settles to 0.1% within its phase, 50 MS/s (settle_int2) | at most 0.1 | % | 0.04222 | tt spd=0 | 0.05778 | met | W |
| differential output offset, untrimmed, 3 sigma of schematic mismatch at typical (offset) | at least -15, at most 15 | mV | 17.16 | tt spd=0, 3sigma of 30 samples | -2.159 | missed, open item | W |
| output noise, differential, Nyquist band, 50 MS/s (estimate from .noise and sampled kT/C) (noise) | at most 500 | uVrms | 427.7 | ss_hot spd=0 | 72.3 | met | W |
| power at 50 MS/s, typical (power_50) | at most 20 | mW | 19.54 | tt spd=0 | 0.4574 | met | W |
| power at 12.5 MS/s, typical (power_12) | at most 6 | mW | 4.969 | tt spd=1 | 1.031 | met | W |
| each buffer in its integrating loop: small-signal peaking, both bias settings (loop_peaking) | at most 1 | dB | 0 | tt spd=0 | 1 | met | W |
| from reset release after power-up to output within 1% of its settled value (startup) | at most 2000 | ns | 287.2 | ss_cold spd=0 | 1713 | met | W |
| model magnitude at fs/10 minus the transistors', same corner (model_agree) | at least -0.3, at most 0.3 | dB | 0.2127 | ff_cold spd=0 | 0.08729 | met | W, model against transistors |
| self-checking bench of the clock and mode logic around its model: failed checks (logic_bench) | at most 0 | count | 0 | tt | 0 | met | W |
| reset test in Icarus: outputs unknown after reset (logic_reset) | at most 0 | count | 0 | tt | 0 | met | W |
| stock OpenROAD flow on the logic: routing and DRC violations (flow_drc) | at most 0 | count | 0 | tt | 0 | met | W |
| worst setup slack, slow corner, 5% derate (setup_slow) | at least 0 | ns | 8.619 | tt | 8.619 | met | W |
| worst hold slack, slow corner, 5% derate (hold_slow) | at least 0 | ns | 0.3863 | tt | 0.3863 | met | W |
| worst setup slack, fast corner, 5% derate (setup_fast) | at least 0 | ns | 9.371 | tt | 9.371 | met | W |
| worst hold slack, fast corner, 5% derate (hold_fast) | at least 0 | ns | 0.1009 | tt | 0.1009 | met | W |
| THD at most -60 dBc under the thd row's condition (thd_60) | at most -60 | dBc | -54.98 | ss_cold spd=0 | -5.02 | missed (stretch) | W |
| a 100 MS/s setting (200 MHz master clock, SPD low) meets the cutoff row (cutoff_100) | at least 0.1224, at most 0.1496 | x fs |  |  |  | not measured (stretch) | W |
| gain at 1 MHz, 50 MS/s, tt alone (the row gain_1mhz at one corner, for the fault cd_fraction_decimal) (gain_1mhz_tt) | at least 0.92, at most 0.98 | V/V | 0.9525 | tt spd=0 | 0.02747 | met | W |
| OUT's common mode (mean of OUTP and OUTN at CKOUT's fall) less VCM in steady operation, the last three samples of the record, both speeds (out_cm) | at least -30, at most 30 | mV | 12.07 | ff_cold spd=0 | 17.93 | met | W |
| DC gain at 50 MS/s, tt, for the goal gain_step_pct (gain_dc_50_tt) | no limit | V/V | 0.9455 | tt spd=0 |  | measured (stretch) | W |
| DC gain at 12.5 MS/s, tt, for the goal gain_step_pct (gain_dc_12_tt) | no limit | V/V | 0.9464 | tt spd=1 |  | measured (stretch) | W |
| DC gain at 50 MS/s, ss_hot, for the goal gain_step_pct (gain_dc_50_ss_hot) | no limit | V/V | 0.9407 | ss_hot spd=0 |  | measured (stretch) | W |
| DC gain at 12.5 MS/s, ss_hot, for the goal gain_step_pct (gain_dc_12_ss_hot) | no limit | V/V | 0.963 | ss_hot spd=1 |  | measured (stretch) | W |
| DC gain at 50 MS/s, ss_cold, for the goal gain_step_pct (gain_dc_50_ss_cold) | no limit | V/V | 0.9497 | ss_cold spd=0 |  | measured (stretch) | W |
| DC gain at 12.5 MS/s, ss_cold, for the goal gain_step_pct (gain_dc_12_ss_cold) | no limit | V/V | 0.9597 | ss_cold spd=1 |  | measured (stretch) | W |
| DC gain at 50 MS/s, ff_cold, for the goal gain_step_pct (gain_dc_50_ff_cold) | no limit | V/V | 0.9186 | ff_cold spd=0 |  | measured (stretch) | W |
| DC gain at 12.5 MS/s, ff_cold, for the goal gain_step_pct (gain_dc_12_ff_cold) | no limit | V/V | 0.9234 | ff_cold spd=1 |  | measured (stretch) | W |

| Row | Limit | Unit | Worst | Where | Margin | Status | Run |
|---|---|---|---|---|---|---|---|
| int_a alone, extracted, loaded as in the filter: X1's output V1 settles to 0.1% within p1 at 50 MS/s (int_a_settle) | at most 0.1 | % | 0.03565 | ss_hot spd=0 | 0.06435 | met | L |

The noise row is an estimate from .noise of each loaded buffer and the sampled kT/C of each switched capacitor, because ngspice has no periodic noise analysis and its devices are silent in transient. The offset row takes 3 sigma of 30 fixed-seed mismatch samples at tt about their mean.

The thd bench runs with a 1 ns maximum time step, to which THD at ss_cold is sensitive. With a finer step it is worse than -55 dBc there, so only the specification's -50 dBc is claimed.

### Power

AVDD and DVDD together, averaged over whole periods by the resp bench (run W). The rows judge tt alone.

| Speed | Limit (tt) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 50 MS/s (SPD low) | at most 20 mW | 19.54 mW | 17.24 mW | 17.18 mW | 21.98 mW |
| 12.5 MS/s (SPD high) | at most 6 mW | 4.969 mW | 4.408 mW | 4.384 mW | 5.597 mW |

At 50 MS/s, ss_hot, ss_cold, ff_cold, the bench drives the analog core (cunbiq_core) from bench sources at the level shifters' inputs, so the power there leaves out the logic's own.
At 12.5 MS/s, tt, ss_hot, ss_cold, ff_cold, the bench drives the analog core (cunbiq_core) from bench sources at the level shifters' inputs, so the power there leaves out the logic's own.

## Curves

![Magnitude response](datasheet_magnitude.png)

Magnitude response from the impulse response of the resp bench at each corner (run W, transistors, int_a from the extracted layout and every other block from the schematic), and the ideal H(z). The markers are the model's gain at DC, fs/10 and fs/4 and its -3 dB point at tt (run D), whose whole sweep is [its own plot](model_sweep.png).

![Model spectrum](model_spectrum.png)

The model's 4096-point output spectrum for a coherent fs/64 tone at 1 Vpp differential output and 50 MS/s (run D): THD -89.5 dBc, SFDR 89.5 dB.

![Settling](datasheet_settling.png)

Settling error of int_a's output V1 and of OUT over the stretched transfer phase that settles worst, from the settle bench at each corner (run W). The dotted lines mark the nominal end of the phase and the dashed line the 0.1 % limit.

![int_a layout](int_a_layout.png)

int_a as drawn in Magic (`make layout-png`), 23650.2 um2 (run L). Run W simulates it from its extracted layout.

## Other recorded runs

| Run | Page | What it adds |
|---|---|---|
| C | doc/results/corners.md | Gain at 1 MHz 0.9247 to 0.9574 V/V; Gain at fs/10 less the DC gain -0.1576 to 0.107 dB; -3 dB frequency 0.1349 to 0.1356 x fs; THD, 1 Vpp differential -70.17 to -54.98 dBc |
| M | doc/results/mc.md | THD from 30 of 30 samples: mean -62.59 dBc, sigma 0.378 dB, worst -62 (26) |
| X | doc/results/crossings.md | 23 rows, 4 missed: ugb_buf's level shift at VCM, budget +-20 mV over corners (-92.735 mV at sf_hot_3v0); ugb_bufb's level shift at VCM, budget +-20 mV over corners (-83.512 mV at sf_hot_3v0); highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V (3.7519 V at ss_hot_3v6); highest gate to source or drain voltage of any MOS at the nominal AVDD, against the hv MOS rating of 3.3 V (3.4481 V at ss_pbcs) |
| L | doc/results/layout.md | int_a 23650.2 um2, DRC pass (no violation) |
| D | doc/results/model.md | -3 dB at 0.1368 fs (50 MS/s) and 0.1368 fs (12.5 MS/s), THD -89.5 dBc |

## Open items

Each row of signoff/pending is a row of the specification or a part that is not met or not built yet.

| Item | Reason |
|---|---|
| buffer_level_shift | the buffers' own level shift against the architecture's +-20 mV over corners (make crossings X3 on commit 39c8e4a, as in X2): ugb_buf / ugb_bufb -92.7 / -83.5 mV at mos_sf, 3.0 V, 85 C and +65.8 / +71.9 mV at mos_fs, 3.0 V, -20 C; its effect on OUT is now cancelled at its cause by vref (replicas of ugb_buf set the plate references, and a slow trim takes out what the clocked filter adds, design note 39): OUT's common mode in steady operation +4.7 / -10.9 / -5.4 / +12.1 mV at tt / ss_hot / ss_cold / ff_cold at 50 MS/s (row out_cm, R8) and -9.3 / -9.5 / -0.0 / +1.6 mV at mos_sf hot and cold, mos_fs hot and cold, 3.0 V (row out_cm_sf_fs, X3); the buffers' shift itself is unchanged |
| crossing_vgs_rating | DR-10 and RV-5: at AVDD 3.3 V the gates see 3.43 to 3.45 V against their source or drain at tt, ff_pwcs, ss_pbcs, ff_cold_3v3 and ss_hot_3v3 (row vgs_rating_3v3, make crossings X3 on commit 39c8e4a, doc/results/crossings.md; 3.76 to 3.80 V before, design note 41), against the kit's 3.3 V VGS rating. Three attempts recorded: lshift's charge-cancelling devices MNC1 and MNC2, ncgen's NAND inputs reordered, ncgen's delay stages as short-channel inverters. What remains: PRSTQ and PRSTQB kicked by 0.13 V through about 5.7 fF of int_a's drawn wiring from P2 and P2B, and 0.06 to 0.09 V edge kicks in ordinary gates. At AVDD 3.6 V, the top of the specification's supply range, every full-swing gate carries 3.6 V and more (row vgs_rating: 3.74 / 3.75 V at ff_cold_3v6 / ss_hot_3v6 in X3, 4.14 V in X1): a conflict of the specification's supply range with the kit's rating that the datasheet states; the buffers' kick devices (xmnki, gate at KN, drain at AVDD) carry 3.60 V once the kick is over |
| lshift_delay | the architecture's lshift budget "delay and duty error <= 0.1 ns" holds for the duty error (-0.072 to +0.090 ns at the crossings, X3) but not for the delay itself (0.52 to 1.04 ns, X3, doc/results/crossings.md; 0.51 to 0.96 ns in X2, before lshift's charge-cancelling devices), if it is meant literally |
| thd_tolerance | thd's settings against the aim that halving the tolerance moves THD by at most 1 dB: at tt, reltol 1e-3 gives -60.97 dBc, 5e-4 -61.06 and 2.5e-4 -61.79 (scratch copies of the run folder); on the design before design note 20, halving every tolerance with a 0.5 ns maximum step moved it 1.9 dB; the row holds with about 11 dB of margin |
| cunbiq:spec:offset | the offset row, 3 sigma about the mean of 30 fixed-seed samples at tt: -14.77 / +17.16 mV (sigma 5.32 mV, mean +1.19) in R8 (and the same in the clean run of commit f5ad6b3), against +-15 mV; R7 read -14.21 / +13.03 (sigma 4.54) on draws that this cut's added devices (vref, IB7, lshift's MNC1 and MNC2) have since moved, and vref itself does not enter it (samples 8 and 9 with the halves' plate references on VCM read 12.53 and 14.96 mV against 12.66 and 14.94). At DC only th's and int_a's buffers reach OUT (0.94 s_t + 1.94 s_a, design note 39; int_b's shift moves V1 only), which at ugb_buf's 1.33 mV sigma gives about 4.1 mV of the 5.3; the rest, about 3.4 mV, is not split yet (int_a's switch charge is the likely part). Attempt 1: ugb_bufb's PMOS follower at L = 0.6 um (W 1200 um) took sigma to 4.90 mV over 25 samples but settle_int2 to 0.086 % at tt and 0.190 % at ss_hot, so it was taken back. The aim of 12 mV at 3 sigma is open: ugb_buf's followers and mirrors, which int_a's drawing holds, are the next lever |
| ci_cost | the CI cost against the architecture's 200 core-minutes and the 30-minute aim: R8 (clean clone of commit 65bf519, 8 cores, nothing else running) took 39.5 minutes and 228.4 core-minutes of user time, 235.0 minutes summed over its runs (README, CI cost); the first clean run of this cut took 45.1 minutes and 240 core-minutes, before the Cd fault was aimed at tt alone and resp at 50 MS/s ran on the core away from 3.3 V (design note 44). The largest parts: resp 63.6, offset 58.5, thd 33.6, model 25.0, startup 23.2 |
| stretch_cutoff_100 | the stretch row cutoff_100 (100 MS/s from a 200 MHz CLK), in R8: 0.1387 fs at ff_cold (at least 0.1224), 0.1203 at tt and 0.0750 at ss_cold (0.1261, 0.1394 and 0.0905 at tt, ff_cold and ss_cold in R7); at ss_hot the post script finds the input pulse's edge within 0.1 T of a sample instant and gives no value. p1 is 2.1 ns longer than p2 (design note 20), which leaves p2 about 3 ns at 200 MHz |
| int_a:lvs:int_a | tool: signoff's lvs sends a cell whose schematic holds an isolbox to the kit's KLayout deck and stops there ("in the schematic, xbuf/XDISO uses isolbox, which is neither a defined subcircuit nor a device of the kit"); the deck itself leaves the box's n-terminal unconnected (tests/extract/README.md). The own check standing in: `make layout-files` runs `signoff extract layout/int_a_magic.toml int_a`, Magic and netgen matching the drawing to the schematic without its isolbox, and fails on a difference in wiring, device kinds or sizes (the planted fault cb_drop_on_cay is caught there); the isolbox's drawn size (16.12 x 17.16 um) is held to the schematic's by hand |
| cunbiq:goals:gain_step_pct | the DC gain at 12.5 MS/s against 50 MS/s (resp, gain_dc, R8, design note 40): +0.09 % at tt (0.9464 / 0.9455), +2.37 % at ss_hot (0.9630 / 0.9407), +1.05 % at ss_cold (0.9597 / 0.9497), +0.52 % at ff_cold (0.9234 / 0.9186) against 1 %. Three attempts recorded: CKOUT ahead of P1A (3.7 % to 0.2 % at tt, 1.26 % at ss_hot), the capacitors refitted for it (0.09 % at tt), and th or int_b at twice the bias in scratch runs (th: ss_hot at 50 MS/s 0.9377 to 0.9432; int_b: no change). At ss_hot 0.99 % comes with the time per phase (12.5 MS/s timing at full bias), so th's drive of Ca, Cc and Cd in p2 carries part of it; the rest is not located |
| vref_trim_start | OUT's common mode 20 periods after reset release, before vref's trim has settled (resp, out_cm_start_mv, printed and not judged, R8): +13.7 / -40.6 / -10.5 / +20.7 mV at tt / ss_hot / ss_cold / ff_cold at 50 MS/s, +3.5 / -9.8 / -6.9 / +14.5 mV at 12.5 MS/s; in steady operation (row out_cm) +4.7 / -10.9 / -5.4 / +12.1 mV and +2.1 / -5.4 / -3.2 / +12.0 mV (design note 39) |
| thd_ss_cold | THD at ss_cold fell from -63.4 dBc (R7) to -55.0 dBc (1 ns maximum time step; worse than -55 dBc with a finer step) in R8: the row (-50 dBc) holds, the stretch row thd_60 is missed there; the other corners read -63.3 / -62.0 / -70.2 dBc. vref is not its cause: R8's thd run at ss_cold rerun by hand with both halves' plate references on VCM (vref's outputs open) read -54.7 dBc. Not split further: the clock path's shorter p2 at 3.0 V and -20 C (design note 41) and CKOUT's earlier fall (design note 40) came in the same cut |
