cunbiq offset: differential output offset with zero input (a mismatch sample)
* INP = INN = 1.8 V through 50 ohm. After reset is released the output settles within about 15
* samples (poles at radius 0.675); the offset is the mean of 8 samples at CKOUT's falls after 16.
.include ../spice/cunbiq.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = {spd > 0.5 ? 160n : 80n}
.param tend = {trel + 28*ts}
.include top_env.spice
.include clock.spice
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
