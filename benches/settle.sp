cunbiq settle: both integrators' settling within their phase, against a stretched phase
* A 0.5 V differential input step (in the middle of a p2, through 50 ohm with 100 ps edges) makes
* both integrators take large steps two samples later. That p1 is stretched from 20 ns to 50 ns by
* holding CLK low for four of its rising edges (the bench gates its own clock source; the IP sees
* only a late edge), so the value at the stretched phase's end is the settled reference. Each
* integrator's error is the difference between its output at the time p1a would have fallen and at
* the stretched fall, as a share of the phase's whole step (benches/post_settle.py).
* CLK's rising edge j is at tclk/4 + j.tclk; with reset released at 80 ns the logic's first CKS
* rise (start of p2) is edge 10, so p1 begins at the odd edges. The step comes in the p2 of edge 14;
* the p1 of edge 17 is stretched to edge 22.
.include ../spice/cunbiq.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = 80n
.param tstep = {tclk/4 + 14*tclk + tclk/2}
.param tg0 = {tclk/4 + 17*tclk + 0.6*tclk}
.param tg1 = {tclk/4 + 21*tclk + 0.75*tclk}
.param tend = {tclk/4 + 30*tclk}
.include top_env.spice
vclkr clk_r 0 pulse(0 {dvdd} {tclk/4} 100p 100p {tclk/2-100p} {tclk})
vgate gate 0 pwl(0 1 {tg0} 1 {tg0+100p} 0 {tg1} 0 {tg1+100p} 1)
bclk clk_s 0 v = v(clk_r) * v(gate)
vinp inp_s cmi pwl(0 0 {tstep} 0 {tstep+100p} 0.25)
vinn inn_s cmi pwl(0 0 {tstep} 0 {tstep+100p} -0.25)
rinp inp_s inp 50
rinn inn_s inn 50
.tran 1n {tend}
.control
save v(outp) v(outn) v(ckout) v(xdut.xcore.xhp.p1) v(xdut.xcore.xhp.p1a) v(xdut.xcore.xhp.v1) v(xdut.xcore.xhn.v1)
run
write settle.raw v(outp) v(outn) v(ckout) v(xdut.xcore.xhp.p1) v(xdut.xcore.xhp.p1a) v(xdut.xcore.xhp.v1) v(xdut.xcore.xhn.v1)
.endc
.end
