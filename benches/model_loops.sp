* model: int_a and int_b alone, clocked, for the charge that each transfer moves
* benches/model.py writes the title, the corner's header and netlist, the period count (nper) and
* three differential stimuli (sources vstim_vh, vstim_out and vstim_v1 on nodes vh_f, out_f and
* v1_f, random levels that change once a period) ahead of this text. Each level changes 1.3 ns into
* its period, after p2 and p2a have fallen and before p1 rises, so every switch that samples it is
* open and the integrating nodes float.
* int_a (a pair, as the halves use it) takes VH and OUT from the stimuli, int_b (a pair) takes VH
* and V1 and drives its own OUT into 0.5 pF, and th (a pair) takes VH's stimulus as its input
* through 50 ohm and drives 1.5 pF. Each buffer is fed 10 uA at IB, as the bias block gives it.
* The switch phases come from bench sources through 50 ohm, timed as ncgen drives them at tt
* (clkgen bench; 0.3 ns edges, p1 from 1.79 to 13.04 ns of a 20 ns period, p1a 0.28 ns ahead of
* p1's fall), as in benches/int_a_settle.sp. The presets hold through the first two
* periods. benches/model.py reads V1, OUT and th's output just before each fall of p1a and 6 ns
* after it, in p2.
.param ts = {spd > 0.5 ? 8/fclk : 2/fclk}
.param tramp = 10n
.param trel = 40n
.param tedge = 100p
.param tr = 0.3n
.param tend = {trel + nper*ts}

* supplies, VCM and the reference currents, ramped from zero
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
xcvcm vcm 0 cap_cmim w=12.9e-6 l=12.9e-6 m=8
iiap 0 ibap pwl(0 0 {tramp} 10u)
iian 0 iban pwl(0 0 {tramp} 10u)
iibp 0 ibbp pwl(0 0 {tramp} 10u)
iibn 0 ibbn pwl(0 0 {tramp} 10u)
iitp 0 ibtp pwl(0 0 {tramp} 10u)
iitn 0 ibtn pwl(0 0 {tramp} 10u)
ritp ibtp 0 10meg
ritn ibtn 0 10meg
riap ibap 0 10meg
rian iban 0 10meg
ribp ibbp 0 10meg
ribn ibbn 0 10meg

* switch phases, 0 to 1 with linear edges of tr, as 50 % times after each period's start
.param tp1r = 1.79n
.param tp1f = {ts/2 + 3.04n}
.param tp1ar = 1.74n
.param tp1af = {ts/2 + 2.76n}
.param tp2r = {ts/2 + 3.80n}
.param tp2f = {ts + 1.01n}
.param tp2ar = {ts/2 + 3.77n}
.param tp2af = {ts + 0.76n}
.param tp1br = {ts/2 + 3.12n}
.param tp1bf = 1.89n
.param tp2br = 1.07n
.param tp2bf = {ts/2 + 3.87n}
vf1 f1 0 pulse(0 1 {trel+tp1r-tr/2} {tr} {tr} {tp1f-tp1r-tr} {ts})
vf1a f1a 0 pulse(0 1 {trel+tp1ar-tr/2} {tr} {tr} {tp1af-tp1ar-tr} {ts})
vf2 f2 0 pulse(0 1 {trel-ts+tp2r-tr/2} {tr} {tr} {tp2f-tp2r-tr} {ts})
vf2a f2a 0 pulse(0 1 {trel-ts+tp2ar-tr/2} {tr} {tr} {tp2af-tp2ar-tr} {ts})
vf1b f1b 0 pulse(0 1 {trel-ts+tp1br-tr/2} {tr} {tr} {ts+tp1bf-tp1br-tr} {ts})
vf2b f2b 0 pulse(0 1 {trel+tp2br-tr/2} {tr} {tr} {tp2bf-tp2br-tr} {ts})
* until trel the switches sit in p1 (reset holds CKS low)
vrun run 0 pwl(0 0 {trel-ts+tp1af} 0 {trel-ts+tp1af+tedge} 1)
bp1 p1_s 0 v = v(avdd) * max(v(f1), 1 - v(run))
bp1a p1a_s 0 v = v(avdd) * max(v(f1a), 1 - v(run))
bp2 p2_s 0 v = v(avdd) * v(f2) * v(run)
bp2a p2a_s 0 v = v(avdd) * v(f2a) * v(run)
bp1b p1b_s 0 v = v(avdd) * v(f1b) * v(run)
bp1ab p1ab_s 0 v = v(avdd) - v(p1a_s)
bp2b p2b_s 0 v = v(avdd) * max(v(f2b), 1 - v(run))
bp2ab p2ab_s 0 v = v(avdd) - v(p2a_s)
rp1 p1_s p1 50
rp1a p1a_s p1a 50
rp2 p2_s p2 50
rp2a p2a_s p2a 50
rp1b p1b_s p1b 50
rp1ab p1ab_s p1ab 50
rp2b p2b_s p2b 50
rp2ab p2ab_s p2ab 50

* presets through the first two periods
vprst prst_s 0 pwl(0 0 {tramp} {vdd} {trel+2*ts} {vdd} {trel+2*ts+tedge} 0)
bprstb prstb_s 0 v = v(avdd) - v(prst_s)
rprst prst_s prst 50
rprstb prstb_s prstb 50

* stimuli in antiphase about VCM: VH through 300 ohm (the T/H buffer's 1/gm), OUT of int_a
* through 110 ohm (ugb_bufb's 1/gm), V1 of int_b through 300 ohm (ugb_buf's)
bvhp vhp_s 0 v = v(vcm_s) + v(vh_f) / 2
bvhn vhn_s 0 v = v(vcm_s) - v(vh_f) / 2
boap oap_s 0 v = v(vcm_s) + v(out_f) / 2
boan oan_s 0 v = v(vcm_s) - v(out_f) / 2
bv1p v1p_s 0 v = v(vcm_s) + v(v1_f) / 2
bv1n v1n_s 0 v = v(vcm_s) - v(v1_f) / 2
rvhp vhp_s vhp 300
rvhn vhn_s vhn 300
roap oap_s oap 110
roan oan_s oan 110
rv1p v1p_s v1bp 300
rv1n v1n_s v1bn 300

* int_a's VRX and VRY2 and int_b's VRX, VRY1 and VRY2 (the plate references that vref sets a
* level shift away from VCM in the filter) sit on VCM here: the block is judged alone, and at tt
* the shift is 7 mV
xap avdd 0 vhp oap v1ap x1ap vcm vcm vcm ibap p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_a
xan avdd 0 vhn oan v1an x1an vcm vcm vcm iban p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_a
xbp avdd 0 vhp v1bp obp x2bp vcm vcm vcm vcm ibbp p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_b
xbn avdd 0 vhn v1bn obn x2bn vcm vcm vcm vcm ibbn p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_b
rtip vhp_s tip 50
rtin vhn_s tin 50
xthp avdd 0 tip thp ibtp p1a p1ab th
xthn avdd 0 tin thn ibtn p1a p1ab th
xltp thp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=6
xltn thn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=6
xlp obp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
xln obn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
* int_b's wire loads as in the filter
xwbp 0 x2bp obp v1bp vhp wl_int_b
xwbn 0 x2bn obn v1bn vhn wl_int_b
.include ../spice/wl/int_b.spice

.nodeset v(xap.xbuf.ns)=1.1 v(xan.xbuf.ns)=1.1 v(xbp.xbuf.ns)=1.1 v(xbn.xbuf.ns)=1.1
+ v(xthp.xbuf.ns)=1.1 v(xthn.xbuf.ns)=1.1
.tran 0.1n {tend} 0 0.1n
.control
save v(v1ap) v(v1an) v(obp) v(obn) v(thp) v(thn) v(p1a)
run
write model_loops.raw v(v1ap) v(v1an) v(obp) v(obn) v(thp) v(thn) v(p1a)
.endc
.end
