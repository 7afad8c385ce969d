cunbiq design review
====================

Every case found so far in the plan or in the built circuit, with its severity, what was done about
it (or why nothing was), and the test or run that covers it. Figures are at typical unless a corner
is named. Runs are named as in the README: R3 is the whole sign-off on the schematic (the xschem
netlists with estimated wire loads); R4 is the whole sign-off with int_a simulated from its extracted layout and every other block from
its schematic, ``signoff run signoff/cunbiq.toml``; L1 is ``signoff run signoff/int_a.toml``
(int_a drawn, alone in its bench); R5 repeats both with the model, logic and flow benches added, and R6 with the second circuit fault that the model carries.

Severity: *high* means a row of the specification fails or a figure is wrong without it, *medium*
that a corner, crossing or bench is left uncovered, *low* that only the documentation or the time
suffers.

The plan
--------

Found by reading the plan against the specification and the thesis "High-Speed Switched-Capacitor
Filters Based On Unity-Gain Buffers" before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR-1
     - Charge equations had both Ca and Cb negative into int_a: DC gain -0.943, +4.5 dB at fs/10, while gain_1mhz alone still passed.
     - high
     - int_a integrates +Ca.Vh - Cb.OUT; int_b +Ce1.V1 - Ce2.OUT + Cd.Vh, Cc unswitched.
     - pytest tests/test_charge.py (eq. 3.42 to 1e-3, the crossed-Cb slip caught); resp prints a signed DC gain; the planted fault ce1_plates_crossed (the same slip in int_b's Ce1; design note 28).
     - R4: main_typ met (0.1402 fs at tt); the fault is caught by main_typ. R3 caught the slip in int_a's Cb, whose schematic the filter no longer simulates.
   * - DR-2
     - Settling ignored the loop factor 1/(1 - A.beta) of a capacitor across a buffer (int_b 2.8, int_a 2.0).
     - high
     - Each buffer sized from its own loop factor and load; later p1 longer than p2, int_a's output-side switches big, and twin buffers sharing their cascode bias (design notes 20, 21).
     - settle at the four corners; noise prints the loop factors.
     - R4: settle_int1 0.029 % at tt, 0.123 at ss_hot, 0.056 at ss_cold, 0.021 at ff_cold, settle_int2 0.021, 0.247, 0.211 and 0.0072 %: missed, pending with three recorded attempts; loop factors 2.34 and 2.97 at tt.
   * - DR-3
     - CKOUT was CKS, ahead of lshift and ncgen: the ADC sampled OUT 1-3 ns before p1 ended.
     - high
     - CKOUT is half P's early p1 tap shifted down to DVDD (dshift); every bench samples OUT at CKOUT's fall.
     - clkgen prints ckout_margin_ns; make crossings judges it at every crossing.
     - X1: margin 0.254 ns or more against the ADC's 0.2 ns (lowest ff, -20 C, 3.6 V).
   * - DR-4
     - Follower headroom at ss_cold, 3.0 V: with the NMOS bulk at VSS the gain fell to about 0.81.
     - high
     - NMOS follower in an isolbox, VCM at 1.80 V, input range VCM +-0.45 V.
     - buf prints the gain at VCM +-0.45 V; make crossings judges it; tests/extract for the isolbox.
     - X1: 0.983 or more at VCM +-0.45 V at every crossing (the first cut's 0.893 at mos_sf, 85 C is gone). With int_a drawn, signoff's lvs stops at the isolbox (the 'tool:' row int_a:lvs:int_a); ``make layout-files`` matches the drawing without it and puts the box back (design note 27).
   * - DR-5
     - The offset budget took every buffer at gain 1 to OUT; int_a's buffer reaches OUT x1.94.
     - high
     - int_a's buffer at sigma 1.0-1.6 mV: mirror units of four times the area, ugb_buf's PMOS follower at L = 0.6 um (design note 16).
     - offset (30 fixed-seed samples at tt, 3 sigma); buf --samples 30.
     - R4: 3 sigma -13.59 / +12.47 mV (limit 15; R3 -15.23 / +14.33 with other draws); B3: 1.61 and 2.33 mV sigma.
   * - DR-6
     - A non-overlap gap of 0.5-1.0 ns at every corner cannot hold; a delay-set gap grows 2.4x to ss_hot.
     - medium
     - Gap as a minimum (0.4 ns) at ff_cold; windows budgeted at ss_hot.
     - clkgen prints gap12_ns, gap21_ns; make crossings judges them.
     - X1: 0.59 ns or more (ff, -20 C, 3.6 V).
   * - DR-7
     - Clock and switch-gate power was under-counted: power_50 20.1-20.7 mW.
     - high
     - ncgen costed from the switch list, asymmetric switch sizing.
     - resp prints power at both speeds; clkgen prints ncgen's power.
     - R4: power_50 17.77 mW, power_12 4.52 (the logic left out) mW at tt.
   * - DR-8
     - The level shifter's worst crossing (mos_sf, AVDD 3.6 V, DVDD 1.08 V, -20 C) was in no run.
     - medium
     - lshift sized at that point.
     - make crossings: clkgen at mos_sf and mos_ss with 3.6 / 1.08 V, -20 C.
     - X1: duty error -0.066 to +0.075 ns; delay 0.51-0.96 ns against a 0.1 ns budget if read literally (pending, lshift_delay).
   * - DR-9
     - loop and noise need an operating point, and the presets were X's only DC path.
     - medium
     - Those benches run with presets off and a bench-only 1 Gohm DC path at X1, X2.
     - loop at every corner, both bias settings.
     - R4: peaking at most 0.005 dB.
   * - DR-10
     - At AVDD 3.6 V the hv devices carry 3.6 V, and no bench looked.
     - high
     - None yet: the hv inverters of ncgen, lshift and dshift see the whole supply by construction.
     - make crossings, bench vmax: the highest terminal voltages of every MOS at 3.6 V.
     - X1: up to 4.14 V gate to drain or source at 3.6 V (lshift, ncgen) against the 3.3 V VGS rating; pending, crossing_vgs_rating.
   * - DR-11
     - The noise estimate dropped kT/C of Cd, Ce1, Ce2 and the loop factor on buffer noise.
     - high
     - Every term in benches/noise.py (see also RV-2).
     - noise at every corner, every term printed.
     - R4: 379.5, 409.4, 342.2 and 354.3 uVrms at tt, ss_hot, ss_cold, ff_cold (limit 500).
   * - DR-12
     - CI time of 300-700 core-minutes against 120 minutes on two cores.
     - high
     - Short benches, the core without the logic where no figure depends on it (design note 23).
     - scripts/ci_cost.py on each whole run's logs; the README's table.
     - R4 and L1: 124.3 core-minutes, longest run 5.2 minutes (R3: 143.4, 8.5); R5, with the model, logic and flow: 168.0.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R2-1
     - The buffer's level shift does not cancel when NMOS and PMOS do not track (mos_sf, mos_fs): -78 to +75 mV at 3.0 V, about 2.9 times that on OUT's common mode.
     - high
     - vref: scaled replicas of ugb_buf set the references of Ca, Cb, Ce1, Cd and Ce2, and a slow trim of OUT's sensed common mode takes out what the clocked filter adds (design note 39).
     - resp's row out_cm at the four corners, both speeds; make crossings: thd's out_cm_sf_fs at mos_sf and mos_fs, 3.0 V, hot and cold.
     - X1: level shift -90.5 to +71.9 mV (pending, buffer_level_shift). Before vref OUT's common mode sat at -15 / -71 / +68 / +22 mV during thd at tt / ss_hot / ss_cold / ff_cold; with it, in steady operation, R8: +4.7 / -10.9 / -5.4 / +12.1 mV at 50 MS/s (row out_cm), +3.3 / -0.4 / +0.5 / +12.6 mV during thd; X3 at mos_sf and mos_fs, 3.0 V, hot and cold (row out_cm_sf_fs): -9.3 / -9.5 / -0.0 / +1.6 mV.
   * - R2-2
     - CKOUT fell after p1, so the ADC could sample while p2 disturbs OUT.
     - high
     - ncgen's early tap P1D through dshift, whose first stage is on AVDD.
     - clkgen's ckout_margin_ns; make crossings.
     - X1: 0.254 ns or more.
   * - R2-3
     - The start-up row passed a filter that never starts (zero input, matched halves).
     - high
     - startup applies 0.5 V differential and refuses a final gain outside 0.943 +-0.03.
     - startup at the four corners.
     - R4: 265.8 to 269.1 ns (limit 2000).

Review of the first cut
-----------------------

Found by reading the landed netlists and benches and running short benches at tt and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - RV-1
     - The buffers' second operating point is a false DC solution of the kit's isolbox diode model (NS at 0.48 V, 4.6 mA circulating, gain 0.929); the noise bench and the loop factors ran in it. A 200 ns supply ramp stopped ngspice in the same diode.
     - high
     - A nodeset on NS and a guard (NS - IN, supply current) in buf, loop, strays and noise; startup ramps over 1 us from all nodes at zero, with gmin 10 pS and rshunt 1 Tohm carrying the diode's inner node (design notes 15, 17).
     - buf --samples 30 with the guard; startup at the four corners.
     - B3: all 30 samples biased; R4: startup 265.8 to 269.1 ns.
   * - RV-2
     - The noise estimate could be 100 uV off: the false operating point, a charge model without the fitted strays, the buffers' noise sampled in p2 left out, int_b's buffer under-loaded.
     - high
     - Each term mended and printed (design note 22).
     - noise at the four corners.
     - R4: 379.5, 409.4, 342.2 and 354.3 uVrms.
   * - RV-3
     - settle could not resolve 0.1 % at reltol 1e-3, and a slow wave moved its reference.
     - high
     - The core clocked by bench sources, a full-scale step, reltol 1e-4 with a 0.1 ns step, a reference checked to stay within 0.01 %; the slow wave is the buffers' cascode-bias tail, now shared between the halves (design notes 18, 19, 21).
     - The tolerance-halving run below; settle at the four corners.
     - Halving moved no settle figure by more than 0.0005 %; thd moved 0.09 dB with reltol halved, 1.9 dB on the earlier design with every tolerance halved (pending, thd_tolerance).
   * - RV-4
     - Offset came from the small mirrors MN1, MP1 that set the PMOS follower's current.
     - high
     - Mirror units at four times the area and half the gm/I; ugb_buf's PMOS follower at L = 0.6 um.
     - offset, 30 samples; buf --samples 30.
     - R4: 3 sigma -13.59 / +12.47 mV; B3: 1.61 / 2.33 mV.
   * - RV-5
     - At AVDD 3.6 V every hv inverter sees Vgs = Vds = 3.6 V against the kit's 3.3 V VGS rating.
     - high
     - lshift's charge-cancelling devices, ncgen's NAND inputs reordered and its delay stages short-channel (design note 41); at 3.6 V nothing: every full-swing gate carries the supply.
     - make crossings, bench vmax: row vgs_rating_3v3 at the 3.3 V cases, vgs_rating at 3.6 V.
     - X1: 3.76 V at tt (edge overshoot) to 4.14 V at 3.6 V. X3: 3.43 to 3.45 V at the 3.3 V cases, the rest from PRSTQ's coupling to P2 in int_a's drawing, and 3.74 / 3.75 V at 3.6 V; pending, crossing_vgs_rating.
   * - RV-6
     - CI took about 305 core-minutes, thd 18.8 minutes a run and resp at 12.5 MS/s up to 12.6; a busy machine ran thd past signoff's 30-minute limit.
     - high
     - The analog core with bench clock sources for thd, offset and resp at 12.5 MS/s; shorter runs (design note 23).
     - scripts/ci_cost.py on R3.
     - R3: 143.4 core-minutes, longest run 8.5 minutes.

Drawing int_a
-------------

Found while drawing int_a in Magic, extracting it and running the whole filter on its extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - LA-1
     - With int_a drawn, its X-side switches at 12/16 um left int_a's own settling at 0.112 % at ss_cold; at 24/32 um the gain at 1 MHz fell to 0.921.
     - high
     - ca_x and cb_x at 18/24 um (design note 24).
     - int_a's own bench in L1 at four corners; resp in R4.
     - L1: int_a_settle 0.029 / 0.090 / 0.059 / 0.020 %; R4: gain_1mhz 0.9353 to 0.9507.
   * - LA-2
     - X1's extracted wiring is about 35 fF more than the schematic's 8 fF estimate, which moves int_a's pole and the gain.
     - high
     - Ci1 less 35 fF (3.704 units), Ca trimmed up 2.3 % (2.562 units) (design note 25).
     - resp in R4 at every corner, both speeds.
     - R4: cutoff 0.1392 to 0.1408 fs, gain_1mhz 0.9353 to 0.9507.
   * - LA-3
     - After int_a was drawn, CI failed: the DR-1 fault in int_a's schematic could not be simulated against the drawing, and the first layout fault patch changed nothing drawn.
     - high
     - DR-1's slip planted in int_b's Ce1; a wiring slip in the array's drop list as the layout fault (design note 28).
     - The faults check of R4 and of L1.
     - R4: ce1_plates_crossed caught by main_typ; L1: cb_drop_on_cay caught by ``make layout-files``.
   * - LA-4
     - startup stopped at ff_cold and ss_cold in the isolbox's diode once the buffers took their drawn form.
     - high
     - rshunt 1 Gohm (design note 29).
     - startup at the four corners.
     - R4: 267.0, 269.1, 267.7 and 265.8 ns at tt, ss_hot, ss_cold and ff_cold.
   * - LA-5
     - With int_a extracted, the first whole run's spec check alone took 150.7 core-minutes on a loaded machine, against 143.4 for all of R3.
     - medium
     - ngspice's KLU solver in both configurations; the noise bench's decks keep Sparse, since .noise does not run on KLU (design note 30).
     - scripts/ci_cost.py on R4 and L1.
     - R4 and L1: 124.3 core-minutes (R4 122.6, L1 1.7), longest run 5.2 minutes.

Model and logic
---------------

Found while building the model, its parameter bench, clkctl's testbench and the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - ML-1
     - With strays from AC currents the model read 1.17 dB below the transistors at fs/10: the switches' channel charge steps Vh, X1 and X2 by 6.7 to 11.6 % as p1 ends.
     - high
     - Strays and hold steps fitted from int_a, int_b and th clocked alone (design note 31).
     - The model bench at the four corners (model_agree).
     - R5: fs10_err_db +0.158, +0.161, +0.188 and +0.217 dB at tt, ss_hot, ss_cold and ff_cold (limit 0.3).
   * - ML-2
     - The first second circuit fault (int_b's X-side switches at L = 4.5 um), and then ugb_bufb's follower body at VSS, made int_b's loop step overshoot, so the model bench gave no figure with them.
     - medium
     - The planted fault is int_b's fractional Cd at a slipped decimal point, which the model carries (design note 32).
     - The faults check of R6; the model bench at tt by hand on a copy with and without the patch.
     - Without / with the slip at tt: cp_cd 0.214 / -0.550 units, cp_ce2 1.25 / 2.00, hold2 1.106 / 1.106, tau2 1.059 / 0.988 ns, model fs/10 -0.227 / -0.813 dB, transistors -0.384 / -1.022 dB, fs10_err_db +0.158 / +0.209; R6: caught by gain_1mhz.
   * - ML-3
     - A one-flop SPD synchroniser, or a divider released straight from RST_N, can't be seen in a zero-delay simulation: they fail only through metastability.
     - medium
     - The planted logic fault is the bias-order slip (SPDB dropped at the boundary where the clock slows), which the testbench sees; the two-flop synchronisers are read in the RTL.
     - logic_bench; the faults check of R5.
     - R5: spdb_before_slow_clock caught by logic_bench.
   * - ML-4
     - The kit deck's global density rules report 15 items on the routed clkctl (a 100 um core with no fill).
     - low
     - flow_drc counts the router's, the antenna check's and the deck's other rules; the density items are printed apart (density_violations).
     - The flow bench.
     - R5: 0 router, antenna and DRC violations; 15 density items, printed apart.

Review after int_a was drawn
----------------------------

Found by a review of a clean clone of b4e1a8f, which reran settle at ss_hot with scratch copies of
its deck and read the mismatch runs of ``make mc``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - RV-7
     - The settling misses at 3.0 V came from the transmission gates, not from ugb_bufb: settle at ss_hot read 0.123 / 0.247 % (int1 / int2), 0.055 / 0.081 at AVDD 3.3 V, and int2 0.038 with int_b's switches at twice the width. Near VCM at 3.0 V a gate's NMOS has almost no drive, and the loop factor multiplies the switch's resistance.
     - high
     - int_b's OUT-side gates PMOS-heavy (24/48 um NMOS/PMOS) and its X-side gates kept at their size, since wider ones cost the model its fit; int_a's X-side gates PMOS-heavy (12/48 um) and its output-side gates wider; the buffers' own cascode bias (RV-9); the capacitors refitted to every coefficient of H(z) (design notes 34 to 37).
     - settle at the four corners in R7; resp at every corner in R7.
     - R7: settle_int1 0.0055 / 0.0330 / 0.0095 / 0.0048 % and settle_int2 0.0422 / 0.0143 / 0.0254 / 0.0328 % at tt / ss_hot / ss_cold / ff_cold; cutoff 0.1356 to 0.1366 fs, gain_1mhz 0.9346 to 0.9475, model_agree +0.037 to +0.264 dB.
   * - RV-8
     - ``make mc`` printed nan for the response in 29 of 30 samples: the impulse came 6 periods after reset release, with about 10 % of the offset's settling left, and the baseline read it as a tail. The page still gave a mean over the samples.
     - medium
     - The impulse 20 periods after release and 28 samples after it; the page gives each figure's count of samples, lists those without it and gives no mean over a mix (design note 33).
     - ``make mc`` (M2).
     - M2: response figures in all 30 samples (gain at 1 MHz 0.9463 to 0.9494, offset before the impulse -8.44 to +6.77 mV), THD -64.67 dBc mean, -62.54 at worst; the page gives counts and no mean over a mix.
   * - RV-9
     - Sharing each pair of twin buffers' cascode biases across the halves cancelled only the differential kick, left each node a slow diode branch and coupled the halves' mismatch (offset 3 sigma 10.9 mV before, 13.6 to 15.2 mV after).
     - high
     - Each buffer drives its own VBPC and VBNC through source followers whose level shift a matched diode cancels; no bias net joins the halves. Decoupling alone was tried and recovered too slowly (design note 36).
     - settle and offset in R7.
     - R7: settle as in RV-7; offset 3 sigma -14.21 / +13.03 mV about the mean (met, with 0.8 mV to spare; the aim of 13 mV is listed as offset_margin); power_50 18.76 mW.
   * - RV-10
     - int_a alone read 0.090 % at ss_hot where the whole filter read 0.123 % for the same output: the block's bench did not load int_a as the filter does.
     - medium
     - int_a_settle loads V1 with int_b's input branch as now drawn; its deck says why it still differs at ss_hot (its switch phases are tt's) (design note 38).
     - int_a_settle in L2 against settle_int1 in R7, four corners.
     - L2 against R7 (int_a_settle / settle_int1, %): 0.0055 / 0.0055 at tt, 0.0376 / 0.0330 at ss_hot, 0.0098 / 0.0095 at ss_cold, 0.0039 / 0.0048 at ff_cold: within 0.01 % at every corner.
   * - RV-11
     - The passband gain moved with SPD: DC gain 0.9446 at 50 MS/s and 0.9696 at 12.5 MS/s at tt, 0.929 and 0.961 at ss_hot; no row bounded it.
     - medium
     - CKOUT falls ahead of P1A, so the ADC takes OUT at its settled p1 value and not on the X-side switches' step, whose size depended on the bias (design note 40); the capacitors refitted for it (note 42).
     - resp at both speeds, four corners: the stretch rows gain_dc_50_* and gain_dc_12_* and the goal gain_step_pct (at most 1 %).
     - R8: +0.09 % at tt, +2.37 % at ss_hot, +1.05 % at ss_cold, +0.52 % at ff_cold; the goal is missed at ss_hot and ss_cold and listed (cunbiq:goals:gain_step_pct) with three attempts.

The replica reference and one gain in both modes
------------------------------------------------

Found while building vref, moving CKOUT and cutting the gates' overshoot. R8 is the clean-clone run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - CM-1
     - The kit's rhigh (vref's common-mode sense) took the whole filter from about 3.5 to 9 Newton iterations a time point; resp at 12.5 MS/s ran past signoff's 30 minutes.
     - high
     - rshunt = 1e12 (1 pS from every node) in the filter's configurations (design note 39).
     - A 350 ns copy of resp at tt, 12.5 MS/s, with and without it; resp in R8.
     - 11899 iterations without, 4431 with (4410 with ideal resistors); resp at 12.5 MS/s 3 to 4 minutes a corner.
   * - CM-2
     - vref's trim settles over tens of periods after reset: 20 periods after release OUT's common mode is still 41.5 mV low at ss_hot.
     - low
     - The row out_cm judges steady operation (the record's last three samples); the start is printed (out_cm_start_mv) and listed (vref_trim_start).
     - resp at four corners, both speeds.
     - R8: steady within -11.0 to +12.0 mV; at the start -41.5 to +20.8 mV.
   * - CM-3
     - The offset row missed: 3 sigma -14.77 / +17.16 mV, on mismatch draws that the added devices moved (design note 43).
     - high
     - None yet; the split points at ugb_buf's followers and mirrors (th and int_a). ugb_bufb's follower at L = 0.6 um was tried and taken back (settle_int2 0.190 % at ss_hot).
     - offset, 30 samples at tt; samples 8 and 9 with the plate references on VCM.
     - Listed (cunbiq:spec:offset); vref does not enter it (12.53 / 14.96 mV without it, 12.66 / 14.94 with).
   * - CM-4
     - CI took 240 core-minutes against 200.
     - medium
     - The Cd fault at tt alone (row gain_1mhz_tt), resp at 50 MS/s on the core away from 3.3 V (design note 44).
     - scripts/ci_cost.py on R8.
     - See the README's CI cost.
   * - CM-5
     - Datasheet claimed THD -55 dBc or better; ss_cold reads -54.98 dBc at thd's 1 ns step, -53.76 at 50 ps.
     - low
     - Only the specification's -50 dBc is claimed.
     - thd at ss_cold, finer steps (reported, not rerun).
     - Row met by 3.8 dB.

Tolerance-halving run
---------------------

The settle deck at tt, rerun by ``ngspice -b`` in a copy of its run folder with every tolerance
halved (reltol 1e-4 to 5e-5, vntol 1 uV to 0.5 uV, abstol 1 pA to 0.5 pA, maximum step 0.1 ns to
0.05 ns), on the design before the bias sharing:

.. list-table::
   :header-rows: 1

   * - Figure
     - As run
     - Tolerances halved
     - Move
     - Allowed (a tenth of the limit)
   * - settle_int1
     - 0.12689 %
     - 0.12671 %
     - 0.0002 %
     - 0.01 %
   * - settle_int2
     - 0.33945 %
     - 0.33903 %
     - 0.0004 %
     - 0.01 %
   * - thd at tt, design before note 20 (reltol 1e-3 to 5e-4, abstol and vntol halved, 0.5 ns step)
     - -64.34 dBc
     - -66.23 dBc
     - 1.9 dB
     - 1 dB (not met; pending, thd_tolerance)
   * - thd at tt, this design (reltol 1e-3 to 5e-4; a further halving to 2.5e-4 gives -61.79)
     - -60.97 dBc
     - -61.06 dBc
     - 0.09 dB
     - 1 dB

