cunbiq startup: supplies ramp from zero, reset release, and a 0.5 V differential input
* AVDD, DVDD, VCM, IREF and the input ramp together over 1 us; CLK starts at the ramp's end and
* RST_N is released 100 ns later (1.1 us), when both buffers' currents have settled. The input
* is 0.5 V DC differential (INP 2.05 V, INN 1.55 V) so the output must settle to the DC gain times
* 0.5 V, about 0.47 V: a filter that never starts (PRSTQ stuck, buffers unbiased) stays at 0 V and
* fails (a finding of the second review of the plan). benches/post_startup.py takes the time from
* reset release to the first sample at CKOUT's fall after which every sample is within 1% of the
* final value, and refuses a final value outside the DC gain's tolerance.
.include ../spice/cunbiq.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param tclk = {1/fclk}
.param ts = {spd > 0.5 ? 8/fclk : 2/fclk}
.param tramp = 1u
.param trel = {tramp + 100n}
.param tend = {trel + 24*ts}
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
iiref iref 0 pwl(0 0 {tramp} 20u)
rrefp iref 0 10meg
vclk clk_s 0 pulse(0 {dvdd} {tramp + tclk/4} 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+100p} {dvdd})
rrst rst_s rst_n 50
vspd spd_s 0 pwl(0 0 {tramp} {spd > 0.5 ? dvdd : 0})
rspd spd_s spd 50
vinp inp_s 0 pwl(0 0 {tramp} 2.05)
vinn inn_s 0 pwl(0 0 {tramp} 1.55)
rinp inp_s inp 50
rinn inn_s inn 50
xdut avdd dvdd 0 inp inn outp outn vcm iref clk spd rst_n ckout cunbiq
xlp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xln outn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xlck ckout 0 cap_cmim w=11.4e-6 l=11.4e-6 m=1
* The transient starts from every node at zero (uic), which is the true state with every supply off:
* an operating point at t = 0 lands in a false solution of the kit's isolbox diode model (each
* buffer's NS near -1.45 V, AVDD's branch current far from zero).
* The isolbox's p-well diode (kit model dinner: 500 kohm in series, no capacitance at its inner
* node, a breakdown with nbv = 0.1) stops a slow ramp with "timestep too small" at some corners
* and device orders (ff_cold near 456 ns, ss_cold near 705 ns, in th's buffer). 100 pS across
* every junction (gmin, 1 pS by default) and 1 Gohm from every node to ground (rshunt) carry
* that inner node; each leaks under 4 nA at 3.6 V, against microamps of bias. 10 Gohm carried
* every corner until the buffers took their drawn form (MNF in 20 fingers, the isolbox at its drawn
* size); then ff_cold and ss_cold stopped, and gmin at 1 nS alone did not carry ff_cold (design
* note 29).
.options gmin=1e-10 rshunt=1e9
.tran 1n {tend} uic
.control
save v(outp) v(outn) v(ckout) v(inp) v(inn)
run
write startup.raw v(outp) v(outn) v(ckout) v(inp) v(inn)
.endc
.end
