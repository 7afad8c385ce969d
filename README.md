# cunbiq

A pseudo-differential switched-capacitor low-pass biquad for the receive path of a network PHY,
ahead of its sideband ADC, on IHP SG13G2 (sg13_hv MOS at 3.3 V, cap_cmim). Its active elements are
unity-gain buffers (complementary source followers: an NMOS follower in an isolbox driving a PMOS
follower) in place of op-amps. It realises

    H(z) = (0.1596 z^2 + 0.0695 z + 0.1596) / (z^2 - 1.043 z + 0.455)

flat to fs/10 at 50 MS/s, -3 dB at 0.136 fs, with SPD selecting 50 MS/s (low) or 12.5 MS/s (high,
same capacitors, a quarter of the bias). Status: second cut on transistors, every block as a
schematic; nothing is drawn yet, so every figure below is from the schematic.

```
                +------------- Cc, Cd: Vh into X2 --------------+
                |                                               v
 INP --[th]--Vh-+--> [int_a] +Ca in, -Cb back --V1--> [int_b] +Ce1 in, -Ce2 damping --+--> OUTP
                         ^                                                           |   0.5 pF
                         +---------------- Cb: OUT into X1 --------------------------+
 INN --[th]-- the same half, mirrored -----------------------------------------------+--> OUTN
 each half has its own [ncgen]: CK33 -> p1, p2, advanced p1a, p2a, their complements, and P1D;
 p1 (transfer) is about 2 ns longer than p2 (sampling); twin buffers of the two halves share
 their cascode bias

 DVDD 1.2 V:  CLK, RST_N, SPD --> [clkctl] --CKS, SPDB, PRST--> [lshift] x3 --> CK33, SPDQ, PRSTQ
 AVDD 3.3 V:  ncgen(P).P1D --> [dshift] --> CKOUT (DVDD): OUT is valid at its falling edge
 IREF --> [bias] --> one reference current to each of the 6 buffers, x1/4 when SPDQ is high
 VCM  --> plate reference and preset level, decoupled on chip (6 pF)
```

## Results

All figures are from the **schematic**: the xschem netlists with estimated wire loads, the logic as
its Yosys netlist of kit cells where a bench includes it. None is from an extracted layout or from
the model, since neither exists yet. The runs:

- **R3**: `signoff run signoff/cunbiq.toml` in a clean clone of commit 25492a7 (`bash .ci/run`, 8 cores),
  at the corners of the limits file (tt; ss_hot: ss, 3.0 V, 85 C; ss_cold: ss, 3.0 V, -20 C;
  ff_cold: ff, 3.6 V, -20 C). Its verdict: SIGNOFF OPEN, with every failure on signoff/pending.
- **B2**: `signoff sim signoff/cunbiq.toml buf --corner tt` and `... --samples 30` (block bench).
- **X1**: `make crossings`, whose figures are in doc/results/crossings.md; **C1** and **M1**:
  `make corners` and `make mc` (doc/results/corners.md, doc/results/mc.md).

| Figure (row) | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| -3 dB, 50 MS/s (main_typ, cutoff) | 0.1224-0.1496 fs | 0.1361 | 0.1351 | 0.1358 | 0.1358 | R3 | met |
| -3 dB, 12.5 MS/s (cutoff) | 0.1224-0.1496 fs | 0.1366 | 0.1361 | 0.1362 | 0.1365 | R3 | met |
| gain at 1 MHz, 50 MS/s (gain_1mhz) | 0.92-0.98 | 0.9648 | 0.9457 | 0.9550 | 0.9604 | R3 | met |
| gain at fs/10 less DC, 50 MS/s (flat_fs10) | +-0.5 dB | 0.0642 | 0.0362 | 0.0999 | -0.0159 | R3 | met |
| gain at fs/10 less DC, 12.5 MS/s (flat_fs10) | +-0.5 dB | 0.0960 | 0.1086 | 0.1233 | 0.0362 | R3 | met |
| gain at fs/4 less DC, 50 MS/s (stopband) | <= -20 dB | -24.1 | -25.9 | -25.2 | -23.6 | R3 | met |
| gain at fs/4 less DC, 12.5 MS/s (stopband) | <= -20 dB | -23.7 | -24.5 | -24.5 | -23.2 | R3 | met |
| THD, 1 Vpp diff., fs/64 (thd) | <= -50 dBc | -60.9 | -69.9 | -63.3 | -64.1 | R3 | met |
| int_a settling in its phase (settle_int1) | <= 0.1 % | 0.00574 | 0.214 | 0.0916 | 0.00534 | R3 | **missed**, pending |
| int_b settling in its phase (settle_int2) | <= 0.1 % | 0.021 | 0.246 | 0.214 | 0.00724 | R3 | **missed**, pending |
| offset, 30 samples at tt (offset) | +-15 mV | -15.23 / +14.33 mV (3 sigma about the mean) | | | | R3 | **missed**, pending |
| noise estimate, diff., Nyquist band (noise) | <= 500 uVrms | 373.9 | 403.6 | 337.1 | 349.0 | R3 | met |
| power, 50 MS/s (power_50) | <= 20 mW | 17.76 mW | (15.72) | (15.68) | (19.97) | R3 | met |
| power, 12.5 MS/s, logic left out (power_12) | <= 6 mW | 4.52 mW | (4.01) | (3.99) | (5.07) | R3 | met |
| loop peaking, both bias settings (loop_peaking) | <= 1 dB | 0.004 | 0.003 | 0.004 | 0.005 | R3 | met |
| start-up to 1% after reset, 1 us ramp (startup) | <= 2000 ns | 267.0 | 269.1 | 267.7 | 265.8 | R3 | met |
| model magnitude at fs/10 (model_agree) | +-0.3 dB | | | | | | not built, pending |

Values in parentheses are not judged at that corner. What is open: settling at ss_hot and ss_cold,
where the loops' own time constants are too slow once the bias tail is gone (design notes 19 to
21); offset, whose 3 sigma sits at the limit (design note 21); the buffers' level shift over
corners and at the mos_sf / mos_fs crossings; the hv devices' gate voltage at AVDD 3.6 V. Each is a
row of signoff/pending with its figures. Under mismatch (M1) the resp bench gives no response
figures in 29 of 30 samples, because its baseline is taken while the output still settles to its
offset (listed as resp_under_mismatch); THD over the same samples is -60.73 dBc on average.

Which benches include what: resp at 50 MS/s, startup and the planted fault run the logic as kit
cells. thd, offset, settle and resp at 12.5 MS/s run the analog core alone, with CKS, SPDB and PRST
from bench sources at the level shifters' DVDD inputs (benches/core_env.spice), because none of
their figures depends on the logic's analog behaviour and both halves share one CK33. So power at
12.5 MS/s leaves out the logic's own, which was 0.029 mW at tt (4.088 mW with the kit cells, 4.059
without, before the bias sharing).

The noise figure is an **estimate** (ngspice has no periodic noise analysis): .noise of each
loaded buffer and sampled kT/C of each switched capacitor, each through the charge model with the
fitted strays. benches/noise.py prints every term, the buffers' guard figures and the loop factors.
Power is AVDD and DVDD together, over whole periods.

The buffers (B2, at tt):

| Buffer | Used in | Supply current | Gain | Output gm | -3 dB into its load | Loop factor 1/(1-A.beta) | Level-shift sigma (mean), 30 samples |
|---|---|---|---|---|---|---|---|
| ugb_buf | th, int_a | 0.497 mA | 0.987 | 3.36 mS | 239 MHz into 1.5 pF | int_a: 2.29 | 1.43 mV (-4.3 mV) |
| ugb_bufb | int_b | 1.194 mA | 0.983 | 9.33 mS | 322 MHz into 2.5 pF | int_b: 2.97 | 1.86 mV (-0.4 mV) |

The loop factors come from R3's noise bench at tt (A from .ac of the loaded buffer, beta from the
capacitor units and fitted strays). Every bench that starts from an operating point sets a nodeset
on each buffer's follower source and stops if it sits outside the biased state, because the kit's
isolbox diode model has a false DC solution there (design note 15).

## CI cost

Core-minutes per bench of R3, from the start and end times of each run's logs
(`python3 scripts/ci_cost.py build/signoff/cunbiq`); each run takes one core:

| Configuration | Bench | Logged steps (runs and post scripts) | Core-minutes | Longest step (min) |
|---|---|---|---|---|
| cunbiq | fault cb_plates_crossed | 4 | 6.3 | 6.3 |
| cunbiq | loop | 8 | 0.2 | 0.0 |
| cunbiq | noise | 4 | 0.3 | 0.1 |
| cunbiq | offset | 60 | 39.7 | 1.7 |
| cunbiq | resp | 24 | 44.5 | 6.7 |
| cunbiq | settle | 8 | 7.9 | 2.5 |
| cunbiq | startup | 8 | 17.9 | 4.9 |
| cunbiq | thd | 8 | 26.7 | 8.5 |
| all | | 124 | 143.4 | |

`make test` took 1510 s of wall time in R3 on an 8-core machine, of which the sign-off's rows took
1121 s and the planted fault 381 s; pytest and the isolbox test cell take seconds. No run took
more than 10 minutes. The logic's kit cells cost about half of each whole-filter run and the
points it adds at every CLK edge (design note 23), which is why only resp at 50 MS/s, startup and
the planted fault keep them.

## Set-up and test

Two commands, from a clone on a machine with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk),
ngspice, xschem, Yosys (with read_slang built in), Icarus Verilog, KLayout, Magic, netgen and the
sign-off command `signoff`:

    bash .ci/run        # installs what the project uses (numpy, scipy, pytest), then runs make test
    make typ SPD=0      # the whole filter at typical: gain at 1 MHz, at fs/10, -3 dB, THD (SPD=1: 12.5 MS/s)

`make test` runs the project's own tests (pytest: the charge model, the measurements, the raw-file
reader; `make extract-iso`: the isolbox test cell) and then `signoff run` whole on each
configuration in signoff/. **`signoff` is a tool this project needs**: it is the project's
sign-off, installed on the machine, and it judges what the project builds. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which CI prints; this cut ends OPEN.

Outside CI, `make crossings` runs each block's shortest bench once at the crossings that the
specification's ranges allow (signoff/crossings/crossings.toml): MOS ss cold and ff hot at 3.0 V,
ff with wcs passives and ss with bcs passives, mos_sf and mos_fs at 3.0 V hot and cold, lshift and
ncgen at mos_sf and mos_ss with AVDD 3.6 V, DVDD 1.08 V, -20 C, and every MOS terminal voltage at
3.6 V (bench vmax). `make corners` gives the four figures of `make typ` at the four corners and
`make mc` over 30 fixed-seed mismatch samples at tt. Each writes its summary under doc/results/,
failures included.

## What is where

| Path | What |
|---|---|
| xschem/*.sch | leaf cells: ugb_buf, ugb_bufb, bias, th, int_a, int_b, ncgen, lshift, dshift. The buffers, th, int_a and int_b are drawn, with each size's reason beside its device (tests/test_generated.py holds th, int_a and int_b to the netlists in tests/cases/sc_cells/); bias and the clock chains say which script types them out (scripts/draw_buf.py, draw_clk.py) |
| spice/cunbiq_half.spice, spice/cunbiq_core.spice, spice/cunbiq.spice | the levels above, hand-written SPICE (cunbiq_core is everything below the logic); spice/wl/ the estimated wire loads (kit cparasitic), one file a leaf |
| rtl/clkctl.sv, mk/clkctl.mk, scripts/clkctl_spice.py | the clock and mode logic, synthesised by Yosys to kit cells and turned into SPICE (build/clkctl/) |
| cunbiq/charge.py, cunbiq/capacitors.py | the charge/phase equations of both integrators (the seed of the model) and the capacitor units with their refit |
| cunbiq/measure.py, cunbiq/rawfile.py | the measurements of the benches (sampling at CKOUT, impulse-response figures, THD, settling, worst-of) and the raw-file reader |
| benches/ | ngspice decks and their post scripts; benches/noise.py is a command bench; top_env.spice and core_env.spice the surroundings of the whole filter and of the core |
| signoff/ | cunbiq.toml (the configuration), cunbiq.limits.toml and int_a.limits.toml (the locked limits), pending; crossings/ the configuration of `make crossings` |
| mk/results.mk, scripts/results.py, doc/results/ | `make crossings`, `make corners`, `make mc` and their committed summaries |
| tests/ | pytest; tests/cases/ inputs the project wrote; tests/faults/ planted faults; tests/extract/ the isolbox test cell |
| doc/ | design_review.rst (every case found in the plan and the built circuit, with its test or run), design-notes.md (design failures, cause and fix) |
