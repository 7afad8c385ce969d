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
- Fix: the right constant, and the script now refuses any fraction shorter than the kit's smallest
  MIM side (1.14 um).
