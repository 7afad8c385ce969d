cunbiq offset: differential output offset with zero input (a mismatch sample)
* INP = INN = 1.8 V through 50 ohm. After reset is released the output settles within about 15
* samples (poles at radius 0.675); the offset is the mean of 4 samples at CKOUT's falls after 14.
* The analog core alone, clocked at its level shifters by bench sources (core_env.spice).
.include ../spice/cunbiq_core.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = {spd > 0.5 ? 160n : 80n}
.param tend = {trel + 21*ts}
.include core_env.spice
vrun cks_run 0 1
vinp inp_s cmi 0
vinn inn_s cmi 0
rinp inp_s inp 50
rinn inn_s inn 50
.tran 1n {tend}
.control
save v(outp) v(outn) v(ckout)
run
write offset.raw v(outp) v(outn) v(ckout)
.endc
.end
