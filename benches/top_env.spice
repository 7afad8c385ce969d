* The whole filter's bench surroundings, shared by the whole-circuit decks (architecture: benches
* drive CLK/SPD/RST_N at DVDD through 50 ohm with 100 ps edges, VCM through 100 ohm, IREF from a
* current source with 10 Mohm in parallel, and load OUTP/OUTN with 0.5 pF of cap_cmim each).
* Parameters each deck sets: trel (reset release, s), 70 ns after the ramp at full bias and 150 ns
* at quarter bias (the buffers' bias settles in about 60 ns and 130 ns: benches/buf.sp, su_*_ns). The corner sets vdd, dvdd, spd and fclk.
* Every supply, VCM, IREF and the input common mode (node cmi) ramp up from zero over tramp, so the
* operating point at t = 0 is the trivial one with all supplies off; reset is held through the ramp,
* which sets every flip-flop, and the filter's idle state comes from the transient (tool notes).
* CKOUT drives the ADC's clock input: 0.2 pF (cap_cmim stands in for the pin and the ADC's gate).
.param tclk = {1/fclk}
.param ts = {spd > 0.5 ? 8/fclk : 2/fclk}
.param tramp = 10n
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
vcmi cmi 0 pwl(0 0 {tramp} 1.8)
iiref iref 0 pwl(0 0 {tramp} 20u)
rrefp iref 0 10meg
* CLK: each deck gives the source clk_s (benches/clock.spice: a plain 100 ps-edged pulse)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+100p} {dvdd})
rrst rst_s rst_n 50
vspd spd_s 0 pwl(0 0 {tramp} {spd > 0.5 ? dvdd : 0})
rspd spd_s spd 50
xdut avdd dvdd 0 inp inn outp outn vcm iref clk spd rst_n ckout cunbiq
xlp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xln outn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xlck ckout 0 cap_cmim w=11.4e-6 l=11.4e-6 m=1
