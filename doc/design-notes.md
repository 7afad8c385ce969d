# cunbiq design notes

Each design failure met, with its cause and its fix (or that it is still open). Newest last.

## 1. The whole-filter operating point failed
- Seen: `resp` at tt stopped with "Transient op failed, timestep too small" after gmin and source
  stepping failed: about 850 MOS, cross-coupled latches in the logic and the level shifters, and
  floating integrating nodes.
- Cause: a DC solution of the whole circuit from nothing, which ngspice could not find.
- Fix: every whole-filter bench ramps AVDD, DVDD, VCM, IREF and the input common mode from 0 over
  10 ns (benches/top_env.spice), so the operating point at t = 0 is the trivial one with all
  supplies off, and reset is held through the ramp, which sets every flip-flop. The idle state then
  comes from the transient, as the tool notes advise.

## 2. The buffers took 100-300 ns to start
- Seen: with the supply ramp, bias + ugb_buf + ugb_bufb drew only the 20 uA reference for 100 ns;
  ugb_buf came up near 300 ns, ugb_bufb later. Reset was released at 40 ns, into unbiased buffers.
- Cause: the cascode MN1c of the buffers' PMOS reference branch has its gate on VBNC, which that
  same branch makes (VBNC = 0 -> MN1c off -> VGP high -> MP2 off -> VBNC = 0): an all-off state,
  left only by a 0.3/10 um leak device.
- Fix: see the entry on the buffers' second cut below.

## 3. The level shifter's duty error from the latch's slow edge
- Seen: taking OUT from one latch node gave 0.12 ns of duty error at tt (the rising node lags the
  falling one by 0.38 ns); a mix of one stage from one node and two from the other still gave 0.12 ns.
- Fix: equal stage counts from both latch nodes (an always-on transmission gate in the short path)
  and 3 um mixer PMOS: 0.003 ns at tt, 0.086 ns at mos_ss, 3.6/1.08 V, -20 C (clkgen bench).

## 4. PMOS currents of the buffers 22% high
- Cause: the NMOS feeding the PMOS reference had no cascode and sat at 2.4 V of Vds against the
  reference's 0.3 V. Fix: a cascode (MN1c), which brought failure 2 with it.

## 5. A complement from an inverter in the logic
- Seen: Yosys picked the Q-only flip-flop, so CKS_N came from an inverter on CKS, one loaded gate late.
- Fix: the output registers map onto sg13g2_dfrbp_1, whose Q and Q_N give each pair; the SPICE
  generator (scripts/clkctl_spice.py) refuses a pair that is not one flip-flop's Q and Q_N.

## 6. xschem exited with code 10 on bias.sch
- Cause: the symbol's pin IREF was inout while the schematic had an input pin. Fix: the same direction in both.

## 7. Negative fractional capacitors (the filter's gain and corner far off)
- Seen: the first whole-filter impulse response at tt had a DC gain of 0.759 and f3db of 0.073 fs,
  with no ringing; X1 took 58% of the step that the charge equations give.
- Cause: scripts/draw_sc.py took the MIM's sidewall term as 40e-18 x 1e6 F/um instead of
  40e-18 F/um, so the fractional part of each capacitor came out with a negative length (Ca's
  fraction l = -9.3 um): ngspice simulated negative capacitors.
- Fix: the right constant, and a check that refuses any fraction shorter than the kit's smallest
  MIM side (1.14 um). Since th, int_a and int_b are drawn, that check is in tests/test_generated.py,
  which also holds every drawn capacitor to its units in cunbiq/capacitors.py.

## 8. The buffers' second cut: start-up at 38-56 ns, not 30 ns (closed: the target is the whole filter's start-up row, 2 us; note 17)
- Cause of failure 2: the cascode bias loop VBNC -> MN1c -> VGP -> MP2 -> VBNC. Fix: MP2's gate
  moved to VBPC, which comes from IB alone, so no all-off state is left; the leak device is gone.
- Even without the deadlock the power-up was slow: VGP's gate capacitance (0.9 pF in ugb_buf, about
  3 pF in ugb_bufb) against a 5 uA reference, and 1.5 pF of bias decoupling against 20 uA. Fix: PMOS
  mirrors at L = 0.5 um, larger reference and cascode-bias branches, no bias decoupling caps, and two
  start-up kicks that turn off once biased (bench buf: su_a_ns 38, su_b_ns 56, su_q_ns 126 at tt).
- Still open: 30 ns is not reached; the whole-filter benches hold reset for 70 ns after the ramp
  (150 ns at quarter bias), which the start-up row's 2 us easily covers.

## 9. Buffer offset sigma 3.2 / 3.0 mV against 1.0 mV (fixed in note 16)
- Cause: the mirror and reference devices' mismatch (MN1 and MP1 dominate), not the followers. The
  longer mirrors that would reach 1 mV multiply the gate-line capacitance and undo the start-up fix.
- Open: a trim, or a bias scheme whose offset does not reach the level shift; listed.

## 10. Settling 0.22% and 0.37% in a 9 ns window (first attempt; notes 18 to 21 follow)
- Seen: `settle` at tt: int1_err_pct 0.22, int2_err_pct 0.37 against 0.1. The outputs overshoot by
  about 0.4% and settle with a few ns of tail: tau_buf (0.67 ns, 0.50 ns into their loads) times the
  loop factors (2.0 and 2.6) leaves 1.3-1.4 ns, against about 1 ns that 0.1% in 9 ns needs.
- Open: about twice the buffers' bandwidth, which at this topology costs current (power_50 has
  4 mW of margin), or a lower loop factor; listed with its figure.

## 11. Level shift when NMOS and PMOS do not track (the second review's case 1; its effect on OUT cancelled in note 39)
- Seen by hand (buf bench, 3.0 V, MOS section swapped): -78 / -83 mV at mos_sf, 85 C; +75 / +72 mV
  at mos_fs, -20 C; ugb_bufb's gain at VCM + 0.45 V 0.893 at mos_sf, 85 C.
- Open: the fix waits for `make crossings`; listed. Later: vref cancels its effect on OUT (note 39);
  the buffers' own shift is unchanged.

## 12. CI cost: about three times the 150 core-minute aim (fixed in note 23)
- Cause: about 850 MOS in each whole-filter transient, of which 454 are the logic's kit cells, at
  about 6 us a device evaluation; 1 us of active filter takes 5-13 core-minutes.
- Done: reltol 1e-3 (from 1e-4) and a 1 ns print step, which roughly halved the time; 24 samples
  of impulse response at 12.5 MS/s instead of 40. Open: the README's table has each bench's cost.

## 13. ugb_buf's operating point has a second solution in mismatch samples (explained in note 15)
- Seen: `signoff sim signoff/cunbiq.toml buf --corner tt --samples 30`: in 12 of 30 samples the
  operating point (.op) put ugb_buf's NMOS follower source at 0.49 V instead of about 1.3 V, with a
  level shift near -600 mV; ugb_bufb was normal in all 30. The same sample (9) run as a transient
  from the supply ramp settles to the normal state (shift -4.9 mV, source at 1.30 V).
- Cause: not found yet; the start-up kicks added for failure 8 are the first suspects of a second
  DC state. The whole-filter benches start from a supply ramp and are not affected; the buffer
  bench's mismatch figures are (its sigma is quoted from the other 18 samples, and says so).
- Open: find the second state's cause and remove it; listed (ugb_buf_second_op).

## 14. A 200 ns supply ramp stops ngspice in the isolbox's diode model (fixed in note 17)
- Seen: `startup` with AVDD, DVDD, IREF and the inputs ramped together over 200 ns stopped at
  111 ns with "Timestep too small", in the p-well to n-well diode (dinner) of th's buffer's isolbox;
  the 10 ns ramp of every other bench runs at all four corners.
- Cause: not found; the kit notes that its isolbox model is made for reverse bias only, so a
  moment of forward bias between the follower's source (the isolated p-well) and AVDD during a slow
  ramp is the first suspect.
- Done: `startup` ramps over 10 ns like the other benches. Open: a slow ramp, listed (startup_slow_ramp).

## 15. The isolbox model's false operating point, and a guard in every .op bench
- Seen: `signoff sim signoff/cunbiq.toml buf --corner tt --samples 30` put ugb_buf's NS at 0.49 V
  in 12 of 30 samples (note 13): NS - IN -1.31 V instead of -0.69 V, level shift near -600 mV,
  gain 0.929, supply current unchanged at 0.41 mA. The same state sat under the noise bench at tt,
  so the README's loop factors (2.11 and 2.65) and the 378 uV at tt came from it.
- Cause: a false DC solution of the kit's isolbox diode model, which is made for reverse bias only.
  It is not a state of the circuit: the same sample started from any value of NS (0.3 V, 0.49 V or
  1.1 V) converges to the biased state, and so does a supply ramp. The whole-filter benches meet a
  relative of it at t = 0 (every NS near -1.5 V with all supplies at zero), which their ramp leaves.
- Fix: buf, loop and strays set a nodeset on each buffer's NS (IN - 0.7 V), and after each .op
  print NS - IN and the supply current as a guard. The run stops with an error when NS - IN is
  outside -1000 to -400 mV, a level shift exceeds 200 mV or a supply current is near zero. With
  the nodeset removed, sample 1 stops with the guard's error (NS - IN -1308 mV, shift -602 mV,
  0.413 mA). With it, all 30 samples of the first-cut sizes give a level-shift sigma of 3.23 mV
  for ugb_buf (mean +4.3 mV) and 3.01 mV for ugb_bufb (mean -0.55 mV). strays now keeps th
  tracking, because its hold node has no DC path in p2 and sat at 0.24 V. That moved stray1 from
  67.7 to 65.9 fF and stray2 from 128.4 to 127.1 fF (`signoff sim signoff/cunbiq.toml strays
  --corner tt`, first-cut sizes). benches/noise.py still needs the same nodeset and guard. Run by
  hand with them, it gives 486 uV at tt for the first-cut sizes, with loop factors 2.26 and 2.95.

## 16. Buffer offset from the mirrors and the PMOS follower's length
- Seen: a level-shift sigma of 3.23 mV (ugb_buf) and 3.01 mV (ugb_bufb) over 30 samples, so the
  offset row's 3 sigma was 29.6 mV against 15. With gains of 0.94 (th) and 1.94 (int_a) to OUT,
  each ugb_buf must stay below about 1.6 mV.
- Cause: MN1 (8 um2) and MP1 (2.5 um2), which set the PMOS follower's current, gave 2.6 and 2.0 mV
  of ugb_buf's sigma. Once they were enlarged, the PMOS follower MPF gave 2.1 mV of it. The kit
  draws a 3 nm sigma of L for every instance, whatever its area, and at L = 0.4 um that moves
  Vsg by about 1.6 mV (1.0 mV at 0.5 um, 0.7 mV at 0.6 um). These shares come from scratch decks
  with mismatch left on in one group of devices at a time (mm_ok = 0 on the others).
- Fix: NMOS mirror unit 16/2 (was 8/1), PMOS mirror unit 10/1 (was 5/0.5), and MN1/MP1 at 4 units
  in ugb_buf and 8 in ugb_bufb (were 1 and 2). In ugb_buf MPF is 560/0.6 (was 350/0.4). Its Vsg
  rose by about 37 mV, so MNF runs at 150 uA with 100/0.75 (was 100 uA with 120/0.75) to keep
  Vgs(n) = Vsg(p), and the source has 28 units (was 26.5) to hold the bandwidth. ugb_bufb keeps
  its followers, since its offset reaches OUT only x0.3.

| Figure, `buf` at tt (sigma: `--samples 30`) | ugb_buf before | after | ugb_bufb before | after |
|---|---|---|---|---|
| level-shift sigma (mean), 30 samples | 3.23 mV (+4.3) | 1.43 mV (-4.3) | 3.01 mV (-0.6) | 1.86 mV (-0.4) |
| supply current | 0.402 mA | 0.497 mA | 1.138 mA | 1.194 mA |
| gain, output gm | 0.983, 3.23 mS | 0.987, 3.36 mS | 0.983, 9.35 mS | 0.983, 9.33 mS |
| -3 dB into 1.5 / 2.5 pF | 237 MHz | 239 MHz | 321 MHz | 322 MHz |
| start-up after a 10 ns ramp (full, quarter bias) | 38 ns, 72 ns | 97 ns, 148 ns | 56 ns, 126 ns | 128 ns, 85 ns |
| level shift at ss_hot, ss_cold, ff_cold (`--corner`) | +1.0, +35.0, +1.7 mV | -27.4, +22.5, +11.9 mV | -2.8, +32.4, -2.7 mV | -2.9, +32.3, -2.8 mV |

  The level shifts before are from a scratch deck with the buf bench's operating point, since the
  bench had not run at those corners with the first-cut sizes.

  The offset row went from 29.6 mV to 10.9 mV at 3 sigma (sigma 3.63 mV, samples from -6.5 to
  +8.0 mV; `signoff sim signoff/cunbiq.toml offset --corner tt --samples 30`, 77 minutes on two
  cores). The gains to OUT predicted 13.3 mV from the buffers' sigmas, and 29.8 mV for the first
  cut. The level shift of ugb_buf now spreads over 50 mV
  across the corners (35 mV before) but stays closer to zero at its worst (27 mV against 35).
  ugb_buf's gain rose by 0.4%, which the capacitor ratios must absorb: `signoff sim
  signoff/cunbiq.toml resp --corner tt --at spd=0` gives a DC gain of 0.951 (0.943 before),
  gain_1mhz 0.959 (0.950), f3db_rel 0.1367 (0.1361) and power_mw 17.55 (15.9). stray1 fell to
  61.3 fF (`signoff sim signoff/cunbiq.toml strays --corner tt`) with the narrower MNF. The noise
  estimate also fell, because the PMOS mirror ratios (MP4 to MP1) dropped from 26.5 and 44 to 7
  and 11. benches/noise.py, run by hand with a nodeset on NS, gives 416 uV at tt and 450 uV at
  ss_hot (486 and 529 before).

## 17. Start-up over a 1 us supply ramp
- Seen: note 14's 200 ns ramp stopped ngspice in the isolbox's p-well diode. With the buffers of
  note 16, the buf bench's 1 us ramp (`signoff sim signoff/cunbiq.toml buf --corner tt`,
  su_slow_a_ns and su_slow_b_ns) has both buffers' currents within 1% of their final values 14 and
  28 ns after the ramp ends, in the biased state. The whole filter's startup bench with a 1 us ramp
  ran at tt to 264.9 ns (gain 0.951), but its operating point at t = 0 was the false one of note 15
  (NS near -1.45 V, AVDD's branch current 2e8 A), which the ramp left.
- Cause: the false state comes from the .op at t = 0, not from the ramp.
- Fix: startup ramps AVDD, DVDD, VCM, IREF and the inputs over 1 us, starts CLK at the ramp's end,
  releases reset at 1.2 us (benches/post_startup.py reads the same time), and runs its transient
  with uic, so it starts from every node at zero as a real power-up does. `signoff sim
  signoff/cunbiq.toml startup --corner tt` then gives settle_ns 264.9 (final gain 0.951) in
  8.2 minutes of one core.
- Seen after: with reset at 1.1 us and 28 samples after it (to keep the run short), the same deck
  stopped with "timestep too small" in the isolbox's p-well diode (dinner) at 538 ns at tt, and
  with gmin 10 pS alone at 456 ns at ff_cold. The diode model puts 500 kohm in series with a
  junction that has no capacitance and a breakdown with nbv = 0.1, so its inner node has nothing
  to hold it, and whether Newton finds it depends on the corner and on the device order.
- Fix: startup sets gmin 100 pS (1 pS by default) and rshunt 10 Gohm, each leaking under 0.4 nA
  at 3.6 V against microamps of bias. gmin 10 pS with rshunt 1 Tohm had run at every corner until
  the bias sharing of note 21 changed the netlist, and then stopped at ff_cold again (455 ns);
  method=trap stopped too, while a 0.2 ns maximum step or reltol 1e-4 got past it at a higher cost.
  `signoff sim signoff/cunbiq.toml startup --corner tt,ss_hot,ss_cold,ff_cold` then ran at every
  corner: 267.0, 269.1, 267.7 and 265.8 ns, about 5 minutes a run.

## 18. The settle bench could not resolve 0.1 %
- Seen: `settle` ran at signoff's global reltol 1e-3, which allows about 1.8 mV near 1.8 V, while
  0.1 % of int_b's 93 mV step was 93 uV. It read its reference at the end of a 50 ns phase in which
  the outputs were still moving by about 0.1 %, and its 0.5 V input step was half the full scale.
- Fix: settle now clocks cunbiq_core at its level shifters from bench sources
  (benches/core_env.spice) and steps the input from minus to plus full scale (1.055 V
  differential). Two transfer phases are stretched by five periods each, the first holding int_a's
  largest step (about 500 mV) and the second int_b's (about 300 mV). The deck sets reltol 1e-4,
  vntol 1 uV, abstol 1 pA and a 0.1 ns maximum step on its own .options line, which overrides the
  global reltol (ngspice's `option` listing of a deck with both lines shows reltol 0.0001). The post
  script refuses a reference that still moves by more than 0.01 % of its step in the last 10 ns of
  a stretched phase (at ss_hot four periods were too few), and takes the worse of the two phases
  for each integrator.
- Tolerance check: `signoff sim signoff/cunbiq.toml settle --corner tt`, then the same run.sp with
  every tolerance halved (reltol 5e-5, vntol 0.5 uV, abstol 0.5 pA, maximum step 0.05 ns) rerun by
  `ngspice -b` in a copy of the run folder. int1_err_pct went from 0.1269 to 0.1267 % and
  int2_err_pct from 0.3395 to 0.3390 %, against the 0.01 % allowed.
- Cost: 2 to 3.5 minutes and 11,800 time points a run at tt on one core of a busy machine, without
  the logic's 454 MOS.

## 19. A slow tail from the buffers' cascode bias (fixed in note 21)
- Seen: after each large step both integrator outputs keep moving for about 40 ns (60 ns at
  ss_hot), by 0.1-0.4 % of the step, long after the loop itself has settled. At tt the tail is
  0.34 % of int_b's step and 0.11-0.13 % of int_a's at the nominal end of the phase.
- Cause: each buffer's cascode bias nodes VBPC and VBNC are kicked by the output step through the
  wide cascodes (MP4c, 437.5 um in ugb_bufb, has OUT on its drain; MN4c has NS on its drain) and
  recover through their small diode-connected branches, with a time constant of about 8 ns at tt.
  The current sources' output conductance turns that into a change of level shift. The evidence:
  the tail scales with the step and is opposite in the two halves (int_b's VBPC moves +16 mV in half
  P and -14 mV in half N at tt). With VBPC and VBNC of every buffer held by 100 pF switched in after
  start-up (a diagnostic in a scratch copy, not a design), int2_err_pct fell from 0.374 to 0.065 %
  at tt, and tying each buffer's VBPC and VBNC to its twin in the other half through 1 ohm
  (scratch) did as well as holding them. Without the input step the tail shrinks with the phase's
  step (0.36 mV for an 86 mV step, against 1.05 mV for 282 mV). It is not charge leaking from X1 or
  X2, which would drift without end: the outputs are flat to 0.001 % after the tail. VCM is back at
  1.800 V within 10 ns of the step.
- At ss_hot the tail has the opposite sign to the loop's own slow settling and hides part of it:
  with the bias nodes tied across the halves, int_b's time constant there is 1.75 ns (1.02 ns at tt)
  and int2_err_pct is 0.33 % against 0.20 % with the tail.
- Open: the fix belongs to the buffers. Sharing each pair's cascode bias nodes between the halves
  cancels the differential kick at no cost in power; decoupling them to their rails costs start-up
  time.
- Corrected later (note 34): the slow settling left at ss_hot was not ugb_bufb's own time constant
  but the transmission gates at AVDD 3.0 V, whose NMOS has almost no drive near VCM.

## 20. Transfer phase longer than the sampling phase; int_a's output-side switches at the big size
- Seen: with the tail of note 19 held off, int_a settled with a time constant of 1.21 ns and
  int_b with 1.04 ns in a window of 8.7 ns at tt, with phases of equal length.
- Cause: the loop factor (2.1 for int_a, 2.7 for int_b) multiplies every time constant inside the
  loop in p1, which includes int_a's mid-size switches (about 270 ohm). p2 samples open loop and
  needs much less time.
- Fix: ncgen delays CK's rising edge through four long inverters (L = 1.6 um) and a NAND, so p1
  ends 2.1 ns later at tt (2.9 ns at ss_hot, 1.5 ns at ff_cold) and p2 starts as much later. The
  settle window grows from 8.7 to 10.7 ns at tt, and p2's window falls from 9.0 to 7.0 ns (5.7 ns
  at ss_hot). CKOUT still falls with p1, 0.32 ns before p2 rises (`clkgen` at tt). int_a's two
  output-side p1 switches (ca_y, cb_y) take the big size (30/40 um).
- A first cut also made int_a's X-side p1 switches (ca_x, cb_x) big, which gave a time constant of
  0.90 ns but moved the DC gain from 0.943 to 0.890 and gain_1mhz to 0.894 (`signoff sim
  signoff/cunbiq.toml resp --corner tt`). Their junctions on Ca's and Cb's X-side plates are charged
  in p2 and dumped into X1 in p1, a stray that the capacitor refit does not hold. The junctions of
  ca_y and cb_y hang on V1 and the sampling sources only. With them alone, `signoff sim
  signoff/cunbiq.toml resp --corner tt` gives at 50 MS/s a DC gain of 0.9458, gain_1mhz 0.9527,
  -3 dB at 0.1360 fs, +0.015 dB at fs/10, -23.95 dB at fs/4 and 16.12 mW, and at 12.5 MS/s
  0.1362 fs, +0.032 dB, -23.60 dB and 4.14 mW. The 100 MS/s stretch row falls to 0.1199 fs,
  because p2 there is only about 3 ns long at tt.
- Figures (int1_err_pct / int2_err_pct, %, limit 0.1): the first three columns are before this
  change, the last is after it. Each is `signoff sim signoff/cunbiq.toml settle --corner C`, except
  the second column: the same deck with the leaf netlists of the design before this change and
  the corner's model sections, run by `ngspice -b` (tt and ss_hot only).

| Corner | Old bench (R1) | New bench, old design | First cut (four big switches) | Now (ca_y, cb_y big) |
|---|---|---|---|---|
| tt | 0.22 / 0.37 | 0.124 / 0.388 | 0.127 / 0.339 | 0.121 / 0.342 |
| ss_hot | 2.01 / 2.95 | 2.42 / 1.84 | 0.112 / 0.203 | 0.209 / 0.193 |
| ss_cold | 0.67 / 1.47 | | 0.082 / 0.239 | 0.049 / 0.227 |
| ff_cold | 0.17 / 0.38 | | 0.082 / 0.245 | 0.098 / 0.248 |

- Open: int_b misses at every corner, mostly from the tail of note 19, and int_a misses at tt,
  ss_hot and ff_cold. At ss_hot the loops themselves are too slow as well (note 19).

## 21. Twin buffers share their cascode biases across the halves (undone in note 36)
- Seen: the slow tail of note 19 dominated the settling error. On the design as merged (the
  buffers' new mirror units included), int1_err_pct / int2_err_pct were 0.461 / 0.324 % at tt
  against 0.1 %.
- Cause: the output step kicks each buffer's VBPC and VBNC through its wide cascodes, and the
  kick is opposite in half P and half N (note 19).
- Fix: ugb_buf and ugb_bufb have VBPC and VBNC as two more ports after IB (scripts/draw_buf.py).
  th, int_a and int_b pass them out as their last two ports, cunbiq_half passes the three pairs
  out as BPC_TH, BNC_TH, BPC_A, BNC_A, BPC_B and BNC_B, and cunbiq_core joins each of them between
  the halves. Each pair of twin buffers then shares one VBPC and one VBNC, on which the two kicks
  cancel. The power does not change. Every bench with one buffer leaves the two pins on their own
  nets, so the buffer biases them itself as before.
- Figures (int1_err_pct / int2_err_pct, %, limit 0.1), each from `signoff sim
  signoff/cunbiq.toml settle --corner C`. Note 20's figures were taken before the buffers' new
  mirror units were merged. The "Split" column is the merged design before this change, run from
  a working copy whose cunbiq_core gave half N its own six bias nets.

| Corner | Note 20 | Split | Shared |
|---|---|---|---|
| tt | 0.121 / 0.342 | 0.461 / 0.324 | 0.0055 / 0.0213 |
| ss_hot | 0.209 / 0.193 | 0.351 / 0.127 | 0.210 / 0.256 |
| ss_cold | 0.049 / 0.227 | 0.348 / 0.096 | 0.092 / 0.230 |
| ff_cold | 0.098 / 0.248 | 0.349 / 0.261 | 0.0054 / 0.0072 |

- At the slow corners the tail had the opposite sign to the loop's own slow settling and hid part
  of it (note 19). With the tail gone, ss_hot and ss_cold show the loop alone. int_b misses there
  by more than with the tail (0.256 against 0.127 % at ss_hot), and int_a still misses at ss_hot.
  The loop's speed at ss was the switches at 3.0 V, not the buffers (note 34).
- Response: `signoff sim signoff/cunbiq.toml resp --corner tt --at spd=0` gives a DC gain of
  0.9576, gain_1mhz 0.9648, -3 dB at 0.1361 fs, +0.064 dB at fs/10, -24.09 dB at fs/4 and
  17.76 mW at 50 MS/s. The same run.sp with half N's six bias pins renamed apart, run by `ngspice
  -b` in a copy of the run folder and measured by benches/post_resp.py, gives 0.9556, 0.9627,
  0.1366 fs, +0.093 dB, -24.05 dB and 17.76 mW. Sharing the biases moves the gain by 0.2 % and
  leaves the power as it was. Note 20's 16.12 mW and gain_1mhz of 0.9527 were taken before the
  buffers' new mirror units were merged, so they are not the baseline here.
- Other rows: the noise bench simulates each buffer alone, with the new pins on their own nets,
  and `signoff sim signoff/cunbiq.toml noise --corner tt` gives 373.9 uVrms. The nominal offset
  (`signoff sim signoff/cunbiq.toml offset --corner tt --samples 0`) is -0.0005 mV.

- Offset after: the whole sign-off on this design gave 3 sigma about the mean of -15.23 / +14.33 mV
  over the 30 samples at tt (sigma 4.93 mV), against 10.9 mV (sigma 3.63) before the sharing. The
  spread of 29 samples stays between -9.5 and +8.7 mV, and sample 12 alone moved to +15.6 mV.
  A likely cause, not yet checked by a run: with shared cascode gates, each buffer's mirror Vds
  depends on its twin's bias devices as well as its own. The buffers' own sigmas (note 16) predict
  13.3 mV, so the row was marginal before and misses now. It stays pending with its three attempts (notes 9, 16 and this one).

## 22. The noise estimate's terms and loads
- Seen: the estimate ran the buffers in the isolbox model's false state (note 15), took its noise
  gains from a charge model without the strays the capacitor units were fitted to (+1.35 dB of
  peaking against the built filter's +0.50 dB), left out each buffer's noise that a capacitor
  samples in p2, and loaded int_b's buffer with 6 units whatever the phase.
- Fix: benches/noise.py sets a nodeset on NS and stops unless NS - IN lies between -1.05 and
  -0.45 V; the charge model carries the strays and the fitted gain of cunbiq/capacitors.py; each
  buffer is loaded as in the phase whose noise is frozen (int_a 2.5 units in p1 and 5.1 in p2,
  int_b 6.8 and 10.3, th 6.6); int_a's p2 noise sampled onto Ce1 and int_b's onto Cb and Ce2 at
  once are new terms, and every term is printed. With the first-cut buffers this gave 451 uV at tt
  and 491 at ss_hot (`signoff sim signoff/cunbiq.toml noise --corner C`), against 378 and 529
  before; with the buffers of note 16, 374, 404, 337 and 349 uV at tt, ss_hot, ss_cold and ff_cold.

## 23. CI within 150 core-minutes
- Seen: about 305 core-minutes for a whole run (note 12), thd at 18.8 minutes a run, resp at
  12.5 MS/s at 9.8 minutes at tt (12.6 at its slowest corner).
- Cause: the logic's 454 kit-cell MOS, which switch at every CLK edge: at 12.5 MS/s a resp run
  held 20751 time points for 2.8 us. A larger maximum step (5 ns) changed nothing (19834 points,
  11.8 against 11.4 minutes). The logic in ngspice's digital co-simulation (d_cosim with Icarus,
  the kit's Verilog cell models) halved the cost of each iteration but doubled the time points
  (offset at tt: 16990 against 7845) and saved 12% only, so it is not used.
- Fix: thd, offset and resp at 12.5 MS/s run the analog core clocked at its level shifters by
  bench sources (benches/core_env.spice), since none of their figures depends on the logic's
  analog behaviour and both halves share one CK33; resp at 50 MS/s, startup and the planted fault
  keep the kit cells. thd settles over 24 samples (40 before), offset averages 4 samples after 14,
  resp takes 24 samples at both speeds, startup 28 samples after a release 100 ns after its ramp.
  resp at 12.5 MS/s on the core: 2.5 minutes (9.8), figures within 2e-4 of the kit-cell run, and
  power 4.059 mW against 4.088: the logic's own 0.029 mW is the one thing it leaves out. thd at tt:
  5.3 minutes (18.8), -61.9 dBc as before. offset: 1.6 minutes a sample (4.1). The 100 MS/s
  stretch setting of resp runs on the core as well; settle steps after 5 periods and startup takes
  24 samples after its release.
- After: the whole sign-off of a clean clone (run R3 of the README) took 143.4 core-minutes, the
  longest run 8.5 minutes (thd at ss_cold), and `make test` 1510 s on 8 cores
  (`python3 scripts/ci_cost.py build/signoff/cunbiq` gives the table per bench).

## 24. int_a's X-side switches: 12/16 um too slow at ss_cold, 24/32 um cost the gain
- Seen: with int_a drawn and extracted, int_a's own settling bench (benches/int_a_settle.sp, one
  full-scale step in p2, `signoff run signoff/int_a.toml`) missed 0.1 % at ss_cold with the
  X-side switches ca_x and cb_x at 12/16 um (NMOS/PMOS): 0.112 %.
- Cause: ca_x and cb_x sit in int_a's loop in p1, in series with the buffer's input; their
  resistance adds to the loop's time constant, and at ss_cold (3.0 V, -20 C) the TGs are slowest
  at VCM.
- Tried: 24/32 um met the settling, but the extra junction and overlap capacitance on X1 cut the
  gain at 1 MHz to 0.921 (limit 0.92 to 0.98), with no margin left for the corners.
- Fix: 18/24 um (3 fingers of 6 and 8 um). Result in `signoff run signoff/int_a.toml`:
  int_a_settle 0.029 / 0.090 / 0.059 / 0.020 % at tt / ss_hot / ss_cold / ff_cold.

## 25. X1's extracted wiring, and the trims of Ci1 and Ca
- Seen: the schematic's wire-load estimate put 8 fF on X1; the extraction gives about 35 fF more:
  20.7 fF to the follower's source NS (the buffer's input runs beside it), 18.5 to VSS, 12.5 to
  VDD, 6.9 to VCM, 4.4 and 3.4 to Ca's and Cb's X-side plates. X1's stray is part of int_a's
  integrating capacitance, so the pole and the gain moved.
- Fix: Ci1 gives up those 35 fF (3.843 to 3.704 units, fraction 10.87 to 9.08 um). Ca is then
  trimmed up by 2.3 % (2.505 to 2.562 units, fraction 6.49 to 7.23 um) to bring the gain at
  1 MHz back from the drop of note 24. cunbiq/capacitors.py holds the drawn values (DRAWN), which
  the tests and the noise estimate use.
- Result: resp at tt with int_a extracted (`signoff sim signoff/cunbiq.toml resp --corner tt`):
  gain at 1 MHz 0.9507, -3 dB at 0.1402 fs (50 MS/s) and 0.1408 fs (12.5 MS/s), 17.77 mW.

## 26. The kit's MOS generator and the rules it leaves to the caller
- Seen: Magic's DRC of the first switch rows reported pSD.i and pSD.j at the far end of each
  hv MOS gate, and M2.d (Metal2 area) on lone gate pads.
- Cause: a gate contacted at one end only leaves its other end too close to the guard ring's
  implant; a single via's Metal2 pad is below the minimum area.
- Fix: every device is generated with gate contacts at both ends (topc 1 botc 1) and each gate
  strap is at least 0.6 um long. DRC in `signoff run signoff/int_a.toml` passes.

## 27. No isolbox in Magic: extraction against the schematic without it
- Seen: signoff's lvs of int_a stops at the schematic's isolbox ("neither a defined subcircuit
  nor a device of the kit"), and Magic extracts the follower's isolated p-well as a plain net.
- Fix: `make layout-files` matches the drawing against the schematic with the isolbox line left
  out (`signoff extract layout/int_a_magic.toml`, which compares wiring, device kinds and sizes),
  then scripts/extracted_netlist.py puts the schematic's isolbox back on the extracted nets and
  merges each transistor's parallel fingers (429 instances to 43, with their junction areas
  summed), so a whole-filter run costs about what the schematic did. signoff's lvs stays open on
  a 'tool:' row (int_a:lvs:int_a); the isolbox's drawn size (16.12 x 17.16 um) is the schematic's.
- Checked by hand on copies: a Cb bottom plate dropped onto CAY's track, and Cb's fraction drawn
  at 7.40 um instead of 6.76, each make `make layout-files` fail ("the layout does not match the
  schematic"; the second as "XCB is cap_cmim area=420.02 in the schematic and area=428.28 in the
  layout"). The first is the planted layout fault of signoff/int_a.toml.

## 28. The planted faults after int_a was drawn (CI failure of the tenth stop)
- Seen: CI failed. The DR-1 fault (Cb's plates crossed in int_a's schematic) made spec:main_typ
  give no value: signoff refused build/layout/int_a_extracted.spice as "not an extraction of this
  cell", since the patched schematic no longer matched the drawing. The first layout fault patch
  (a Cb unit renamed to Ca in the array's slot map) changed nothing in the drawing: the map sets
  only each unit's size, and the wiring is drawn from explicit coordinates.
- Cause: the filter simulates int_a's extraction, so a slip in int_a's schematic alone is never
  simulated; the map letter was not the wiring.
- Fix: DR-1's slip is planted in int_b, whose schematic the filter simulates: Ce1's plates crossed
  (tests/faults/ce1_plates_crossed.patch), caught by main_typ. The layout fault is a wiring slip
  in the drop list (tests/faults/cb_drop_on_cay.patch), caught by `make layout-files`.

## 29. startup stopped again in the isolbox's diode
- Seen: in the first whole run with int_a drawn, startup stopped at ff_cold (456 ns into the
  1 us ramp) and ss_cold (705 ns) with "timestep too small" in th's buffer's isolbox diode
  (dinrevl, dinner); tt and ss_hot ran (267.0 and 269.1 ns).
- Cause: the kit's p-well diode model of note 17, whose inner node has no capacitance. R3's aid
  (gmin 100 pS, rshunt 10 Gohm) carried every corner until the buffers took their drawn form (MNF
  in 20 fingers of 5 um, the isolbox at its drawn 16.12 x 17.16 um); which of the two changes
  moved the stop was not run apart.
- Tried, on copies of the two run folders (`ngspice -b`): gmin 1 nS with rshunt 10 Gohm still
  stopped at ff_cold (456 ns); a maximum step of 1 ns stopped at both; rshunt 1 Gohm ran both.
- Fix: rshunt 1 Gohm (each node leaks under 4 nA at 3.6 V). On the copies: 265.8 ns at ff_cold
  and 267.7 ns at ss_cold, final gains 0.939 and 0.940.

## 30. CI cost with int_a extracted, and the KLU solver
- Seen: the first whole run with int_a extracted (before the start-up fix) took 150.7
  core-minutes for its spec check alone, against 143.4 for the whole of R3: offset 50.5 (39.7),
  thd 32.0 (26.7), resp 47.5 (44.5). The time points are the same as R3's (offset sample 1: 5040
  against 5114, thd at tt 22954 against 22829), so the extra time is the cost of each point,
  with the machine loaded by eight runs at once.
- Fix: ngspice-45 here is built with the KLU solver but uses Sparse 1.3 unless told (`klu`).
  Run by hand on copies of run folders of that run: thd at tt 335 s of CPU against 385
  (-65.0652 against -65.0651 dBc), offset sample 1 at tt 76 s against 82 (0.987 against
  0.990 mV). Both configurations set `klu` in their [spice] options.
- Then: ngspice stops .noise under KLU ("Noise simulation is not (yet) supported with 'option
  KLU'"), which voided the noise bench at every corner in a clean-clone run; benches/noise.py's
  decks select Sparse after the header, and give the figures of before (379.5 uVrms at tt).
- After: the whole of `make test` in a clean clone (R4 and L1 of the README) took 124.3
  core-minutes (R4's spec and fault 122.6, L1 1.7), the longest run 5.2 minutes (thd at ss_cold).

## 31. The model read 1.2 dB low with strays from AC currents
- Seen: the first cut of the model bench took the plate strays from the AC current into X in each
  phase, and the model's gain at fs/10 came out 1.17 dB below the transistors' at tt (1.87 dB with
  no hold step at all).
- Cause: as p1 ends, the switches' channel charge steps each node in proportion to its signal. A
  whole-filter run that saved V1, Vh, X1 and X2 showed Vh 6.7 %, X1 6.8 % and X2 11.6 % above their
  values at the end of p1. Buffer gains and AC strays can't represent that.
- Fix: benches/model_loops.sp clocks int_a, int_b and th alone with random input levels, and a
  least-squares fit of each charge balance gives X's stray, the plate strays and three hold
  factors (hold_th, hold1, hold2), with residuals of 0.1 % or less. The AC strays are still
  printed as a cross-check (stray2 0.508 against 0.505 units, stray1 0.315 against 0.381).
- Result: fs10_err_db of +0.158, +0.161, +0.188 and +0.217 dB at tt, ss_hot, ss_cold and ff_cold
  (`signoff sim signoff/cunbiq.toml model`, four corners). The remaining bias, two to three
  tenths of the limit, is not yet split between its two likely causes: in the whole filter int_b
  takes 2.4 % less from V1 and int_a 1.2 % less from Vh than the blocks predict (a sampling
  capacitor kicking a floating X in p2, which the model leaves out), and the track-and-hold's hold
  step is 1.067 in the filter against 1.049 in its block.

## 32. The second circuit fault and the model's single pole
- Seen: the slip planted for the model (int_b's e1_x and e2_x at L = 4.5 um instead of 0.45 um)
  is caught by main_typ (0.1133 fs at tt, gain_1mhz 0.754, on a copy of the tree), but int_b's
  loop step then overshoots (its error returns to 30 % of the step), so no single tau fits it. An
  earlier cut of the bench without a guard fitted tau2 = 0.047 ns, hold2 1.96 (1.106 without the
  slip) and cp_ce2 12.5 units (1.25), and the model's fs/10 moved from -0.227 to -3.01 dB against
  the transistors' -4.42 dB.
- Fix: the bench now stops on an overshooting step, so with this slip it gives no model figure.
  A slip whose effect stays within the model's single-pole form is still to be found
  (signoff/pending, fault_model_circuit). A width slip (300/400 um) overshot too (13 %).
- Also tried, on a copy of the tree: ugb_bufb's NMOS follower with its body at VSS instead of NS
  (DR-4's slip). resp at tt: -3 dB at 0.1052 fs, gain at 1 MHz 0.875, -2.52 dB at fs/10, so
  main_typ catches it; but int_b's charge step then overshoots by 8 % at 2.15 ns (OUT, full bias),
  and the model bench stops on it as well.
- Fix: a slip that changes a capacitor, not the loop's dynamics. int_b's fractional Cd unit at
  l = 1.101 um instead of 11.01 um (tests/faults/cd_fraction_decimal.patch) lowers the gain at
  1 MHz to 0.9167 at tt (gain_1mhz catches it; main_typ still meets at 0.1343 fs). The model
  bench carries it: its fit puts cp_cd at -0.550 units (0.214 without the slip) and cp_ce2 at 2.00
  (1.25), and the model's gain at fs/10 moves from -0.227 to -0.813 dB against the transistors'
  -0.384 and -1.022 dB (fs10_err_db +0.158 and +0.209; `signoff sim signoff/cunbiq.toml model
  --corner tt` on a copy of the tree with the patch). It replaces the switch-length slip as the
  planted fault.

## 33. resp under mismatch: the impulse came before the offset had settled
- Seen: `make mc` printed nan for the response figures of 29 of 30 mismatch samples, because
  their impulse responses had not decayed to 0.1 % of the peak by their last samples. The nominal
  run left 0.072 % there.
- Cause: the impulse came six periods after reset release. The output then still settles from the
  preset to its offset with the poles' radius (0.675^6 = 10 % of the step left), and resp took its
  baseline from the three samples before the impulse, so a sample's drift (one moved from -3.6 to
  -12.2 mV) read as a tail of up to 2.9 % of the peak. The nominal 0.072 % is the response's own
  decay at its 20th sample, since 24 samples were too few for a tail check of 0.1 %.
- Fix: the impulse comes 20 periods after release (0.675^20 = 4e-4 of the offset's step left) and
  resp takes 28 samples after it, so its last five samples lie near 1e-4 of the peak. The run is
  about 1.5 times as long. `make mc` now gives each figure's count of samples and lists the samples
  without it, and gives no mean or sigma over a mix.
- Result: `signoff sim signoff/cunbiq.toml resp --corner tt --at spd=0 --at fclk=100e6 --samples 2`
  gave response figures in both samples (gain at 1 MHz 0.94907 to 0.94966, offset -9.85 and
  +1.25 mV), on a copy of the tree before notes 34 to 36, with its capacitors refitted as in
  note 37. `make mc` on the final design (M2 of the README) gave response figures in all 30
  samples, gain at 1 MHz 0.9463 to 0.9494.

## 34. int_b's p1 switches at 3.0 V
- Seen: settle_int2 missed at ss_hot and ss_cold (0.247 and 0.211 %). A review's scratch runs
  showed the cause: at AVDD 3.3 V the same deck read 0.081 %, with int_b's switches at twice the
  width 0.038 %, with IREF 25 % higher only 0.163 %. With X2 near VCM at 3.0 V a gate's NMOS has
  almost no drive left, and int_b's loop factor (2.97) multiplies the switch resistance. Notes 19
  and 21 had put it on ugb_bufb's time constant, which was wrong.
- Tried, with the shared bias of note 21 (ss_hot, `signoff sim signoff/cunbiq.toml settle
  --corner ss_hot`, int1 / int2 %): PMOS-heavy X-side gates (e1_x, d_x, e2_x at 18/72, 8/32,
  24/96 um NMOS/PMOS) gave 0.140 / 0.083. Their channel charge no longer cancels, and at the fall
  of P1A it moved V1's common mode up by 58 mV and OUT's down by 82 mV, which slowed int_a.
  X-side gates with the NMOS at least as wide as the PMOS (72/48, 30/40, 72/64 um) brought both
  back (0.123 / 0.041; 0.057 / 0.023 at ss_cold), but with the buffers of note 36 the model bench
  then read +0.287 dB at tt against the 0.3 dB limit (0.158 before): the wide X-side gates' charge
  step on X2 (hold2 1.106 to 1.210, cp_ce2 1.25 to 2.58 units) is not carried from int_b's block
  run to the filter well enough.
- Fix: only the OUT-side gates e1_y and d_y change, to 24/48 um (PMOS-heavy), since their charge
  and junctions land on OUT, which the buffer drives. The X-side gates keep 30/40, 12/16 and 30/40
  um. On copies of the tree with the buffers of note 36 (int1 / int2 %): these sizes gave 0.024 /
  0.032 at ss_hot and 0.011 / 0.017 at ss_cold, and the model bench +0.114 dB at tt; every p1 gate
  at its first size gave 0.026 / 0.099 and 0.011 / 0.103; balanced X-side gates of 48/48, 20/24
  and 48/56 um gave 0.025 / 0.040 and 0.011 / 0.040.

## 35. int_a's p1 switches at 3.0 V
- Seen: settle_int1 read 0.123 % at ss_hot. Like int_b's, int_a's X-side gates (ca_x, cb_x,
  24/18 um PMOS/NMOS) lose their NMOS near VCM, and int_a's loop factor (2.0) multiplies them.
- Fix: ca_x and cb_x at 48/12 um (six fingers): in the worst phase X1 runs to 2.00 V in one half
  and 1.51 V in the other, so 12 um of NMOS stays for the low half; about 300-340 ohm at ss_hot,
  against 330-580. The output-side ca_y and cb_y grow to 64/40 um, since their junctions hang on V1
  only; 64 um is the widest PMOS that the drawn row takes. Each switch column of the drawing has its
  own finger count; DRC passes and `make layout-files` matches. Ci1 gives up the 9 fF that the
  switches add at X1 (3.704 to 3.667 units).
- Tried (ss_hot, int1 %): 40/10 and 64/24 um gave 0.083; the sizes above 0.066.
- Result, before the other changes: int1 0.0278 / 0.0706 / 0.0331 / 0.0222 % at tt / ss_hot /
  ss_cold / ff_cold.

## 36. One cascode bias per buffer
- Seen: note 21 joined each pair of twin buffers' VBPC and VBNC across the halves. That cancelled
  only the differential kick, each node still recovered through its diode in about 8 ns, and the
  halves' mismatch was coupled (offset 3 sigma 10.9 mV before, 13.6 to 15.2 mV after).
- Tried first: decoupling each node to its rail. Split halves with no decoupling read 0.362 /
  0.278 % at tt (int1 / int2), 3 pF on each node 0.172 / 0.111, 4 to 6 pF left a reference still
  moving by 0.02-0.04 % (no figure), and with 12 pF the filter did not start in the bench's 80 ns.
  A cap shrinks the kick by the ratio of the node's gate capacitance (about 0.6 pF in ugb_bufb) to
  C, but the node then recovers with C over the diode's gm (about 100 ns at 5 pF), so the tail
  falls only slowly with C. Larger diode currents would have cost about 3 mW.
- Fix: each node is driven by a source follower whose level shift is cancelled by a level diode at
  the same current density in the reference stack (VBPC: MPB, MPBL and the PMOS follower MPBF fed by
  MPBS; VBNC: MNB, MNBL and the NMOS follower MNBF on MNBS). Every follower current is a mirror of IB,
  so it follows SPD's quarter bias, and the references depend on IB alone, so there is no new all-off
  state. ugb_buf's followers run at 2 and 0.5 x IB. In ugb_bufb, whose VBPC carries 0.6 pF, int2 was
  limited by the VBPC follower's current, not its width (int2 at tt 0.082 % at 3 x IB, 0.075 at
  twice the width, 0.044 at 6 x IB with the old switches), so it runs at 6 x IB. The ports are gone:
  no bias net joins the halves. The six devices are drawn in int_a's buffer within its outline.
- Result: the followers add 0.63 mW at 3 x IB in ugb_bufb's VBPC follower and about 0.2 mW more at
  6 x IB. On the buffers alone (bench buf at tt) start-up is 100 / 130 ns and the gains are
  unchanged (0.9866 / 0.9832). With the halves apart and the first-cut switches, offset read 3 sigma
  13.66 mV (sigma 4.53; `signoff sim signoff/cunbiq.toml offset --corner tt --samples 30`, 3 x IB in
  ugb_bufb). The whole run's settle, offset and power are in the README (R7).

## 37. The capacitors refitted to every coefficient of H(z)
- Seen: since int_a was drawn, only Ca had been trimmed, for the gain (note 25), so the -3 dB point
  sat at 0.1392-0.1408 fs (R4), 2.4 to 3.5 % above the target's 0.1357, although the DC gain was on
  target (0.9446 at tt). Each change of the switches and buffers moved both again.
- Fix: scripts/refit.py samples a resp run at tt, 50 MS/s, as resp does, and fits the charge
  equations with the drawn units to its impulse response: a gain for each of the three buffers,
  fixed strays at X1 and X2, and a scale on each integrator's plate strays (largest residual about
  1e-4 of the peak). The fitted parameters trade against each other, but the units that `refit`
  then gives for the target H(z) move by less than 0.01 unit between fits that match equally well
  (tests/test_refit.py). Ci1, Ce1/Ci1 and Ci2 + Cc are kept; Ca, Cb, Cc, Cd and Ce2 are refitted, and
  the drawing takes Ca's and Cb's fractions. One refit of the design before notes 34 to 36 gave
  DC gain 0.9424 and -3 dB 0.1360 fs at tt (from 0.9446 and 0.1402).
- Result on this design: two refits, each checked by a resp run at tt (`signoff sim
  signoff/cunbiq.toml resp --corner tt`): the last gave DC gain 0.9405, -3 dB 0.1360 fs, gain at
  1 MHz 0.9475, +0.014 dB at fs/10 and -24.10 dB at fs/4. R7 gives 0.1356 to 0.1366 fs at every
  corner and both speeds.

## 38. int_a's own settling bench against the filter
- Seen: int_a_settle read 0.090 % at ss_hot where the whole filter's settle_int1 read 0.123 %.
- Tried: a deck that ran the filter's whole settle sequence with ncgen's phase timing at each
  corner and VH and OUT as targets per phase, typed in from scratch copies of the filter's runs.
  Its tables went stale with each change of the switches, its generator was not part of the
  tree, and its ss_hot run stalled at the operating point. It is not used.
- Fix: the bench keeps its own clock, timed as ncgen drives it at tt, and loads V1 with int_b's
  input branch as drawn now. Its deck says why it still differs from the filter at ss_hot (ncgen's
  own p1 ends later there than tt's, so the bench's window is shorter).
- Result (int_a_settle in L2 against settle_int1 in R7, %): 0.0055 / 0.0055 at tt, 0.0376 / 0.0330 at
  ss_hot, 0.0098 / 0.0095 at ss_cold, 0.0039 / 0.0048 at ff_cold.

## 39. OUT's common mode held at VCM by vref (the second review's case 1)
- Seen: the buffers' level shift s cancels only where NMOS and PMOS track (note 11; make crossings
  X2: -92.7 / -83.5 mV at mos_sf, 85 C, +65.8 / +71.9 mV at mos_fs, -20 C), and OUT's common mode
  during thd sat at -15, -71, +68 and +22 mV from VCM at tt, ss_hot, ss_cold and ff_cold.
- Cause: int_a's charge balance at DC, Ca (VH - Ra) + Cb (Rb - OUT) = -(Ca + Cb) s_a, with every
  plate reference R at VCM puts OUT's common mode at about 0.94 s_t + 1.94 s_a (th's and int_a's
  shifts), about 2.9 s. References that carry the shifts, Ca's bottom plate at VCM + s_t + s_a, Cb's
  top plate at VCM - s_a, and in int_b Ce1 at VCM + s_b, Cd at VCM + s_t + s_b and Ce2 at
  VCM - s_b, null it and draw no DC current. One reference on the bottom plates alone would have
  left 1.94 s.
- Fix: vref, one per filter on a seventh bias output (IB7): three copies of ugb_buf's follower
  pair at 1/20 of its size and current on one copy of its bias section give VRY1 = VCM + s and
  VRY2 = VCM + 2s (decoupled by 1 pF each), and VRX = VCM - s comes from an OTA that servoes a third
  copy's output onto VT through a PMOS follower (the plates form a switched-capacitor load of about
  7 kohm, which took the OTA's gain when it drove VRX itself). int_a's Ca and Cb and int_b's Ce1, Cd
  and Ce2 take these references; the presets stay at VCM. Where the clocked filter adds its own
  shift (the switches' charge, the buffers' shift as they move), a slow trim moves VT: OUTP and
  OUTN are averaged through two 1 Mohm rhigh resistors, and a weak-inversion pair integrates
  their mean against VCM on 3.5 pF; VT is held at VCM in reset.
- Tried first: ideal references in a scratch deck at mos_sf, 85 C took OUT's common mode from
  -311 to -43 mV; the replicas alone gave -44.8 / -61 / -22.5 / -47.8 mV at the four corners and
  -113 / -4 mV at mos_sf hot and mos_fs cold (the sample before resp's impulse). A zero in the trim
  (a resistor in series with its capacitor) stepped VT at reset release, and OUT dipped 0.4 V; it
  was taken out. 7 pF of trim left -58 mV at ss_hot and -56 mV at mos_sf, 85 C, 20 periods after
  reset; 3.5 pF leaves -41.5 and -17.7 mV there.
- Simulation: the kit's rhigh has internal nodes that ngspice solved poorly on their own. With the
  two sense resistors the whole filter took about 9 Newton iterations a time point instead of 3.5
  (a 350 ns copy of resp at tt, 12.5 MS/s: 11899 iterations with rhigh, 4410 with ideal
  resistors of the same value, 4431 with rhigh and rshunt = 1e12), and resp at 12.5 MS/s ran past
  signoff's 30 minutes. The filter's configurations (cunbiq.toml, crossings.toml) now set rshunt =
  1e12: 1 pS from every node to ground, 1.8 pA at VCM. In the buf bench vref's own supply ramps in
  10 ns: over a 1 us ramp ngspice stopped at about 116 ns in the p-well diode of one of vref's
  isolboxes, the same kit diode as in note 29.
- Result (R8): OUT's common mode in steady operation (row out_cm, the record's last three
  samples) +4.7 / -10.9 / -5.4 / +12.1 mV at tt / ss_hot / ss_cold / ff_cold at 50 MS/s and
  +2.1 / -5.4 / -3.2 / +12.0 mV at 12.5 MS/s; during thd +3.3 / -0.4 / +0.5 / +12.6 mV (-15 / -71 /
  +68 / +22 before); 20 periods after reset, while the trim still moves, +13.7 / -40.6 / -10.5 /
  +20.7 mV (printed as out_cm_start_mv, listed as vref_trim_start). Power at tt 50 MS/s 19.54 mW (18.76 in R7; the clock path's part of the rise
  is in note 41).

## 40. The DC gain stepped by 3.7 % when SPD changed
- Seen: resp at tt gave a DC gain of 0.9405 at 50 MS/s and 0.9749 at 12.5 MS/s (0.9327 and 0.9719
  at ss_hot), although the buffers' own gains move by only 0.1 % with their bias (bench buf:
  ugb_bufb 0.98325 at full bias, 0.98421 at a quarter).
- Split on copies of the resp run folders: 12.5 MS/s timing with full bias read 0.93935, so the
  time per phase carried -0.12 % and the quarter bias +3.78 %; a quarter bias in ugb_bufb alone
  carried 3.67 % of it.
- Cause: CKOUT fell 0.5 to 1.0 ns after P1A. When P1A opens int_b's X-side switches, their channel
  charge steps X2 by about 10 % of the signal within 0.3 ns, and OUT follows X2 through ugb_bufb.
  The ADC took OUT on that edge, where its value depends on how fast ugb_bufb follows, so on its
  bias. The capacitor refit had absorbed the value seen at full bias only. Taken at the settled
  end of p1, OUT's DC gain differed by 0.2 % between the modes.
- Fix: ncgen taps P1D at ckd, two stages ahead of P1A (with a matching dummy load on ckb), so
  CKOUT falls 0.28 to 0.39 ns before P1A at every corner and crossing (clkgen prints it as
  ckout_lead_ns) and 1.05 to 1.82 ns before P2 rises. The model takes its ADC sample before the
  hold steps. The capacitors were then refitted (note 42).
- Result: with the refit of note 42 and vref (note 39), R8 gives a step of +0.09 % at tt (0.9455
  to 0.9464), +2.37 % at ss_hot (0.9407 to 0.9630), +1.05 % at ss_cold (0.9497 to 0.9597) and
  +0.52 % at ff_cold (0.9186 to 0.9234), against the aim of 1 %
  (goal gain_step_pct, listed). At ss_hot part of the step comes with the time per phase: with
  12.5 MS/s timing at full bias the step is 0.99 %, and doubling th's bias moved ss_hot's gain at
  50 MS/s by 0.6 %, so th's drive of Ca, Cc and Cd in p2 is a part of it; the rest is not located.

## 41. Gates beyond the rails at AVDD 3.3 V
- Seen: vmax at tt found 3.76 V gate to source or drain in the clock path: lshift's latch node A
  fell to -0.45 V, ncgen's sk4 rose to 3.85 V and l1, l2 to 3.69 V.
- Cause: lshift's A is not driven between IN falling and B falling, so MN1's gate charge pushed it
  below VSS. In ncgen's NANDs the late input's device sat next to the output, so its channel rose
  with the output and kicked its gate. The long-channel delay inverters pushed each output past
  the rail through their own large gate-drain charge.
- Fix: in lshift, half-width charge-cancelling devices MNC1 and MNC2 on A and B, gated by the
  opposite input (5 um cancelled more but took lshift's duty error to 0.097 ns at fs_hot_3v0). In
  ncgen the late NAND input sits at the VSS side, and the delay stages are small short-channel
  inverters loaded by gate capacitance to both rails, sized for the same timing at tt (phase edges
  within 0.04 ns at tt; p2 0.31 ns shorter at ss_cold_3v0).
- Result: 3.42 to 3.45 V at the 3.3 V cases (tt, ff_pwcs, ss_pbcs, ff_cold_3v3, ss_hot_3v3), from
  3.76 to 3.80 V. What remains is PRSTQ and PRSTQB kicked by 0.13 V through about 5.7 fF a half of
  wiring from P2 and P2B in int_a's drawing, and 0.06 to 0.09 V edge kicks in ordinary gates, which
  any finite edge leaves. The clock path draws 1.587 mW (from 1.540) at tt.
- On the final design (X3, `make crossings` on commit 39c8e4a): 3.43 to 3.45 V at the 3.3 V cases,
  3.74 / 3.75 V at ff_cold_3v6 / ss_hot_3v6 (4.14 V in X1); lshift's duty error -0.072 to
  +0.090 ns; CKOUT 1.05 ns or more ahead of p2.

## 42. The capacitors refitted with CKOUT ahead of P1A
- Seen: with CKOUT ahead of P1A (note 40) the ADC takes OUT before the X-side switches' step, and
  the DC gain fell from 0.94 to 0.848 at tt (gain at 1 MHz 0.854, below the row).
- Fix: scripts/refit.py on the resp run at tt, 50 MS/s, of this design (vref in place): Ca 2.239 to
  2.506, Cb 2.228 to 2.208, Cc 1.276 to 1.439, Cd 2.577 to 2.911, Ce2 4.919 to 4.881 and Ci2 4.707
  to 4.544 units (Ci1, Ce1 kept). The fitted gains were 0.937 (th), 0.949 (int_a) and 1.013
  (int_b), largest residual 1e-4 of the peak. int_a's drawing takes the new Ca and Cb fractions
  (6.50 and 2.64 um) and the Cd fault its new fraction.
- Result (R8): DC gain 0.9455 / 0.9407 / 0.9497 / 0.9186 and gain at 1 MHz 0.9525 / 0.9484 /
  0.9574 / 0.9247 at tt / ss_hot / ss_cold / ff_cold, 50 MS/s (row 0.92 to 0.98), -3 dB at 0.1349
  to 0.1356 fs (0.1353 to 0.1358 at 12.5 MS/s), flat to fs/10 within -0.158 to +0.113 dB, and
  -23.3 dB or less at fs/4.

## 43. The offset row missed after the mismatch draws moved
- Seen: the first clean-clone run of this cut (commit f5ad6b3) read the offset row at -14.77 /
  +17.16 mV (3 sigma 15.97 mV about a mean of +1.19 mV, sigma 5.32 mV) against +-15 mV; R7 had
  read -14.21 / +13.03 mV (sigma 4.54). Samples 8 and 9 gave 12.66 and 14.94 mV.
- Split: samples 8 and 9 rerun by hand with both halves' plate references on VCM (vref left in
  place, its outputs open, so every device keeps its draw) read 12.53 and 14.96 mV, so vref does
  not enter it. The draws themselves moved: ngspice draws each device's mismatch in netlist order,
  and this cut added devices ahead of the halves (IB7 in bias, MNC1 and MNC2 in each lshift), so
  every sample of the halves is a new one. With 30 samples the sigma itself is known to about 13 %.
- Cause, as far as it is split: at DC int_a is a pure integrator, so its charge balance fixes OUT
  from VH and the references, and only th's and int_a's level shifts reach OUT (0.94 s_t + 1.94
  s_a, note 39); int_b's shift moves V1 alone. At ugb_buf's level-shift sigma of 1.33 mV (B4) that
  is about 4.1 mV of the 5.3; the remaining 3.4 mV or so is not split (int_a's switch charge is the
  likely part).
- Tried: ugb_bufb's PMOS follower at L = 0.6 um (W 1200 um, from 0.4 and 800 um): sigma 4.90 mV
  over the first 25 samples against 5.31 for the same 25, but settle_int2 rose to 0.086 % at tt and
  0.190 % at ss_hot; taken back. That fits the split: int_b's buffer hardly reaches OUT.
- Open (signoff/pending, cunbiq:spec:offset): ugb_buf's followers and mirrors, the lever that the
  split points to, are in int_a's drawing, so their resizing goes with a redraw.

## 44. CI cost over 200 core-minutes with vref
- Seen: the first clean-clone run of this cut took 45.1 minutes on 8 cores, 240 core-minutes of
  user time (scripts/ci_cost.py: 246.5 minutes summed over the runs' logs): resp 66.3, offset 54.5,
  the two circuit faults 41.5, thd 36.2, model 18.4, startup 16.6, settle 11.6. resp at 50 MS/s
  with the logic's kit cells took 8 to 9 minutes a run, at 12.5 MS/s on the core 3 to 4.
- Fix, with no figure given up: the Cd fault is aimed at a row of gain_1mhz at tt alone
  (gain_1mhz_tt; the slip reads 0.911 there), so it runs resp once instead of at four corners;
  resp at 50 MS/s runs the analog core alone at the corners away from 3.3 V, where no power row
  judges (the logic is judged by its own benches and the flow). At 3.3 V, the setting of power_50,
  main_typ and both circuit faults, it keeps the kit cells.
- Result (R8): 39.5 minutes and 228.4 core-minutes of user time (235.0 summed over the runs' logs);
  the faults took 18.4 instead of 41.5 minutes, resp at 50 MS/s on the core 5 to 5.5 minutes a
  corner instead of 8 to 9. Still over 200 (listed, ci_cost).

## 45. THD at ss_cold fell by 8 dB in this cut (open)
- Seen: R8 reads THD -55.0 dBc at ss_cold against -63.4 in R7 (-63.3 / -62.0 / -70.2 dBc at tt,
  ss_hot and ff_cold); the row's -50 dBc holds, the stretch row thd_60 is missed there.
- Split so far: R8's thd run at ss_cold rerun by hand with both halves' plate references on VCM
  (vref in place with its outputs open, so every device keeps its draw) read -54.7 dBc, so vref is
  not the cause. The clock path's shorter p2 at 3.0 V and -20 C (note 41) and CKOUT's earlier fall
  (note 40) came in the same cut and are not split yet (listed, thd_ss_cold).
