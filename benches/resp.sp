cunbiq resp: impulse response of the whole filter on transistors over 40 samples
* An input pulse of 0.4 V differential (INP +0.2 V, INN -0.2 V about 1.8 V), through 50 ohm with
* 100 ps edges, held over exactly one sample instant: its edges fall in the middle of p2 (the hold
* phase, when the track-and-hold ignores its input), so the filter sees a discrete unit impulse.
* Outputs are sampled at CKOUT's falling edge (DR-3) by benches/post_resp.py, which also checks
* that the pulse's edges stay clear of every sample instant. Power is averaged over whole periods.
.include ../spice/cunbiq.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = 40n
* first sample instant counted: the logic releases PRST a few periods after RST_N; the impulse comes
* six periods after the release, and its edges sit at the middle of p2 (CKS high)
.param timp = {trel + 6*ts + tclk/4 + 0.25*ts}
.param tend = {timp + 43*ts}
.include top_env.spice
.include clock.spice
vinp inp_s cmi pwl(0 0 {timp} 0 {timp+100p} 0.2 {timp+ts} 0.2 {timp+ts+100p} 0)
vinn inn_s cmi pwl(0 0 {timp} 0 {timp+100p} -0.2 {timp+ts} -0.2 {timp+ts+100p} 0)
rinp inp_s inp 50
rinn inn_s inn 50
.tran 0.2n {tend}
.meas tran power_mw avg par('-1e3*(v(avdd)*i(vavdd)+v(dvdd)*i(vdvdd))') from={timp+8*ts} to={timp+40*ts}
.control
save v(inp) v(inn) v(outp) v(outn) v(ckout) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
run
write resp.raw v(inp) v(inn) v(outp) v(outn) v(ckout)
.endc
.end
