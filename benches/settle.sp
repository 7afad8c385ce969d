cunbiq settle: both integrators' settling within their transfer phase at 50 MS/s
* The input steps from minus to plus full scale (1.055 V differential, through 50 ohm with 100 ps
* edges) in a p2. Two transfer phases after it are stretched by nstr periods: the first holds
* int_a's largest step, the second int_b's. In each, the value at the nominal end of the phase is
* compared with the value at the stretched end (benches/post_settle.py).
.include ../spice/cunbiq_core.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param trel = 80n
.param kstep = 5
.param nstr = 5
.param tstep = {tcks + kstep*ts + 0.4*ts}
.param tg1 = {tcks + (kstep+1)*ts + 0.75*ts}
.param tg2 = {tg1 + (nstr+1)*ts}
.param tend = {tg2 + nstr*ts + 0.75*ts}
.include core_env.spice

* stretch gate: CKS held low through nstr periods, twice
vgate gate 0 pwl(0 0 {tg1} 0 {tg1+tedge} 1 {tg1+nstr*ts} 1 {tg1+nstr*ts+tedge} 0
+ {tg2} 0 {tg2+tedge} 1 {tg2+nstr*ts} 1 {tg2+nstr*ts+tedge} 0)
bgate cks_run 0 v = 1 - v(gate)

* full-scale step, in antiphase
vinp inp_s cmi pwl(0 0 {tramp} -0.2638 {tstep} -0.2638 {tstep+tedge} 0.2638)
vinn inn_s cmi pwl(0 0 {tramp} 0.2638 {tstep} 0.2638 {tstep+tedge} -0.2638)
rinp inp_s inp 50
rinn inn_s inn 50

* A 0.1 % figure of a 300 mV step is 300 uV, below what reltol 1e-3 resolves near 1.8 V, so the
* deck tightens the global options; halving every one of them moves no figure by more than 0.01 %.
.options reltol=1e-4 vntol=1e-6 abstol=1e-12
.tran 0.1n {tend} 0 0.1n
.control
save v(outp) v(outn) v(ckout) v(xdut.xhp.p1) v(xdut.xhp.p1a) v(xdut.xhp.v1) v(xdut.xhn.v1)
run
write settle.raw v(outp) v(outn) v(ckout) v(xdut.xhp.p1) v(xdut.xhp.p1a) v(xdut.xhp.v1) v(xdut.xhn.v1)
.endc
.end
