cunbiq thd: coherent fs/64 sine, 1 Vpp differential out, one whole period after settling
* fs = 50 MS/s (spd 0): the tone is exactly fs/64 = 781.25 kHz, INP and INN in antiphase about
* 1.8 V with 0.264 V peak each (1.055 Vpp differential: 1 Vpp out at the filter's 0.948 at fs/64),
* through 50 ohm. The source is a sine, so its edges are real. After 24 samples of settling (the
* poles' radius 0.675 leaves 0.675^24 = 8e-5 of the switch-on transient), one whole period (64
* samples at CKOUT's falls) gives THD (benches/post_thd.py). The analog core alone, clocked at its
* level shifters by bench sources (core_env.spice).
.include ../spice/cunbiq_core.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = {spd > 0.5 ? 160n : 80n}
.param fsig = {1/(64*ts)}
.param tsig = {trel + 3*ts}
.param tend = {tsig + 90*ts}
.include core_env.spice
vrun cks_run 0 1
vinp inp_s cmi sin(0 0.264 {fsig} {tsig} 0 0)
vinn inn_s cmi sin(0 -0.264 {fsig} {tsig} 0 0)
rinp inp_s inp 50
rinn inn_s inn 50
.tran 1n {tend}
.control
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(ckout)
run
write thd.raw v(inp) v(inn) v(outp) v(outn) v(vcm) v(ckout)
.endc
.end
