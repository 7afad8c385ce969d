# cunbiq

A pseudo-differential switched-capacitor low-pass biquad for the receive path of a network PHY,
ahead of its sideband ADC, on IHP SG13G2 (sg13_hv MOS at 3.3 V, cap_cmim). Its active elements are
unity-gain buffers (complementary source followers: an NMOS follower in an isolbox driving a PMOS
follower) in place of op-amps. It realises

    H(z) = (0.1596 z^2 + 0.0695 z + 0.1596) / (z^2 - 1.043 z + 0.455)

flat to fs/10 at 50 MS/s, -3 dB at 0.136 fs, with SPD selecting 50 MS/s (low) or 12.5 MS/s (high,
same capacitors, a quarter of the bias). Status: first cut on transistors, whole filter at
typical; nothing is drawn yet; the figures below are from the schematic.

```
                +------------- Cc, Cd: Vh into X2 --------------+
                |                                               v
 INP --[th]--Vh-+--> [int_a] +Ca in, -Cb back --V1--> [int_b] +Ce1 in, -Ce2 damping --+--> OUTP
                         ^                                                           |   0.5 pF
                         +---------------- Cb: OUT into X1 --------------------------+
 INN --[th]-- the same half, mirrored -----------------------------------------------+--> OUTN
 each half has its own [ncgen]: CK33 -> p1, p2, advanced p1a, p2a, their complements, and P1D

 DVDD 1.2 V:  CLK, RST_N, SPD --> [clkctl] --CKS, SPDB, PRST--> [lshift] x3 --> CK33, SPDQ, PRSTQ
 AVDD 3.3 V:  ncgen(P).P1D --> [dshift] --> CKOUT (DVDD): OUT is valid at its falling edge
 IREF --> [bias] --> one reference current to each of the 6 buffers, x1/4 when SPDQ is high
 VCM  --> plate reference and preset level, decoupled on chip (6 pF)
```

## Results

All figures are from the **schematic** (the xschem netlists with estimated wire loads, the logic as
its Yosys netlist of kit cells), whole filter on transistors unless a block is named. Runs:
**R1** = `signoff run signoff/cunbiq.toml` on commit 3a035f6 (a clean clone, `bash .ci/run`), corners
tt / ss_hot / ss_cold / ff_cold as the limits file defines them; **S1** = `signoff sim
signoff/cunbiq.toml startup --corner C` at each corner, after the start-up bench's ramp was made
10 ns (R1's 200 ns ramp stopped ngspice: design note 14); **B1** = `signoff sim
signoff/cunbiq.toml buf --corner tt` and `... --samples 30` (block bench). The same whole run on
commit 9af2575 (R2, `bash .ci/run` in a clean clone, 46 minutes for `make test`) gave the same
figures, and the start-up row as S1, and ended **SIGNOFF OPEN** with the planted fault caught.
Nothing here is from an extracted layout or from the model: neither exists yet.

| Figure (row) | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| -3 dB, 50 MS/s (main_typ, cutoff) | 0.1224-0.1496 fs | 0.1361 (6.81 MHz) | 0.1335 | 0.1348 | 0.1355 | R1 resp | met |
| -3 dB, 12.5 MS/s (cutoff) | 0.1224-0.1496 fs | 0.1362 | 0.1355 | 0.1358 | 0.1357 | R1 resp | met |
| gain at 1 MHz, 50 MS/s (gain_1mhz) | 0.92-0.98 | 0.9495 | 0.9409 | 0.9426 | 0.9467 | R1 resp | met |
| gain at fs/10 - DC, 50 MS/s (flat_fs10) | +-0.5 dB | +0.022 dB | -0.093 | -0.005 | -0.071 | R1 resp | met |
| gain at fs/10 - DC, 12.5 MS/s (flat_fs10) | +-0.5 dB | +0.033 dB | +0.044 | +0.068 | -0.053 | R1 resp | met |
| gain at fs/4 - DC, both speeds (stopband) | <= -20 dB | -24.0 / -23.7 | -25.4 / -24.4 | -25.1 / -24.4 | -23.6 / -23.3 | R1 resp | met |
| THD, 1 Vpp diff., fs/64 (thd; thd_60 stretch) | <= -50 dBc | -61.8 | -69.4 | -62.4 | -65.3 | R1 thd | met |
| int_a settling in its phase (settle_int1) | <= 0.1 % | 0.22 % | 2.01 % | 0.67 % | 0.17 % | R1 settle | **missed**, pending |
| int_b settling in its phase (settle_int2) | <= 0.1 % | 0.37 % | 2.95 % | 1.47 % | 0.38 % | R1 settle | **missed**, pending |
| offset, 3 sigma of 30 samples (offset) | +-15 mV | 29.6 mV (sigma 9.87, mean -1.13) | | | | R1 offset | **missed**, pending |
| noise estimate, diff., Nyquist band (noise) | <= 500 uVrms | 378 | 529 | 441 | 449 | R1 noise | **missed at ss_hot**, pending |
| power, 50 MS/s (power_50) | <= 20 mW | 15.9 mW | (14.1) | (14.0) | (17.9) | R1 resp | met |
| power, 12.5 MS/s (power_12) | <= 6 mW | 4.09 mW | (3.62) | (3.60) | (4.61) | R1 resp | met |
| loop peaking, both bias settings (loop_peaking) | <= 1 dB | 0.016 / 0.011 dB | 0.012 / 0.011 | 0.014 / 0.009 | 0.017 / 0.011 | R1 loop | met |
| start-up to 1% of DC gain x 0.5 V (startup) | <= 2000 ns | 264.9 ns (gain 0.943) | 266.0 (0.936) | 265.5 (0.938) | 264.2 (0.942) | S1 startup | met |
| model magnitude at fs/10 (model_agree) | +-0.3 dB | | | | | | not built, pending |

DC gain at tt 0.9425 (0.9434 the target), 0.9705 at 12.5 MS/s. The noise figure is an **estimate**
(ngspice has no periodic noise analysis): .noise of each loaded buffer through its integrating loop
plus sampled kT/C of each switched capacitor, each through the charge model (benches/noise.py,
which prints every contribution). Power is AVDD and DVDD together, over whole periods.

The buffers (DR-2, DR-5), as simulated at tt:

| Buffer | Used in | Supply current | Gain | Output-follower gm | -3 dB into its load | Loop factor 1/(1-A.beta) | Offset sigma (level shift) |
|---|---|---|---|---|---|---|---|
| ugb_buf | th, int_a | 0.40 mA | 0.983 | 3.23 mS | 237 MHz into 1.5 pF | int_a: 2.11 | 3.19 mV (18 of 30 samples; see below) |
| ugb_bufb | int_b | 1.14 mA | 0.983 | 9.35 mS | 321 MHz into 2.5 pF | int_b: 2.65 | 3.01 mV (30 samples) |

Gain, gm, bandwidth and sigma from B1; loop factors from R1's noise bench at tt (A from .ac of the
loaded buffer, beta from the capacitor units). In 12 of B1's 30 samples ugb_buf's operating point
took a second state (follower source at 0.49 V, level shift near -600 mV) that the same sample
started from a supply ramp does not reach; those 12 are left out of its sigma, and the case is
listed (docs/design-notes.md, note 13). Both sigmas are three times the architecture's 1.0 mV
budget for int_a's buffer, which is why the offset row misses.

CI cost per bench, from the start and end times of each run's logs in R1 (S1 for startup); each run
takes one core, and R1 ran on 8 (DR-12 aims at 150 core-minutes in all):

| Bench | Runs | Core-minutes | Longest run |
|---|---|---|---|
| resp (40 samples at 50 MS/s, 24 at 12.5 MS/s, and the 100 MS/s stretch row) | 12 | 99 | 12.6 min |
| thd (40 samples of settling, then one fs/64 period) | 4 | 61 | 18.8 min |
| offset (30 mismatch samples at tt) | 30 | 108 | 4.1 min |
| startup | 4 | 23 | 7.2 min |
| settle | 4 | 5 | 1.7 min |
| loop, noise (.ac, .noise) | 8, 4 | under 1 | |
| the planted fault (main_typ at tt, faulty copy) | 1 | about 6 | 5.8 min (R2) |
| **all** | | **about 305** | R1's sign-off took 41 minutes of wall time for the rows, plus the fault |

That is about twice DR-12's aim: each whole-filter transient holds about 850 MOS, 454 of them the
logic's kit cells (design note 12); it is listed.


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
signoff/pending, which CI prints; this first cut ends OPEN.

## What is where

| Path | What |
|---|---|
| xschem/*.sch | leaf cells: ugb_buf, ugb_bufb, bias, th, int_a, int_b, ncgen, lshift, dshift. th, int_a and int_b are drawn, with each size's reason beside its device, and tests/test_generated.py holds their netlists to tests/cases/sc_cells/; the others say which script draws them (scripts/draw_buf.py, draw_clk.py) from their size tables |
| spice/cunbiq_half.spice, spice/cunbiq.spice | the levels above, hand-written SPICE; spice/wl/ the estimated wire loads (kit cparasitic), one file a leaf |
| rtl/clkctl.sv, mk/clkctl.mk, scripts/clkctl_spice.py | the clock and mode logic, synthesised by Yosys to kit cells and turned into SPICE (build/clkctl/) |
| cunbiq/charge.py, cunbiq/capacitors.py | the charge/phase equations of both integrators (the seed of the model) and the capacitor units with their refit |
| cunbiq/measure.py, cunbiq/rawfile.py | the measurements of the benches (sampling at CKOUT, impulse-response figures, THD, settling, worst-of) and the raw-file reader |
| benches/ | ngspice decks and their post scripts; benches/noise.py is a command bench |
| signoff/ | cunbiq.toml (the configuration), cunbiq.limits.toml (the locked limits), pending |
| tests/ | pytest; tests/cases/ inputs the project wrote; tests/faults/ planted faults; tests/extract/ the isolbox test cell |
| docs/ | review.md (the review table), design-notes.md (design failures, cause and fix); doc/design_review.rst (the second review's cases) |
