* Bench surroundings for decks that clock cunbiq_core at its level shifters
* The deck sets trel (reset release) and node cks_run, and the corner sets vdd, dvdd, spd and fclk.
* The logic is replaced by bench sources at DVDD, each through 50 ohm with 100 ps edges. CKS and
* CKS_N come from one source and its complement, like the logic's Q and Q_N of one flip-flop, and
* both halves share the one CK33 behind them, so the logic adds no difference between the halves.
* The sources follow clkctl's timing: CKS starts 2.25 CLK periods after trel (the reset
* synchroniser's two edges, for a trel on a CLK period), PRST falls at CKS's second rise.
.param tclk = {1/fclk}
.param ts = {spd > 0.5 ? 8/fclk : 2/fclk}
.param tramp = 10n
.param tcks = {trel + 2.25*tclk}
.param tedge = 100p

* supplies and references, ramped from zero
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
vcmi cmi 0 pwl(0 0 {tramp} 1.8)
iiref iref 0 pwl(0 0 {tramp} 20u)
rrefp iref 0 10meg

* sample clock
* cks_run low forces CKS low (p1) at once, so the deck changes it only while CKS is low.
vcksf cks_f 0 pulse(0 1 {tcks} {tedge} {tedge} {ts/2-tedge} {ts})
bcks cks_s 0 v = v(dvdd) * v(cks_f) * (v(cks_run) > 0.5 ? 1 : 0)
bcksn cks_ns 0 v = v(dvdd) - v(cks_s)
rcks cks_s cks 50
rcksn cks_ns cks_n 50

* bias mode and presets
vspdb spdb_s 0 pwl(0 0 {tramp} {spd > 0.5 ? dvdd : 0})
bspdbn spdb_ns 0 v = v(dvdd) - v(spdb_s)
rspdb spdb_s spdb 50
rspdbn spdb_ns spdb_n 50
vprst prst_s 0 pwl(0 0 {tramp} {dvdd} {tcks+ts} {dvdd} {tcks+ts+tedge} 0)
bprstn prst_ns 0 v = v(dvdd) - v(prst_s)
rprst prst_s prst 50
rprstn prst_ns prst_n 50

* core and loads: 0.5 pF on each output, 0.2 pF on CKOUT (the ADC's clock pin)
xdut avdd dvdd 0 inp inn outp outn vcm iref cks cks_n spdb spdb_n prst prst_n ckout cunbiq_core
xlp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xln outn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xlck ckout 0 cap_cmim w=11.4e-6 l=11.4e-6 m=1
