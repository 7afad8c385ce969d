# cunbiq

A pseudo-differential switched-capacitor low-pass biquad for the receive path of a network PHY,
ahead of its sideband ADC, on IHP SG13G2 (sg13_hv MOS at 3.3 V, cap_cmim). Its active elements are
unity-gain buffers (complementary source followers: an NMOS follower in an isolbox driving a PMOS
follower) in place of op-amps. It realises

    H(z) = (0.1596 z^2 + 0.0695 z + 0.1596) / (z^2 - 1.043 z + 0.455)

flat to fs/10 at 50 MS/s, -3 dB at 0.136 fs, with SPD selecting 50 MS/s (low) or 12.5 MS/s (high,
same capacitors, a quarter of the bias). Status: third cut on transistors, with a replica
reference (vref) that holds OUT's common mode at VCM over process. int_a (the first integrator with
its buffer and capacitor array) is drawn in Magic and simulated from its extracted layout; every
other block is a schematic. The sign-off ends OPEN: the offset row is missed (listed, design note
43). A real-number SystemVerilog model of the whole filter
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

Each figure names its run and its source. In R8 the whole filter runs with **int_a from its
extracted layout** (Magic's extraction of the drawing, the isolbox put back, design note 27) and
every other block, vref included, from its **schematic** (the xschem netlists with estimated wire
loads), the logic as its Yosys netlist of kit cells where a bench includes it. The model's rows say
so. The runs:

- **R8**: `signoff run signoff/cunbiq.toml` in a clean clone of commit 65bf519 (`bash .ci/run` with
  an empty HOME, 8 cores, nothing else running), at the corners of the limits file (tt; ss_hot:
  ss, 3.0 V, 85 C; ss_cold: ss, 3.0 V, -20 C; ff_cold: ff, 3.6 V, -20 C). Its verdict: SIGNOFF OPEN
  (23 of 24 rows and 3 of 3 faults; the offset row is missed and listed, and the goal gain_step_pct
  is open); int_a's configuration (L3) ends SIGNOFF OPEN on its 'tool:' row.
- **L3**: `signoff run signoff/int_a.toml` in the same clone: int_a's DRC, extraction, its own
  settling bench on the extracted netlist at the four corners, and the layout fault
  (doc/results/layout.md, written by scripts/layout_results.py from that run's records).
- **X3**, **C3** and **M3**: `make crossings`, `make corners` (commit 39c8e4a) and `make mc` (commit
  2ed0004), doc/results/crossings.md, corners.md and mc.md, int_a from its extraction. Both commits
  differ from R8's only in documents and the datasheet's script. M3, 30 samples at tt: gain at 1 MHz
  0.9521 mean (sigma 0.00055), THD -62.6 dBc mean and -62.0 at worst, the offset before resp's
  impulse sigma 4.31 mV (its own bench's row reads sigma 5.32 in R8).
- **B4**: `signoff sim signoff/cunbiq.toml buf --corner tt --samples 30` (block bench), on the
  buffers as they still are.
- Earlier runs (R1 to R7) are quoted in the design notes with the design they ran on.

| Figure (row) | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| -3 dB, 50 MS/s (main_typ, cutoff) | 0.1224-0.1496 fs | 0.1356 | 0.1351 | 0.1356 | 0.1349 | R8 | met |
| -3 dB, 12.5 MS/s (cutoff) | 0.1224-0.1496 fs | 0.1358 | 0.1356 | 0.1353 | 0.1355 | R8 | met |
| gain at 1 MHz, 50 MS/s (gain_1mhz) | 0.92-0.98 | 0.9525 | 0.9484 | 0.9574 | 0.9247 | R8 | met |
| gain at fs/10 less DC, 50 MS/s (flat_fs10) | +-0.5 dB | 0.007 | 0.077 | 0.107 | -0.158 | R8 | met |
| gain at fs/10 less DC, 12.5 MS/s (flat_fs10) | +-0.5 dB | 0.028 | 0.113 | 0.079 | -0.101 | R8 | met |
| gain at fs/4 less DC, 50 MS/s (stopband) | <= -20 dB | -24.0 | -26.4 | -25.4 | -23.3 | R8 | met |
| gain at fs/4 less DC, 12.5 MS/s (stopband) | <= -20 dB | -24.1 | -25.1 | -25.1 | -23.3 | R8 | met |
| THD, 1 Vpp diff., fs/64 (thd) | <= -50 dBc | -63.3 | -62.0 | -55.0 | -70.2 | R8 | met |
| int_a settling in its phase (settle_int1) | <= 0.1 % | 0.0072 | 0.0278 | 0.0080 | 0.0044 | R8 | met |
| int_b settling in its phase (settle_int2) | <= 0.1 % | 0.0422 | 0.0386 | 0.0315 | 0.0335 | R8 | met |
| int_a alone, settling in its phase (int_a_settle) | <= 0.1 % | 0.0082 | 0.0357 | 0.0107 | 0.0039 | L3 | met |
| offset, 30 samples at tt (offset) | +-15 mV | -14.77 / +17.16 mV (3 sigma about the mean) | | | | R8 | **missed**, listed (design note 43) |
| noise estimate, diff., Nyquist band (noise) | <= 500 uVrms | 396.4 | 427.7 | 357.4 | 370.0 | R8 | met |
| power, 50 MS/s (power_50) | <= 20 mW | 19.54 mW | (17.24) | (17.18) | (21.98) | R8 | met |
| power, 12.5 MS/s, logic left out (power_12) | <= 6 mW | 4.97 mW | (4.41) | (4.38) | (5.60) | R8 | met |
| loop peaking, both bias settings (loop_peaking) | <= 1 dB | 0.000 | 0.000 | 0.000 | 0.000 | R8 | met |
| start-up to 1% after reset, 1 us ramp (startup) | <= 2000 ns | 266.3 | 268.1 | 287.2 | 265.3 | R8 | met |
| model magnitude at fs/10 less the transistors' (model_agree) | +-0.3 dB | +0.080 | +0.104 | +0.072 | +0.213 | R8 | met |
| clkctl testbench around the model, RTL and kit cells (logic_bench) | 0 failures | 0 | | | | R8 | met |
| reset test, kit cells: unknown outputs (logic_reset) | 0 | 0 | | | | R8 | met |
| stock OpenROAD flow on clkctl: routing and DRC violations (flow_drc) | 0 | 0 | | | | R8 | met |
| worst setup / hold slack, slow corner, 5 % derate (setup_slow, hold_slow) | >= 0 ns | 8.62 / 0.386 | | | | R8 | met |
| worst setup / hold slack, fast corner, 5 % derate (setup_fast, hold_fast) | >= 0 ns | 9.37 / 0.101 | | | | R8 | met |
| project row: OUT's common mode less VCM, steady, 50 / 12.5 MS/s (out_cm) | +-30 mV | +4.7 / +2.1 | -10.9 / -5.4 | -5.4 / -3.2 | +12.1 / +12.0 | R8 | met |
| printed: the same 20 periods after reset, 50 MS/s (out_cm_start_mv) | | +13.7 | -40.6 | -10.5 | +20.7 | R8 | listed (vref_trim_start) |
| goal: DC gain at 12.5 MS/s against 50 MS/s (gain_step_pct) | <= 1 % | +0.09 | +2.37 | +1.05 | +0.52 | R8 | **missed**, listed |
| stretch: THD <= -60 dBc (thd_60) | | -63.3 | -62.0 | -55.0 | -70.2 | R8 | printed, gates nothing |
| stretch: -3 dB at 100 MS/s (cutoff_100) | 0.1224-0.1496 fs | 0.1203 | no value | 0.0750 | 0.1387 | R8 | printed, gates nothing |

The thd bench runs with a 1 ns maximum time step, to which THD at ss_cold is sensitive. With a
finer step it is worse than -55 dBc there, so only the specification's -50 dBc is claimed.

Values in parentheses are not judged at that corner; at 50 MS/s away from 3.3 V the bench now runs
the analog core alone, so they leave out the logic's own power (design note 44). This cut adds
vref (design note 39): scaled replicas of ugb_buf set the references of the plates that face the
buffers' outputs, so the buffers' level shift no longer reaches OUT's common mode (-15 / -71 / +68 /
+22 mV during thd before, at tt / ss_hot / ss_cold / ff_cold; +3.3 / -0.4 / +0.5 / +12.6 mV in R8,
-9.3 to +1.6 mV at the mos_sf and mos_fs crossings in X3),
and a slow trim of OUT's sensed common mode takes out what the clocked filter adds. CKOUT now falls
ahead of P1A, so the ADC takes OUT at its settled p1 value (note 40), and the capacitors were
refitted for it (note 42): at tt the DC gain is 0.9455 and the -3 dB point 0.1356 fs against the
target's 0.9434 and 0.1357. The gates' overshoot at AVDD 3.3 V fell from 3.76 to 3.43-3.45 V (note
41; X3). Power at 50 MS/s rose from 18.76 to 19.54 mW (vref and the clock path). Open, each a row
of signoff/pending with its figures: the offset row (design note 43; the draws moved with the new
devices, and the lever is ugb_buf in int_a's drawing), the gain step between the modes at ss_hot
and ss_cold, the gates at 3.3 V and 3.6 V, the buffers' own level shift, THD at ss_cold, which fell
from -63.4 to -55.0 dBc (met, and missed by the stretch row), and the CI cost.

Which benches include what: resp at 50 MS/s at 3.3 V (tt), startup and the two circuit faults run
the logic as kit cells. thd, offset, settle and resp at 12.5 MS/s or away from 3.3 V run the analog
core alone, with CKS, SPDB and PRST from bench sources at the level shifters' DVDD inputs
(benches/core_env.spice), because none of their figures depends on the logic's analog behaviour
and both halves share one CK33. So power at 12.5 MS/s leaves out the logic's own, which was
0.029 mW at tt (4.088 mW with the kit cells, 4.059 without, before the bias sharing).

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

Minutes per bench of R8 (both configurations), from the start and end times of each run's logs
(`python3 scripts/ci_cost.py build/signoff/cunbiq`, and `build/signoff/int_a`), on 8 cores with
nothing else running. signoff runs eight simulations at once, so the minutes summed over runs are
close to core-minutes:

| Configuration | Bench | Logged steps (runs and post scripts) | Minutes, summed over runs | Longest step (min) |
|---|---|---|---|---|
| cunbiq | fault cd_fraction_decimal (gain_1mhz_tt, tt alone) | 6 | 9.2 | 9.1 |
| cunbiq | fault ce1_plates_crossed | 6 | 9.2 | 9.2 |
| cunbiq | fault spdb_before_slow_clock | 3 | 0.0 | 0.0 |
| cunbiq | flow (OpenROAD on two threads) | 1 | 1.1 | 1.1 |
| cunbiq | logic | 1 | 0.0 | 0.0 |
| cunbiq | loop | 8 | 0.2 | 0.0 |
| cunbiq | model | 4 | 25.0 | 6.4 |
| cunbiq | noise | 4 | 0.2 | 0.1 |
| cunbiq | offset | 60 | 58.5 | 2.3 |
| cunbiq | resp | 24 | 63.6 | 9.4 |
| cunbiq | settle | 8 | 9.8 | 2.8 |
| cunbiq | startup | 8 | 23.2 | 6.0 |
| cunbiq | thd | 8 | 33.6 | 9.1 |
| int_a | drc, int_a (int_a_settle, four corners), fault cb_drop_on_cay | 16 | 1.2 | 0.2 |
| all | | 159 | 235.0 | |

`bash .ci/run` took 39.5 minutes in R8 (2367 s for `make test`), 228.4 core-minutes of user time
by `time`: over the architecture's 200 core-minutes and the 30-minute aim (signoff/pending,
ci_cost). The first clean run of this cut took 45.1 minutes and 240 core-minutes; aiming the Cd
fault at tt alone and running resp at 50 MS/s on the core away from 3.3 V took that down (design
note 44). The logic's kit cells cost about half of each whole-filter run and the points it adds at
every CLK edge (design note 23), which is why only resp at 50 MS/s at 3.3 V, startup and the two
circuit faults keep them. Both configurations run ngspice with its KLU solver (design note 30),
and the filter's with rshunt = 1e12, without which vref's rhigh resistors made every run about
three times as long (design note 39).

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
| xschem/*.sch | leaf cells: ugb_buf, ugb_bufb, bias, vref, th, int_a, int_b, ncgen, lshift, dshift. The buffers, th, int_a and int_b are drawn, with each size's reason beside its device (tests/test_generated.py holds th, int_a and int_b to the netlists in tests/cases/sc_cells/); bias, vref and the clock chains say which script types them out (scripts/draw_buf.py, draw_clk.py) |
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
| doc/ | datasheet.md (written by `make datasheet` from R8's and L3's records), design_review.rst (every case found in the plan and the built circuit, with its test or run), design-notes.md (design failures, cause and fix), results/ (the pages of `make corners`, `make mc`, `make crossings`, `make layout` and `make model`) |
