int_a settle: the first integrator alone, V1 settling within one transfer phase at 50 MS/s
* Two int_a, as the two halves use them, each fed 10 uA at IB, the reference current that the bias
* block gives a buffer. V1 carries int_b's input branch as drawn in the filter (e1_v1, Ce1 and its
* plate switches, reset in p1) and the route to it. VH comes through 300 ohm (th's buffer), OUT
* through 110 ohm (ugb_bufb). VH steps by full scale in antiphase for one p2 only, so that one charge
* packet reaches X1 in the p1 after it, which is stretched by nstr periods; V1P - V1N at the nominal
* end of that p1 is compared with its value at the stretched end (benches/post_int_a_settle.py).
* The ten switch phases come from bench sources through 50 ohm, timed as ncgen drives them at tt
* (0.3 ns edges, p1 from 1.79 to 13.04 ns of a 20 ns period, p1a 0.28 ns ahead of p1's fall). The
* whole filter's settle_int1 differs from this bench for that reason: at ss_hot ncgen's own p1 ends
* later than tt's, so the bench leaves int_a less time there and reads higher (0.038 % against the
* filter's 0.033 %); at the other corners the two agree within 0.001 %.
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
.param ts = {spd > 0.5 ? 8/fclk : 2/fclk}
.param tramp = 10n
.param trel = 80n
.param tedge = 100p
.param tr = 0.375n
.param kstep = 4
.param nstr = 5
.param tp2 = {trel + kstep*ts + ts/2}
.param tgate = {trel + (kstep+1)*ts + 5n}
.param tend = {tgate + (nstr+1)*ts + 10n}
.param vfs = 0.2638

* supplies, VCM and the reference currents, ramped from zero
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcm_s 0 pwl(0 0 {tramp} 1.8)
rvcm vcm_s vcm 100
xcvcm vcm 0 cap_cmim w=12.9e-6 l=12.9e-6 m=8
* VRX and VRY2 are held at VCM, each through its own source like VCM's: the buffer's level shift is
* only -7 mV at tt, and this bench measures settling, not the common mode.
rvrx vcm_s vrx 100
xcvrx vrx 0 cap_cmim w=12.9e-6 l=12.9e-6 m=8
rvry2 vcm_s vry2 100
xcvry2 vry2 0 cap_cmim w=12.9e-6 l=12.9e-6 m=8
iibp 0 ibp pwl(0 0 {tramp} 10u)
iibn 0 ibn pwl(0 0 {tramp} 10u)
ribp ibp 0 10meg
ribn ibn 0 10meg

* Switch phases, 0 to 1 with linear edges of tr, as 50 % times after each period's start (the fall
* of CK33 in the filter), from trel. From tgate, nstr periods are one long p1: hold keeps p1 and p1a
* high and p2 and p2a low, changing only while they sit there anyway.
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
vhold hold 0 pwl(0 0 {tgate} 0 {tgate+tedge} 1 {tgate+nstr*ts} 1 {tgate+nstr*ts+tedge} 0)
* until trel the switches sit in p1 (reset holds CKS low)
vrun run 0 pwl(0 0 {trel-ts+tp1af} 0 {trel-ts+tp1af+tedge} 1)
bp1 p1_s 0 v = v(avdd) * max(max(v(f1), v(hold)), 1 - v(run))
bp1a p1a_s 0 v = v(avdd) * max(max(v(f1a), v(hold)), 1 - v(run))
bp2 p2_s 0 v = v(avdd) * v(f2) * (1 - v(hold)) * v(run)
bp2a p2a_s 0 v = v(avdd) * v(f2a) * (1 - v(hold)) * v(run)
bp1b p1b_s 0 v = v(avdd) * v(f1b) * (1 - v(hold)) * v(run)
bp1ab p1ab_s 0 v = v(avdd) - v(p1a_s)
bp2b p2b_s 0 v = v(avdd) * max(max(v(f2b), v(hold)), 1 - v(run))
bp2ab p2ab_s 0 v = v(avdd) - v(p2a_s)
rp1 p1_s p1 50
rp1a p1a_s p1a 50
rp2 p2_s p2 50
rp2a p2a_s p2a 50
rp1b p1b_s p1b 50
rp1ab p1ab_s p1ab 50
rp2b p2b_s p2b 50
rp2ab p2ab_s p2ab 50

* preset of X1 to VCM until the clock's second period
vprst prst_s 0 pwl(0 0 {tramp} {vdd} {trel+ts} {vdd} {trel+ts+tedge} 0)
bprstb prstb_s 0 v = v(avdd) - v(prst_s)
rprst prst_s prst 50
rprstb prstb_s prstb 50

* VH: full scale in antiphase from the p1 before one p2 to the middle of the p1 after it
vvh vh_f 0 pwl(0 0 {tp2-ts/4} 0 {tp2-ts/4+tedge} {vfs} {tp2+3*ts/4} {vfs} {tp2+3*ts/4+tedge} 0)
bvhp vhp_s 0 v = v(vcm_s) + v(vh_f)
bvhn vhn_s 0 v = v(vcm_s) - v(vh_f)
rvhp vhp_s vhp 300
rvhn vhn_s vhn 300
rop vcm_s outp 110
ron vcm_s outn 110

xp avdd 0 vhp outp v1p x1p vcm vrx vry2 ibp p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_a
xn avdd 0 vhn outn v1n x1n vcm vrx vry2 ibn p1 p1b p1a p1ab p2 p2b p2a p2ab prst prstb int_a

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
xmny b P1 VCM VSS sg13_hv_nmos w=24u l=0.45u ng=3 m=1
xmpy b P1B VCM VDD sg13_hv_pmos w=48u l=0.45u ng=6 m=1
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
