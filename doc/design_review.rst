Second review of the cunbiq plan
================================

Cases found by reading the plan and the specification (the person's second review, issue 4), that
held for the plan as it was, each in brief with what the project did. The project's own review
table (docs/review.md) carries the runs and results.

1. Level shift when NMOS and PMOS do not track
   The buffer's level shift is Vsg(p) - Vgs(n); it cancels at tt, ss and ff, where both thresholds
   move together, but not at mos_sf or mos_fs, which no planned run covered for the buffers or the
   whole filter. Amplified about 2.9 times to the output common mode, a skew of 120 mV would put
   X2 outside the buffers' input range at 3.0 V, cold, while every row still passes. Held: the plan
   had no such run. The shortest run that shows it, the `buf` bench by hand at 3.0 V with the MOS
   section swapped (a scratch copy of the tt deck, not a project run), gave a level shift of
   -78 mV (ugb_buf) and -83 mV (ugb_bufb) at mos_sf, 85 C, and +75 mV and +72 mV at mos_fs, -20 C;
   at mos_sf, 85 C ugb_bufb's gain at VCM + 0.45 V fell to 0.893. The case holds for this design
   too. Status: still open, listed (crossing_sf_fs on signoff/pending); the fix (a replica that sets
   the common mode, or a re-balanced follower pair) and the rows wait for `make crossings`.

2. CKOUT fell after p1, so the ADC could sample while p2 disturbs OUT
   p2 connects Cb and Ce2 to OUT 0.4 to 1 ns after p1 falls; a CKOUT made from p1 plus two
   inverters and the ADC's own delay would fall inside that dip. Held for the plan. Fixed in the
   circuit: ncgen gives an early tap P1D, and dshift shifts it down, so CKOUT falls before p2
   rises with a margin for the ADC's delay (the clkgen bench prints ckout_margin_ns); the slow-DVDD
   crossing (AVDD 3.6 V, DVDD 1.08 V, slow, cold) is owed to `make crossings`.

3. The start-up row passed a filter that never starts
   With zero input and matched halves, the differential output is 0 V before and after the
   release, so "within 1% of its settled value" held at once even for a dead filter. Held for the
   plan. Fixed in the bench: `startup` applies 0.5 V differential DC, takes the time to settle
   within 1% of the final value, and refuses a final value whose gain is outside 0.943 +-0.03.
