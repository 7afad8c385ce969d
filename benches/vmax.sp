cunbiq vmax: every MOS terminal voltage of the analog core over a few clocked sample periods
* The core (lshift x3, bias, both halves, dshift) runs without the logic: bench sources at DVDD
* drive the level shifters' inputs through 50 ohm with 100 ps edges, as the logic would. Reset
* (PRST high, CKS low) holds through the supply ramp and 70 ns after it; then CKS runs at fs for
* six periods while a full-scale differential square wave (+-0.27 V a side, two samples high and
* two low) swings both outputs. Every node is saved, and benches/post_vmax.py takes the highest
* terminal voltages of each device from the raw file and the run's netlist.
.include ../spice/cunbiq_core.spice
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param ts = {2/fclk}
.param tramp = 10n
.param trel = 80n
.param tend = {trel + 6*ts}

* supplies, VCM, IREF and the input common mode ramp from zero
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
vcmi cmi 0 pwl(0 0 {tramp} 1.8)
iiref iref 0 pwl(0 0 {tramp} 20u)
rrefp iref 0 10meg

* the logic's outputs: CKS (high in p2) and its complement, full bias, preset released at trel
vcks cks_s 0 pulse(0 {dvdd} {trel} 100p 100p {ts/2-100p} {ts})
vcksn cksn_s 0 pulse({dvdd} 0 {trel} 100p 100p {ts/2-100p} {ts})
vspdb spdb_s 0 0
vspdbn spdbn_s 0 pwl(0 0 {tramp} {dvdd})
vprst prst_s 0 pwl(0 0 {tramp} {dvdd} {trel-ts/4} {dvdd} {trel-ts/4+100p} 0)
vprstn prstn_s 0 pwl(0 0 {trel-ts/4} 0 {trel-ts/4+100p} {dvdd})
rcks cks_s cks 50
rcksn cksn_s cks_n 50
rspdb spdb_s spdb 50
rspdbn spdbn_s spdb_n 50
rprst prst_s prst 50
rprstn prstn_s prst_n 50

* input: +-0.27 V a side, 1 ns edges, changing half way between sample instants
vinp inp_s cmi pulse(0.27 -0.27 {trel+ts/2} 1n 1n {2*ts-1n} {4*ts})
vinn inn_s cmi pulse(-0.27 0.27 {trel+ts/2} 1n 1n {2*ts-1n} {4*ts})
rinp inp_s inp 50
rinn inn_s inn 50

xdut avdd dvdd 0 inp inn outp outn vcm iref cks cks_n spdb spdb_n prst prst_n ckout cunbiq_core
xlp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xln outn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xlck ckout 0 cap_cmim w=11.4e-6 l=11.4e-6 m=1

* The time step is capped at 20 ps so that no edge's overshoot falls between two points.
.tran 20p {tend} 0 20p
.control
save all
run
write vmax.raw
.endc
.end
