Written by `make datasheet` (scripts/datasheet.py) from recorded runs only.

# cunbiq datasheet

cunbiq is a pseudo-differential switched-capacitor low-pass biquad on IHP SG13G2, for the receive path of a network PHY ahead of its sideband ADC. Its active elements are unity-gain buffers (complementary source followers, an NMOS follower in an isolbox driving a PMOS follower) in place of op-amps. It realises H(z) = (0.1596 z^2 + 0.0695 z + 0.1596) / (z^2 - 1.043 z + 0.455).

## Features

- Low-pass biquad, flat to fs/10, at 50 MS/s (SPD low) or 12.5 MS/s (SPD high) with the same capacitors and a quarter of the bias.
- -3 dB frequency 0.1356 to 0.1366 fs over corners and both speeds, with no trim (run W).
- THD -61.2 dBc or better at 1 Vpp differential output (run W).
- Power 18.8 mW at 50 MS/s and 4.77 mW at 12.5 MS/s, typical (run W).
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
 IREF --> [bias] --> one reference current to each of the 6 buffers, x1/4 when SPDQ is high
 VCM  --> plate reference and preset level, decoupled on chip (6 pF)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | buffers, switches, clock generators, bias |
| DVDD | supply | 1.08 to 1.32 V | clkctl (kit standard cells), level shifter inputs and CKOUT |
| VSS | ground | 0 V | the one ground, both domains tap the same substrate |
| INP | in | VCM +-0.27 V | differential input, 1.05 Vpp for 1 Vpp out at fs/64 |
| INN | in | VCM +-0.27 V | differential input, the other half |
| OUTP | out | VCM' +-0.25 V | differential output, load 0.5 pF (the ADC's sampling capacitor) |
| OUTN | out | VCM' +-0.25 V | differential output, the other half |
| VCM | in | 1.80 V | plate reference and preset level, decoupled on chip |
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

The crossing run (X, bench vmax) found 4.139 V gate to source or drain at ff_cold_3v6 and 4.236 V drain to source at ff_cold_3v6.
The blocks whose devices exceed the 3.3 V VGS rating are, by corner, ff_cold_3v6 (mos_ff, AVDD 3.6 V, -20 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb; ss_hot_3v6 (mos_ss, AVDD 3.6 V, 85 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb; tt (mos_tt, AVDD 3.3 V, 27 C): dshift, int_a, lshift, ncgen, ugb_buf, ugb_bufb. The gate rating is exceeded in normal operation, which is the open item crossing_vgs_rating.
The drain to source voltage stays below the breakdown voltage.

## Performance

Every figure below comes from one of these recorded runs:

| Run | Command | Made | Source |
|---|---|---|---|
| W | `signoff run signoff/cunbiq.toml` | report of 2026-12-25 02:09 UTC, SIGNOFF PASS | transistors, int_a from the extracted layout and every other block from the schematic |
| L | `signoff run signoff/int_a.toml` (`make layout`) | report of 2026-12-25 02:14 UTC, SIGNOFF OPEN | int_a alone, from the extracted layout |
| C | `make corners` | 2026-12-25 01:17 to 2026-12-25 01:54 UTC, commit 9e858e2 | extracted layout of int_a and the schematics of the other blocks |
| M | `make mc` | 2026-12-25 02:05 to 2026-12-25 03:06 UTC, commit 9e858e2 with local changes | extracted layout of int_a and the schematics of the other blocks |
| X | `make crossings` | 2026-12-25 01:33 to 2026-12-25 02:04 UTC, commit 9e858e2 | extracted layout of int_a and the schematics of the other blocks |
| D | `make model`, parameters model/tt.params (benches/model.py at corner tt, 3.3 V, 27 C) | page of 2026-12-25 02:32 UTC | model, at tt |

The worst value of each row is the one nearest to, or furthest beyond, its limits over the corners (tt, ss_hot, ss_cold, ff_cold) and the row's speeds. The margin is its distance to the nearest limit, in the row's unit, and negative where the row is missed.

| Row | Limit | Unit | Worst | Where | Margin | Status | Run |
|---|---|---|---|---|---|---|---|
| whole filter on transistors at typical, -3 dB frequency at 50 MS/s (main_typ) | at least 0.1224, at most 0.1496 | x fs | 0.136 | tt spd=0 | 0.01356 | met | W |
| whole filter on transistors at every corner: gain at fs/4 below the DC gain, both speeds (stopband) | at most -20 | dB | -22.94 | ff_cold spd=1 | 2.942 | met | W |
| -3 dB frequency within 0.136 fs +-10%, both speeds, before any trim (cutoff) | at least 0.1224, at most 0.1496 | x fs | 0.1366 | tt spd=1 | 0.01301 | met | W |
| gain at fs/10 within +-0.5 dB of the DC gain, both speeds (flat_fs10) | at least -0.5, at most 0.5 | dB | 0.1297 | ss_cold spd=1 | 0.3703 | met | W |
| passband gain at 1 MHz, fs = 50 MS/s (gain_1mhz) | at least 0.92, at most 0.98 | V/V | 0.9346 | ff_cold spd=0 | 0.0146 | met | W |
| THD at 1 Vpp differential output, coherent fs/64 input, 50 MS/s (thd) | at most -50 | dBc | -61.17 | ff_cold spd=0 | 11.17 | met | W |
| first integrator output settles to 0.1% within its phase, 50 MS/s (settle_int1) | at most 0.1 | % | 0.03304 | ss_hot spd=0 | 0.06696 | met | W |
| second integrator output settles to 0.1% within its phase, 50 MS/s (settle_int2) | at most 0.1 | % | 0.04223 | tt spd=0 | 0.05777 | met | W |
| differential output offset, untrimmed, 3 sigma of schematic mismatch at typical (offset) | at least -15, at most 15 | mV | -14.21 | tt spd=0, 3sigma of 30 samples | 0.7896 | met | W |
| output noise, differential, Nyquist band, 50 MS/s (estimate from .noise and sampled kT/C) (noise) | at most 500 | uVrms | 420.2 | ss_hot spd=0 | 79.8 | met | W |
| power at 50 MS/s, typical (power_50) | at most 20 | mW | 18.76 | tt spd=0 | 1.236 | met | W |
| power at 12.5 MS/s, typical (power_12) | at most 6 | mW | 4.771 | tt spd=1 | 1.229 | met | W |
| each buffer in its integrating loop: small-signal peaking, both bias settings (loop_peaking) | at most 1 | dB | 0 | tt spd=0 | 1 | met | W |
| from reset release after power-up to output within 1% of its settled value (startup) | at most 2000 | ns | 269.1 | ss_hot spd=0 | 1731 | met | W |
| model magnitude at fs/10 minus the transistors', same corner (model_agree) | at least -0.3, at most 0.3 | dB | 0.264 | ff_cold spd=0 | 0.03601 | met | W, model against transistors |
| self-checking bench of the clock and mode logic around its model: failed checks (logic_bench) | at most 0 | count | 0 | tt | 0 | met | W |
| reset test in Icarus: outputs unknown after reset (logic_reset) | at most 0 | count | 0 | tt | 0 | met | W |
| stock OpenROAD flow on the logic: routing and DRC violations (flow_drc) | at most 0 | count | 0 | tt | 0 | met | W |
| worst setup slack, slow corner, 5% derate (setup_slow) | at least 0 | ns | 8.619 | tt | 8.619 | met | W |
| worst hold slack, slow corner, 5% derate (hold_slow) | at least 0 | ns | 0.3863 | tt | 0.3863 | met | W |
| worst setup slack, fast corner, 5% derate (setup_fast) | at least 0 | ns | 9.371 | tt | 9.371 | met | W |
| worst hold slack, fast corner, 5% derate (hold_fast) | at least 0 | ns | 0.1009 | tt | 0.1009 | met | W |
| THD at most -60 dBc under the thd row's condition (thd_60) | at most -60 | dBc | -61.17 | ff_cold spd=0 | 1.171 | met (stretch) | W |
| a 100 MS/s setting (200 MHz master clock, SPD low) meets the cutoff row (cutoff_100) | at least 0.1224, at most 0.1496 | x fs |  |  |  | not measured (stretch) | W |

| Row | Limit | Unit | Worst | Where | Margin | Status | Run |
|---|---|---|---|---|---|---|---|
| int_a alone, extracted, loaded as in the filter: X1's output V1 settles to 0.1% within p1 at 50 MS/s (int_a_settle) | at most 0.1 | % | 0.0376 | ss_hot spd=0 | 0.0624 | met | L |

The noise row is an estimate from .noise of each loaded buffer and the sampled kT/C of each switched capacitor, because ngspice has no periodic noise analysis and its devices are silent in transient. The offset row takes 3 sigma of 30 fixed-seed mismatch samples at tt about their mean.

### Power

AVDD and DVDD together, averaged over whole periods by the resp bench (run W). The rows judge tt alone.

| Speed | Limit (tt) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 50 MS/s (SPD low) | at most 20 mW | 18.76 mW | 16.6 mW | 16.55 mW | 21.11 mW |
| 12.5 MS/s (SPD high) | at most 6 mW | 4.771 mW | 4.235 mW | 4.214 mW | 5.367 mW |

At 12.5 MS/s the bench drives the analog core (cunbiq_core) from bench sources at the level shifters' inputs, so this power leaves out the logic's own.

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
| C | doc/results/corners.md | Gain at 1 MHz 0.9346 to 0.9475 V/V; Gain at fs/10 less the DC gain -0.1186 to 0.1099 dB; -3 dB frequency 0.1356 to 0.136 x fs; THD, 1 Vpp differential -65.28 to -61.17 dBc |
| M | doc/results/mc.md | THD from 30 of 30 samples: mean -64.67 dBc, sigma 1.39 dB, worst -62.54 (2) |
| X | doc/results/crossings.md | 21 rows, 3 missed: ugb_buf's level shift at VCM, budget +-20 mV over corners (-92.735 mV at sf_hot_3v0); ugb_bufb's level shift at VCM, budget +-20 mV over corners (-83.512 mV at sf_hot_3v0); highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V (4.1394 V at ff_cold_3v6) |
| L | doc/results/layout.md | int_a 23650.2 um2, DRC pass (no violation) |
| D | doc/results/model.md | -3 dB at 0.1368 fs (50 MS/s) and 0.1368 fs (12.5 MS/s), THD -89.5 dBc |

## Open items

Each row of signoff/pending is a row of the specification or a part that is not met or not built yet.

| Item | Reason |
|---|---|
| buffer_level_shift | the buffers' level shift against the architecture's +-20 mV over corners (make crossings X2 on commit 9e858e2, doc/results/crossings.md): ugb_buf / ugb_bufb -92.7 / -83.5 mV at mos_sf, 3.0 V, 85 C and +65.8 / +71.9 mV at mos_fs, 3.0 V, -20 C, -44.8 / -43.0 mV at ff, 3.0 V, 85 C, +19.1 / +32.3 mV at ss, 3.0 V, -20 C, moving OUT's common mode about 2.9 times that; the gain at VCM +-0.45 V holds (0.985 or more); a replica buffer that sets the plate and preset reference is the proposed fix, not built (design note 11) |
| crossing_vgs_rating | DR-10: hv devices in lshift, ncgen and dshift see up to 4.14 V gate to drain or source at AVDD 3.6 V (3.76 V at 3.3 V, from edge overshoot), and the buffers' kick devices (xmnki in ugb_buf and ugb_bufb, gate at KN, drain at AVDD) 3.60 V once the kick is over, against the kit's 3.3 V VGS rating (bench vmax in make crossings, doc/results/crossings.md) |
| lshift_delay | the architecture's lshift budget "delay and duty error <= 0.1 ns" holds for the duty error (-0.066 to +0.075 ns at the crossings) but not for the delay itself (0.51 to 0.96 ns, doc/results/crossings.md), if it is meant literally |
| thd_tolerance | thd's settings against the aim that halving the tolerance moves THD by at most 1 dB: at tt, reltol 1e-3 gives -60.97 dBc, 5e-4 -61.06 and 2.5e-4 -61.79 (scratch copies of the run folder); on the design before design note 20, halving every tolerance with a 0.5 ns maximum step moved it 1.9 dB; the row holds with about 11 dB of margin |
| offset_margin | the offset row is met with the halves' cascode biases apart, 3 sigma -14.21 / +13.03 mV about the mean in R7 (sigma 4.54 mV), against an aim of 13 mV or less that would leave margin for a fresh draw; the source of the spread after the bias followers were added (their level diodes at L = 0.5 um are a likely one) has not been checked by a run |
| ci_cost_quiet | the CI cost of this cut is not measured on a quiet machine: R7 took 383.8 minutes summed over its runs while 12 to 15 simulations shared 8 cores (README, CI cost); R6's quiet 156.4 core-minutes scaled for resp's longer runs gives about 186, an estimate against the architecture's 200 |
| stretch_cutoff_100 | the stretch row cutoff_100 (100 MS/s from a 200 MHz CLK), in R7: 0.1261 fs at tt and 0.1394 at ff_cold (at least 0.1224), 0.0905 at ss_cold; at ss_hot the post script finds the input pulse's edge within 0.1 T of a sample instant and gives no value. p1 is 2.1 ns longer than p2 (design note 20), which leaves p2 about 3 ns at 200 MHz |
| int_a:lvs:int_a | tool: signoff's lvs sends a cell whose schematic holds an isolbox to the kit's KLayout deck and stops there ("in the schematic, xbuf/XDISO uses isolbox, which is neither a defined subcircuit nor a device of the kit"); the deck itself leaves the box's n-terminal unconnected (tests/extract/README.md). The own check standing in: `make layout-files` runs `signoff extract layout/int_a_magic.toml int_a`, Magic and netgen matching the drawing to the schematic without its isolbox, and fails on a difference in wiring, device kinds or sizes (the planted fault cb_drop_on_cay is caught there); the isolbox's drawn size (16.12 x 17.16 um) is held to the schematic's by hand |
