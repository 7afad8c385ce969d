# cunbiq

A pseudo-differential switched-capacitor low-pass biquad for the receive path of a network PHY,
ahead of its sideband ADC, on IHP SG13G2 (sg13_hv MOS at 3.3 V, cap_cmim). Its active elements are
unity-gain buffers (complementary source followers: an NMOS follower in an isolbox driving a PMOS
follower) in place of op-amps. It realises

    H(z) = (0.1596 z^2 + 0.0695 z + 0.1596) / (z^2 - 1.043 z + 0.455)

flat to fs/10 at 50 MS/s, -3 dB at 0.136 fs, with SPD selecting 50 MS/s (low) or 12.5 MS/s (high,
same capacitors, a quarter of the bias). Status: third cut on transistors. int_a (the first
integrator with its buffer and capacitor array) is drawn in Magic and simulated from its extracted
layout; every other block is a schematic. A real-number SystemVerilog model of the whole filter
(Icarus Verilog) takes its parameters from block simulations at each corner, and clkctl is signed
off through the kit's stock OpenROAD flow.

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

## Results

Each figure names its run and its source. In R7 the whole filter runs with **int_a from its
extracted layout** (Magic's extraction of the drawing, the isolbox put back, design note 27) and
every other block from its **schematic** (the xschem netlists with estimated wire loads), the logic
as its Yosys netlist of kit cells where a bench includes it. The model's rows say so. The runs:

- **R7**: `signoff run signoff/cunbiq.toml` in a clean clone of commit 9e858e2 (`bash .ci/run`,
  8 cores shared with the runs of C2, M2 and X2), at the corners of the limits file (tt; ss_hot:
  ss, 3.0 V, 85 C; ss_cold: ss, 3.0 V, -20 C; ff_cold: ff, 3.6 V, -20 C). Its verdict: SIGNOFF PASS
  (22 of 22 rows and 3 of 3 faults); int_a's configuration (L2) ends SIGNOFF OPEN on its 'tool:' row.
- **L2**: `signoff run signoff/int_a.toml` in the same clone: int_a's DRC, extraction, its own
  settling bench on the extracted netlist at the four corners, and the layout fault.
- **C2**, **M2** and **X2**: `make corners`, `make mc` and `make crossings` on commit 9e858e2
  (doc/results/corners.md, mc.md and crossings.md), int_a from its extraction.
- **B4**: `signoff sim signoff/cunbiq.toml buf --corner tt --samples 30` (block bench).
- Earlier runs (R1 to R6) are quoted in the design notes with the design they ran on.

| Figure (row) | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| -3 dB, 50 MS/s (main_typ, cutoff) | 0.1224-0.1496 fs | 0.1360 | 0.1356 | 0.1359 | 0.1356 | R7 | met |
| -3 dB, 12.5 MS/s (cutoff) | 0.1224-0.1496 fs | 0.1366 | 0.1360 | 0.1361 | 0.1363 | R7 | met |
| gain at 1 MHz, 50 MS/s (gain_1mhz) | 0.92-0.98 | 0.9475 | 0.9401 | 0.9467 | 0.9346 | R7 | met |
| gain at fs/10 less DC, 50 MS/s (flat_fs10) | +-0.5 dB | 0.014 | 0.089 | 0.110 | -0.119 | R7 | met |
| gain at fs/10 less DC, 12.5 MS/s (flat_fs10) | +-0.5 dB | 0.059 | 0.119 | 0.130 | -0.063 | R7 | met |
| gain at fs/4 less DC, 50 MS/s (stopband) | <= -20 dB | -24.1 | -25.8 | -25.3 | -23.3 | R7 | met |
| gain at fs/4 less DC, 12.5 MS/s (stopband) | <= -20 dB | -23.7 | -24.8 | -24.8 | -22.9 | R7 | met |
| THD, 1 Vpp diff., fs/64 (thd) | <= -50 dBc | -65.2 | -65.3 | -63.4 | -61.2 | R7 | met |
| int_a settling in its phase (settle_int1) | <= 0.1 % | 0.0055 | 0.0330 | 0.0095 | 0.0048 | R7 | met |
| int_b settling in its phase (settle_int2) | <= 0.1 % | 0.0422 | 0.0143 | 0.0254 | 0.0328 | R7 | met |
| int_a alone, settling in its phase (int_a_settle) | <= 0.1 % | 0.0055 | 0.0376 | 0.0098 | 0.0039 | L2 | met |
| offset, 30 samples at tt (offset) | +-15 mV | -14.21 / +13.03 mV (3 sigma about the mean) | | | | R7 | met |
| noise estimate, diff., Nyquist band (noise) | <= 500 uVrms | 389.4 | 420.2 | 351.2 | 363.5 | R7 | met |
| power, 50 MS/s (power_50) | <= 20 mW | 18.76 mW | (16.60) | (16.55) | (21.11) | R7 | met |
| power, 12.5 MS/s, logic left out (power_12) | <= 6 mW | 4.77 mW | (4.24) | (4.21) | (5.37) | R7 | met |
| loop peaking, both bias settings (loop_peaking) | <= 1 dB | 0.000 | 0.000 | 0.000 | 0.000 | R7 | met |
| start-up to 1% after reset, 1 us ramp (startup) | <= 2000 ns | 267.1 | 269.1 | 267.7 | 265.9 | R7 | met |
| model magnitude at fs/10 less the transistors' (model_agree) | +-0.3 dB | +0.127 | +0.045 | +0.037 | +0.264 | R7 | met |
| clkctl testbench around the model, RTL and kit cells (logic_bench) | 0 failures | 0 | | | | R7 | met |
| reset test, kit cells: unknown outputs (logic_reset) | 0 | 0 | | | | R7 | met |
| stock OpenROAD flow on clkctl: routing and DRC violations (flow_drc) | 0 | 0 | | | | R7 | met |
| worst setup / hold slack, slow corner, 5 % derate (setup_slow, hold_slow) | >= 0 ns | 8.62 / 0.386 | | | | R7 | met |
| worst setup / hold slack, fast corner, 5 % derate (setup_fast, hold_fast) | >= 0 ns | 9.37 / 0.101 | | | | R7 | met |
| stretch: -3 dB at 100 MS/s (cutoff_100) | 0.1224-0.1496 fs | 0.1261 | no value | 0.0905 | 0.1394 | R7 | printed, gates nothing |

Values in parentheses are not judged at that corner. The settling rows are met at every corner
since the switches were sized for 3.0 V (design notes 34 and 35), each buffer drives its own
cascode bias (note 36), and the capacitors were refitted to every coefficient of H(z) (note 37):
at tt the DC gain is 0.9405 and the -3 dB point 0.1360 fs against the target's 0.9434 and 0.1357.
Power at 50 MS/s rose from 17.77 to 18.76 mW, mostly for the bias followers. The offset row is met
with the halves' biases apart, by 0.8 mV: the aim of 13 mV at 3 sigma is not reached (listed as
offset_margin). What else is open: the buffers' level shift over corners and at the mos_sf / mos_fs
crossings; the hv devices' gate voltage at AVDD 3.6 V. Each is a row of signoff/pending with its
figures. Under mismatch (M2) resp now gives its response figures in all 30 samples, gain at 1 MHz
0.9463 to 0.9494 (doc/results/mc.md; its page says "with local changes" because C2's page had
been written into the same clone minutes before, which changed nothing that the runs read).

Which benches include what: resp at 50 MS/s, startup and the two circuit faults run the logic as
kit cells. thd, offset, settle and resp at 12.5 MS/s run the analog core alone, with CKS, SPDB and PRST
from bench sources at the level shifters' DVDD inputs (benches/core_env.spice), because none of
their figures depends on the logic's analog behaviour and both halves share one CK33. So power at
12.5 MS/s leaves out the logic's own, which was 0.029 mW at tt (4.088 mW with the kit cells, 4.059
without, before the bias sharing).

The noise figure is an **estimate** (ngspice has no periodic noise analysis): .noise of each
loaded buffer and sampled kT/C of each switched capacitor, each through the charge model with the
fitted strays. benches/noise.py prints every term, the buffers' guard figures and the loop factors.
Power is AVDD and DVDD together, over whole periods.

The buffers (B4: `signoff sim signoff/cunbiq.toml buf --corner tt --samples 30` on this cut's
schematics; the bench runs the buffers alone, and each figure is the mean over the 30 samples):

| Buffer | Used in | Supply current | Gain | Output gm | -3 dB into its load | Loop factor 1/(1-A.beta) | Level-shift sigma (mean), 30 samples |
|---|---|---|---|---|---|---|---|
| ugb_buf | th, int_a | 0.524 mA | 0.987 | 3.36 mS | 250 MHz into 1.5 pF | int_a: 2.21 | 1.33 mV (-6.7 mV) |
| ugb_bufb | int_b | 1.266 mA | 0.983 | 9.32 mS | 328 MHz into 2.5 pF | int_b: 2.91 | 2.57 mV (-0.7 mV) |

The loop factors come from R7's noise bench at tt (A from .ac of the loaded buffer, beta from the
capacitor units and fitted strays). Every bench that starts from an operating point sets a nodeset
on each buffer's follower source and stops if it sits outside the biased state, because the kit's
isolbox diode model has a false DC solution there (design note 15).

## Layout

![int_a drawn in Magic: capacitor array at the top, switch rows, the buffer below](doc/int_a_layout.png)

int_a, 23650 um2 (L1), drawn by `make layout-files` from layout/*.tcl (doc/int_a_layout.png is
rendered from that drawing by `make layout-png`). From the bottom: ugb_buf (119 x 58 um) with its
mirror and bias rows in common centroid and the NMOS follower in a drawn isolbox of
16.12 x 17.16 um; a channel where X1 and V1 jog onto the buffer's input and output; the switch rows,
one transmission gate a column (NMOS over PMOS) between vertical Metal3 net lines in the order
VH-CAX-X1-CBX-VCM-CAY-V1-CBY-OUT, so that no net crosses another; a channel onto the capacitor
array's pins; the capacitor array, 4 x 3 slots of 12.9 um units (7 whole units, the 3 fractions
and 2 dummies) in a ring of dummies, whose Ca, Cb and Ci1 centroids coincide in y and lie within
0.31 pitch of the centre in x. Signoff's DRC passes (L1). Its LVS stops at the isolbox (the 'tool:' row
int_a:lvs:int_a); in its place `make layout-files` matches the drawing against the schematic
without the isolbox through `signoff extract` (wiring, device kinds, sizes), then puts the box back
(design note 27). The planted layout fault, a Cb plate dropped onto Ca's track, is caught there.

## Model

model/cunbiq_model.sv is a real-number model of the whole filter in Icarus Verilog, around clkctl
itself (RTL, or its Yosys netlist on the kit's cell models). Once per transfer phase each half
balances the charge at X1 and X2 with the buffers' gains, offsets and cubic terms, the strays at X
and at the switched plates, and the step that the switches' channel charge leaves on X1, X2 and the
held Vh as p1 ends; each loop then settles over p1 as exp(-t/tau). The ADC's sample is OUT at
CKOUT's fall. The `model` bench (benches/model.py) takes every parameter from block simulations
of the netlist at the corner (model_blocks.sp: each buffer loaded as in p1; model_loops.sp: int_a,
int_b and th clocked alone, whose charge balance is fitted for the strays and the hold steps;
a charge step into each loop for tau), runs the model, and compares its magnitude at fs/10 with
the transistors' from an impulse into the analog core at the same corner. `make model` runs the
model at tt's parameters (model/tt.params, written by `make model-params`) for a 4096-point
spectrum and a sweep from DC to fs/2 at both speeds: doc/results/model.md, doc/model_spectrum.png
and doc/model_sweep.png. Its THD (-89.5 dBc) is that of the buffers' cubic terms alone: the model
leaves out the switches' and junctions' nonlinearity, so the transistors' THD row stands.

## Logic

clkctl (rtl/clkctl.sv) is checked by tb/clkctl_tb.sv around the model, on the RTL and on the
Yosys netlist with the kit's cell models: the divider at both speeds, the phase split, PRST's
release at a period boundary, the mode order (the bias comes up before the clock speeds up, and
the clock slows before the bias drops), SPD toggled at seeded random times including within 50 ps
of a CLK edge, and RST_N asserted mid-run. tb/clkctl_reset_tb.sv counts unknown outputs after
reset. benches/flow.py runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, flow/) on
the same RTL: synthesis, floorplan, placement, clock tree and routing, with CORNERS = slow fast and
a 5 % derate on a 10 ns clock, then counts the router's, the antenna check's and KLayout's DRC
violations and times the routed block at both corners. The kit deck's global density rules (15
items on this 100 um core, all coverage of a whole chip after fill) are printed apart, as
density_violations, and not counted. The flow's own netlist keeps 14 flip-flops, since it does not
merge each output's complement register as mk/clkctl.mk's does (11).

## CI cost

Minutes per bench of R7 (both configurations), from the start and end times of each run's logs
(`python3 scripts/ci_cost.py build/signoff/cunbiq`, and `build/signoff/int_a`). **R7 shared its
8 cores** with the runs of C2, M2 and X2 (a load of 12 to 15 simulations for most of its 66
minutes), so each run's wall time is about twice the core time that it used, and the table
overstates the cost by about that much. It is printed as measured:

| Configuration | Bench | Logged steps (runs and post scripts) | Minutes, summed over runs | Longest step (min) |
|---|---|---|---|---|
| cunbiq | fault cd_fraction_decimal (gain_1mhz, four corners) | 12 | 42.2 | 11.9 |
| cunbiq | fault ce1_plates_crossed | 6 | 12.3 | 12.2 |
| cunbiq | fault spdb_before_slow_clock | 3 | 0.0 | 0.0 |
| cunbiq | flow (OpenROAD on two threads) | 1 | 2.2 | 2.2 |
| cunbiq | logic | 1 | 0.0 | 0.0 |
| cunbiq | loop | 8 | 0.4 | 0.1 |
| cunbiq | model | 4 | 40.9 | 10.6 |
| cunbiq | noise | 4 | 0.4 | 0.1 |
| cunbiq | offset | 60 | 72.1 | 3.0 |
| cunbiq | resp | 24 | 115.4 | 15.7 |
| cunbiq | settle | 8 | 16.8 | 4.6 |
| cunbiq | startup | 8 | 32.8 | 8.9 |
| cunbiq | thd | 8 | 45.8 | 12.0 |
| int_a | drc, int_a (int_a_settle, four corners), fault cb_drop_on_cay | 16 | 2.5 | 0.4 |
| all | | 165 | 383.8 | |

`bash .ci/run` took 3989 s for `make test` in R7. The last quiet measurement is R6's: 156.4
core-minutes on an 8-core machine with nothing else running, no run over 5.3 minutes. Since then
resp's runs are about 1.5 times as long (its impulse 20 periods after release and 28 samples after
it, design note 33), which scales R6's resp and circuit faults to about 186 core-minutes for this
cut. That is an estimate, not a measurement: a whole run on a quiet machine is owed (signoff/pending,
ci_cost_quiet). The logic's kit cells cost about half of each whole-filter run and the points it adds
at every CLK edge (design note 23), which is why only resp at 50 MS/s, startup and the two circuit
faults keep them. Both configurations run ngspice with its KLU solver (design note 30).

## Set-up and test

Two commands, from a clone on a machine with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk),
ngspice, xschem, Yosys (with read_slang built in), Icarus Verilog, KLayout, Magic, netgen and the
sign-off command `signoff`:

    bash .ci/run        # installs what the project uses (numpy, scipy, pytest), then runs make test
    make typ SPD=0      # the whole filter at typical: gain at 1 MHz, at fs/10, -3 dB, THD (SPD=1: 12.5 MS/s)

`make test` builds everything from source (the netlists, the logic, int_a's drawing and its
extracted netlist), runs the project's own tests (pytest: the charge model, the measurements, the
raw-file reader, the extracted netlist's writer; `make extract-iso`: the isolbox test cell) and
then `signoff run` whole on each configuration in signoff/ (cunbiq.toml and int_a.toml). **`signoff` is a tool this project needs**: it is the project's
sign-off, installed on the machine, and it judges what the project builds. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which CI prints; this cut ends OPEN.

`make model` and `make datasheet` run after `make test` (matplotlib for their PNGs; .ci/run installs
it): the first writes doc/results/model.md, the second doc/datasheet.md from the last whole run's
records and doc/results/, and stops when a figure it needs is missing. It reads the hv MOS ratings from
the kit's process specification with pdftotext (Debian's poppler-utils), which .ci/run does not install.
`make layout` draws int_a in Magic, extracts it and runs `signoff run signoff/int_a.toml` (CI
runs the same as part of `make test`); `make layout-png` renders doc/int_a_layout.png with
KLayout's Python module ($PYTHON_EXE). Outside CI, `make crossings` runs each block's shortest bench once at the crossings that the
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
| tb/, mk/logic.mk, benches/logic.py | clkctl's testbench around the model and its reset test (the `logic` bench) |
| flow/, benches/flow.py | clkctl through the kit's stock OpenROAD flow (the `flow` bench) |
| model/, mk/model.mk, cunbiq/model.py, cunbiq/model_report.py, benches/model*.py, benches/model_*.sp | the real-number model, its parameter bench (`model`) and `make model` |
| scripts/datasheet.py, mk/datasheet.mk, scripts/layout_results.py | `make datasheet` (doc/datasheet.md from recorded runs only) and `make layout`'s page doc/results/layout.md |
| cunbiq/charge.py, cunbiq/capacitors.py, scripts/refit.py | the charge/phase equations of both integrators (the seed of the model), the capacitor units, and their refit to every coefficient of H(z) from a whole-filter impulse response |
| cunbiq/measure.py, cunbiq/rawfile.py | the measurements of the benches (sampling at CKOUT, impulse-response figures, THD, settling, worst-of) and the raw-file reader |
| benches/ | ngspice decks and their post scripts; benches/noise.py is a command bench; top_env.spice and core_env.spice the surroundings of the whole filter and of the core |
| layout/, mk/layout.mk | int_a drawn in Magic Tcl with the kit's device generators: int_a.tcl (switch rows, channels, top cell), ugb_buf.tcl (the buffer), int_a_caps.tcl (the capacitor array); int_a_magic.toml configures `signoff extract` for `make layout-files` |
| scripts/extracted_netlist.py, scripts/layout_png.py | the netlist that signoff simulates for int_a (Magic's extraction, isolbox put back, fingers merged); doc/int_a_layout.png from the drawing (`make layout-png`) |
| signoff/ | cunbiq.toml (the whole filter), int_a.toml (int_a drawn: DRC, extraction, its own settling bench), cunbiq.limits.toml and int_a.limits.toml (the locked limits), pending; crossings/ the configuration of `make crossings` |
| mk/results.mk, scripts/results.py, doc/results/ | `make crossings`, `make corners`, `make mc` and their committed summaries |
| tests/ | pytest; tests/cases/ inputs the project wrote; tests/faults/ planted faults; tests/extract/ the isolbox test cell |
| doc/ | datasheet.md (written by `make datasheet` from R7's records), design_review.rst (every case found in the plan and the built circuit, with its test or run), design-notes.md (design failures, cause and fix), results/ (the pages of `make corners`, `make mc`, `make crossings`, `make layout` and `make model`) |
