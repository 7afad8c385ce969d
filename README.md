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

RESULTS_TABLE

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
| xschem/*.sch | leaf cells: ugb_buf, ugb_bufb, bias, th, int_a, int_b, ncgen, lshift, dshift (each says which script draws it: scripts/draw_buf.py, draw_sc.py, draw_clk.py, from their size tables, with each device's reason beside it) |
| spice/cunbiq_half.spice, spice/cunbiq.spice | the levels above, hand-written SPICE; spice/wl/ the estimated wire loads (kit cparasitic), one file a leaf |
| rtl/clkctl.sv, mk/clkctl.mk, scripts/clkctl_spice.py | the clock and mode logic, synthesised by Yosys to kit cells and turned into SPICE (build/clkctl/) |
| cunbiq/charge.py, cunbiq/capacitors.py | the charge/phase equations of both integrators (the seed of the model) and the capacitor units with their refit |
| cunbiq/measure.py, cunbiq/rawfile.py | the measurements of the benches (sampling at CKOUT, impulse-response figures, THD, settling, worst-of) and the raw-file reader |
| benches/ | ngspice decks and their post scripts; benches/noise.py is a command bench |
| signoff/ | cunbiq.toml (the configuration), cunbiq.limits.toml (the locked limits), pending |
| tests/ | pytest; tests/cases/ inputs the project wrote; tests/faults/ planted faults; tests/extract/ the isolbox test cell |
| docs/ | review.md (the review table), design-notes.md (design failures, cause and fix); doc/design_review.rst (the second review's cases) |
