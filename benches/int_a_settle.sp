int_a settle: the first integrator alone, V1 settling within its transfer phase at 50 MS/s, driven as in the filter
* Two int_a, as the two halves use them (their buffers' cascode biases joined), each fed at IB the
* current that the bias block gives int_a's buffer in the filter at the corner.
* The deck runs the sequence of the whole filter's settle bench (benches/settle.sp): reset released
* at trel, the input stepped from minus to plus full scale kstep periods after the first sample
* clock, and the two transfer phases after it stretched by nstr periods each. The first stretched
* p1 holds int_a's largest step, the second the step that ends nearest full scale, where one side
* of each transmission gate is weakest (benches/post_int_a_settle.py takes the worse).
*
* The ten switch phases are ncgen's outputs in the filter at each corner (trapezoids at their 50 %
* crossings and 10-90 % edges, measured on P1 to P2AB of half P in the settle bench), selected by
* AVDD and the temperature. VH and OUT are the track-and-hold's and int_b's outputs of the same run
* at tt, phase by phase, behind the 1/gm of th's buffer (300 ohm) and of ugb_bufb (110 ohm). V1
* carries int_b's input branch (Ce1, its switches) and the route to it.
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param tclk = {1/fclk}
.param ts = {spd > 0.5 ? 8/fclk : 2/fclk}
.param tramp = 10n
.param tedge = 100p
.param trel = 80n
.param tcks = {trel + 2.25*tclk}
.param tc = {tcks + tedge/2}
.param kstep = 5
.param nstr = 5
.param tg1 = {tcks + (kstep+1)*ts + 0.75*ts}
.param tg2 = {tg1 + (nstr+1)*ts}
.param tend = {tg2 + nstr*ts + 0.75*ts}

* corner: 0 tt, 1 ss_hot, 2 ss_cold, 3 ff_cold
bcorner corner 0 v = vdd > 3.45 ? 3 : (vdd > 3.15 ? 0 : (temper > 30 ? 1 : 2))
rcorner corner 0 1meg

* supplies, VCM and the reference currents, ramped from zero
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
xcvcm vcm 0 cap_cmim w=12.9e-6 l=12.9e-6 m=8
bibp 0 ibp i = min(time/tramp, 1) * (v(corner) < 0.5 ? 10.255u : (v(corner) < 1.5 ? 10.207u : (v(corner) < 2.5 ? 10.202u : 10.310u)))
bibn 0 ibn i = min(time/tramp, 1) * (v(corner) < 0.5 ? 10.255u : (v(corner) < 1.5 ? 10.207u : (v(corner) < 2.5 ? 10.202u : 10.310u)))
ribp ibp 0 10meg
ribn ibn 0 10meg

* One phase, periodic in ts. side 1 is high while CKS is low (it rises r ns after CKS falls and
* falls f ns after CKS rises), side 2 while CKS is high (r after its rise, f after its fall); er and
* ef are the linear edges that have the measured 10-90 % times. Before run the switches sit in p1,
* and hold keeps them there through a stretched phase.
.subckt phase out corner run hold avdd side=1
+ r0=0 r1=0 r2=0 r3=0 f0=0 f1=0 f2=0 f3=0 er0=0.4 er1=0.4 er2=0.4 er3=0.4 ef0=0.4 ef1=0.4 ef2=0.4 ef3=0.4
br r 0 v = v(corner) < 0.5 ? r0 : (v(corner) < 1.5 ? r1 : (v(corner) < 2.5 ? r2 : r3))
bf f 0 v = v(corner) < 0.5 ? f0 : (v(corner) < 1.5 ? f1 : (v(corner) < 2.5 ? f2 : f3))
ber er 0 v = v(corner) < 0.5 ? er0 : (v(corner) < 1.5 ? er1 : (v(corner) < 2.5 ? er2 : er3))
bef ef 0 v = v(corner) < 0.5 ? ef0 : (v(corner) < 1.5 ? ef1 : (v(corner) < 2.5 ? ef2 : ef3))
bw w 0 v = time - tc - (side > 1.5 ? 0 : ts/2) - v(r)*1n + 2n - ts*floor((time - tc - (side > 1.5 ? 0 : ts/2) - v(r)*1n + 2n)/ts)
bl level 0 v = min(max((v(w) - 2n)/(v(er)*1n) + 0.5, 0), 1)
+ * (1 - min(max((v(w) - 2n - ts/2 - (v(f) - v(r))*1n)/(v(ef)*1n) + 0.5, 0), 1))
bout out 0 v = v(avdd) * (side > 1.5 ? v(level) * (1 - v(hold)) * v(run) : max(max(v(level), v(hold)), 1 - v(run)))
.ends phase

vrun run 0 pwl(0 0 {tc-2n} 0 {tc-2n+tedge} 1)
vhold hold 0 pwl(0 0 {tg1} 0 {tg1+tedge} 1 {tg1+nstr*ts} 1 {tg1+nstr*ts+tedge} 0
+ {tg2} 0 {tg2+tedge} 1 {tg2+nstr*ts} 1 {tg2+nstr*ts+tedge} 0)

* phases, from ncgen in the filter at tt, ss_hot, ss_cold and ff_cold (ns)
xp1 p1_s corner run hold avdd phase side=1
+ r0=2.526 r1=3.591 r2=2.971 r3=1.897 f0=3.789 f1=5.431 f2=4.143 f3=2.796
+ er0=0.369 er1=0.497 er2=0.388 er3=0.284 ef0=0.315 ef1=0.403 ef2=0.313 ef3=0.262
xp1b p1b_s corner run hold avdd phase side=2
+ r0=3.809 r1=5.484 r2=4.194 r3=2.794 f0=2.598 f1=3.703 f2=3.063 f3=1.946
+ er0=0.362 er1=0.521 er2=0.424 er3=0.262 ef0=0.359 ef1=0.497 ef2=0.405 ef3=0.275
xp1a p1a_s corner run hold avdd phase side=1
+ r0=2.501 r1=3.562 r2=2.940 r3=1.875 f0=3.547 f1=5.103 f2=3.894 f3=2.609
+ er0=0.345 er1=0.455 er2=0.359 er3=0.267 ef0=0.283 ef1=0.363 ef2=0.286 ef3=0.234
xp1ab p1ab_s corner run hold avdd phase side=2
+ r0=3.604 r1=5.209 r2=3.984 r3=2.634 f0=2.601 f1=3.712 f2=3.064 f3=1.946
+ er0=0.405 er1=0.582 er2=0.478 er3=0.294 ef0=0.391 ef1=0.546 ef2=0.435 ef3=0.297
xp2 p2_s corner run hold avdd phase side=2
+ r0=4.519 r1=6.451 r2=4.972 r3=3.347 f0=1.770 f1=2.535 f2=2.111 f3=1.329
+ er0=0.268 er1=0.370 er2=0.298 er3=0.203 ef0=0.240 ef1=0.312 ef2=0.247 ef3=0.196
xp2b p2b_s corner run hold avdd phase side=1
+ r0=1.790 r1=2.578 r2=2.148 r3=1.333 f0=4.578 f1=6.547 f2=5.051 f3=3.384
+ er0=0.284 er1=0.405 er2=0.326 er3=0.211 ef0=0.277 ef1=0.386 ef2=0.311 ef3=0.210
xp2a p2a_s corner run hold avdd phase side=2
+ r0=4.509 r1=6.443 r2=4.959 r3=3.335 f0=1.541 f1=2.217 f2=1.872 f3=1.158
+ er0=0.286 er1=0.388 er2=0.312 er3=0.221 ef0=0.235 ef1=0.309 ef2=0.249 ef3=0.196
xp2ab p2ab_s corner run hold avdd phase side=1
+ r0=1.605 r1=2.337 r2=1.961 r3=1.186 f0=4.584 f1=6.558 f2=5.055 f3=3.385
+ er0=0.343 er1=0.498 er2=0.400 er3=0.249 ef0=0.335 ef1=0.474 ef2=0.373 ef3=0.252
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp1a p1a_s p1a 50
rp1ab p1ab_s p1ab 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50
rp2a p2a_s p2a 50
rp2ab p2ab_s p2ab 50

* preset of X1 to VCM until CKS's second rise, and lshift's delay
vprst prst_s 0 pwl(0 0 {tramp} {vdd} {tcks+ts+1n} {vdd} {tcks+ts+1n+tedge} 0)
bprstb prstb_s 0 v = v(avdd) - v(prst_s)
rprst prst_s prst 50
rprstb prstb_s prstb 50

* VH: th's output, and OUT: int_b's, each a target per phase smoothed by int_b's settling
vvhp_t vhp_t 0 pwl(0 0 {tramp} 1.5325
+ {tc+0*ts} 1.5325 {tc+0*ts+tedge} 1.5103
+ {tc+0*ts+ts/2+3n} 1.5103 {tc+0*ts+ts/2+3n+tedge} 1.5237
+ {tc+1*ts} 1.5237 {tc+1*ts+tedge} 1.5104
+ {tc+1*ts+ts/2+3n} 1.5104 {tc+1*ts+ts/2+3n+tedge} 1.5232
+ {tc+2*ts} 1.5232 {tc+2*ts+tedge} 1.5104
+ {tc+2*ts+ts/2+3n} 1.5104 {tc+2*ts+ts/2+3n+tedge} 1.5219
+ {tc+3*ts} 1.5219 {tc+3*ts+tedge} 1.5105
+ {tc+3*ts+ts/2+3n} 1.5105 {tc+3*ts+ts/2+3n+tedge} 1.5194
+ {tc+4*ts} 1.5194 {tc+4*ts+tedge} 1.5106
+ {tc+4*ts+ts/2+3n} 1.5106 {tc+4*ts+ts/2+3n+tedge} 1.5181
+ {tc+5*ts} 1.5181 {tc+5*ts+tedge} 1.5106
+ {tc+5*ts+ts/2+3n} 1.5106 {tc+5*ts+ts/2+3n+tedge} 2.0420
+ {tc+6*ts} 2.0420 {tc+6*ts+tedge} 2.0582
+ {tc+6*ts+ts/2+3n} 2.0582 {tc+6*ts+ts/2+3n+tedge} 2.0431
+ {tc+12*ts} 2.0431 {tc+12*ts+tedge} 2.0581
+ {tc+12*ts+ts/2+3n} 2.0581 {tc+12*ts+ts/2+3n+tedge} 2.0455)
rvhp_t vhp_t vhp_f 1k
cvhp_t vhp_f 0 1p
evhp vhp_s 0 vhp_f 0 1
rvhp vhp_s vhp 300
vvhn_t vhn_t 0 pwl(0 0 {tramp} 2.0530
+ {tc+0*ts} 2.0530 {tc+0*ts+tedge} 2.0578
+ {tc+0*ts+ts/2+3n} 2.0578 {tc+0*ts+ts/2+3n+tedge} 2.0448
+ {tc+1*ts} 2.0448 {tc+1*ts+tedge} 2.0579
+ {tc+1*ts+ts/2+3n} 2.0579 {tc+1*ts+ts/2+3n+tedge} 2.0460
+ {tc+2*ts} 2.0460 {tc+2*ts+tedge} 2.0579
+ {tc+2*ts+ts/2+3n} 2.0579 {tc+2*ts+ts/2+3n+tedge} 2.0467
+ {tc+3*ts} 2.0467 {tc+3*ts+tedge} 2.0580
+ {tc+3*ts+ts/2+3n} 2.0580 {tc+3*ts+ts/2+3n+tedge} 2.0468
+ {tc+4*ts} 2.0468 {tc+4*ts+tedge} 2.0581
+ {tc+4*ts+ts/2+3n} 2.0581 {tc+4*ts+ts/2+3n+tedge} 2.0468
+ {tc+5*ts} 2.0468 {tc+5*ts+tedge} 2.0581
+ {tc+5*ts+ts/2+3n} 2.0581 {tc+5*ts+ts/2+3n+tedge} 1.5251
+ {tc+6*ts} 1.5251 {tc+6*ts+tedge} 1.5103
+ {tc+6*ts+ts/2+3n} 1.5103 {tc+6*ts+ts/2+3n+tedge} 1.5240
+ {tc+12*ts} 1.5240 {tc+12*ts+tedge} 1.5105
+ {tc+12*ts+ts/2+3n} 1.5105 {tc+12*ts+ts/2+3n+tedge} 1.5237)
rvhn_t vhn_t vhn_f 1k
cvhn_t vhn_f 0 1p
evhn vhn_s 0 vhn_f 0 1
rvhn vhn_s vhn 300
voutp_t outp_t 0 pwl(0 0 {tramp} 1.7983
+ {tc+0*ts} 1.7983 {tc+0*ts+tedge} 1.7895
+ {tc+0*ts+ts/2+3n} 1.7895 {tc+0*ts+ts/2+3n+tedge} 1.7700
+ {tc+1*ts} 1.7700 {tc+1*ts+tedge} 1.7624
+ {tc+1*ts+ts/2+3n} 1.7624 {tc+1*ts+ts/2+3n+tedge} 1.7094
+ {tc+2*ts} 1.7094 {tc+2*ts+tedge} 1.6962
+ {tc+2*ts+ts/2+3n} 1.6962 {tc+2*ts+ts/2+3n+tedge} 1.5982
+ {tc+3*ts} 1.5982 {tc+3*ts+tedge} 1.5752
+ {tc+3*ts+ts/2+3n} 1.5752 {tc+3*ts+ts/2+3n+tedge} 1.5134
+ {tc+4*ts} 1.5134 {tc+4*ts+tedge} 1.4855
+ {tc+4*ts+ts/2+3n} 1.4855 {tc+4*ts+ts/2+3n+tedge} 1.4789
+ {tc+5*ts} 1.4789 {tc+5*ts+tedge} 1.4495
+ {tc+5*ts+ts/2+3n} 1.4495 {tc+5*ts+ts/2+3n+tedge} 1.5614
+ {tc+6*ts} 1.5614 {tc+6*ts+tedge} 1.5421
+ {tc+6*ts+ts/2+3n} 1.5421 {tc+6*ts+ts/2+3n+tedge} 1.6972
+ {tc+12*ts} 1.6972 {tc+12*ts+tedge} 1.6898
+ {tc+12*ts+ts/2+3n} 1.6898 {tc+12*ts+ts/2+3n+tedge} 1.8838)
routp_t outp_t outp_f 1k
coutp_t outp_f 0 1p
eoutp outp_s 0 outp_f 0 1
routp outp_s outp 110
voutn_t outn_t 0 pwl(0 0 {tramp} 1.7983
+ {tc+0*ts} 1.7983 {tc+0*ts+tedge} 1.7927
+ {tc+0*ts+ts/2+3n} 1.7927 {tc+0*ts+ts/2+3n+tedge} 1.7989
+ {tc+1*ts} 1.7989 {tc+1*ts+tedge} 1.7999
+ {tc+1*ts+ts/2+3n} 1.7999 {tc+1*ts+ts/2+3n+tedge} 1.9010
+ {tc+2*ts} 1.9010 {tc+2*ts+tedge} 1.9104
+ {tc+2*ts+ts/2+3n} 1.9104 {tc+2*ts+ts/2+3n+tedge} 1.9808
+ {tc+3*ts} 1.9808 {tc+3*ts+tedge} 1.9970
+ {tc+3*ts+ts/2+3n} 1.9970 {tc+3*ts+ts/2+3n+tedge} 2.0155
+ {tc+4*ts} 2.0155 {tc+4*ts+tedge} 2.0348
+ {tc+4*ts+ts/2+3n} 2.0348 {tc+4*ts+ts/2+3n+tedge} 2.0153
+ {tc+5*ts} 2.0153 {tc+5*ts+tedge} 2.0345
+ {tc+5*ts+ts/2+3n} 2.0345 {tc+5*ts+ts/2+3n+tedge} 1.9240
+ {tc+6*ts} 1.9240 {tc+6*ts+tedge} 1.9286
+ {tc+6*ts+ts/2+3n} 1.9286 {tc+6*ts+ts/2+3n+tedge} 1.7895
+ {tc+12*ts} 1.7895 {tc+12*ts+tedge} 1.7825
+ {tc+12*ts+ts/2+3n} 1.7825 {tc+12*ts+ts/2+3n+tedge} 1.6139)
routn_t outn_t outn_f 1k
coutn_t outn_f 0 1p
eoutn outn_s 0 outn_f 0 1
routn outn_s outn 110
xwvhp vhp 0 cparasitic c=40f
xwvhn vhn 0 cparasitic c=40f
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f
xlop outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xlon outn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2

xp avdd 0 vhp outp v1p x1p vcm ibp p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_a
xn avdd 0 vhn outn v1n x1n vcm ibn p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_a

* int_b's input branch on each V1: Ce1's V1 switch, Ce1 (4.37 units), and its plates' switches,
* which here return both plates to VCM in p1
.subckt ce1_load V1 VCM P1 P1B P1A P1AB P2 P2B P2A P2AB VDD VSS
xmnv V1 P2 a VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
xmpv V1 P2B a VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
xmnx a P1A VCM VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
xmpx a P1AB VCM VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
xce a b cap_cmim w=12.9e-6 l=12.9e-6 m=4
xcef a b cap_cmim w=12.9e-6 l=4.8e-6 m=1
xmnc b P2A VCM VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
xmpc b P2AB VCM VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
xmny b P1 VCM VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
xmpy b P1B VCM VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
.ends ce1_load
xlp v1p vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd 0 ce1_load
xln v1n vcm p1 p1b p1a p1ab p2 p2b p2a p2ab avdd 0 ce1_load
* the route from V1 to int_b and its branch there, as int_b's wire-load file estimates them
xwvp v1p 0 cparasitic c=25f
xwvn v1n 0 cparasitic c=25f

.nodeset v(xp.xbuf.ns)=1.1 v(xn.xbuf.ns)=1.1
* A 0.1 % figure of a 300 mV step is 300 uV, below what reltol 1e-3 resolves near 1.8 V.
.options reltol=1e-4 vntol=1e-6 abstol=1e-12
.tran 0.1n {tend} 0 0.1n
.control
save v(v1p) v(v1n) v(p1) v(p1a) v(x1p) v(x1n)
run
write int_a_settle.raw v(v1p) v(v1n) v(p1) v(p1a) v(x1p) v(x1n)
.endc
.end
