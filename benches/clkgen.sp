* clkgen: lshift -> ncgen -> dshift, the clock path of one half at 50 MS/s, from power-up
* AVDD and DVDD ramp from 0 in 10 ns; reset holds CLKIN low (p1) and is released at 40 ns; the
* first CLKIN edge comes half a period later. At 20 ns (end of the ramp + 10 ns) the static levels
* are checked (st_ok). CLKIN (DVDD, 50 ohm, 100 ps edges, as complementary IN/INB) -> lshift ->
* CK33 -> ncgen, each phase output loaded by five TG gates -> P1D -> dshift -> CKOUT (0.2 pF). Four
* periods; edges are measured in the last period, power over the four whole periods.

.param tper = 20n
.param tedge = 100p
.param tramp = 10n
.param trst = 40n
.param t0 = {trst + tper/2}
.param vcmb = 1.8
* the supplies as vectors for the .control measures
.csparam vdd_v = {vdd}
.csparam dvdd_v = {dvdd}

* supplies, ramped from 0: ncgen (with its gate loads), lshift and dshift each on their own source
vavn  avdd_ncg 0 pwl(0 0 {tramp} {vdd})
vavl  avdd_lsh 0 pwl(0 0 {tramp} {vdd})
vavd  avdd_dsh 0 pwl(0 0 {tramp} {vdd})
vdvd  dvdd     0 pwl(0 0 {tramp} {dvdd})
* TG channel level of the switches (VCM); bench-only source, ramped with AVDD
vcmb  vcmn 0 pwl(0 0 {tramp} {vcmb})

* CLKIN as two complementary standard-cell-like outputs, each through 50 ohm. In reset IN is low
* and INB follows DVDD; from t0 each repeats one period (rise at t0, fall at t0 + tper/2).
vin   cin  0 pwl(0 0 {t0} 0 {t0+tedge} {dvdd} {t0+tper/2} {dvdd} {t0+tper/2+tedge} 0 {t0+tper} 0) r={t0}
vinb  cinb 0 pwl(0 0 {tramp} {dvdd} {t0} {dvdd} {t0+tedge} 0 {t0+tper/2} 0 {t0+tper/2+tedge} {dvdd} {t0+tper} {dvdd}) r={t0}
rin   cin  in  50
rinb  cinb inb 50

xlsh avdd_lsh 0 in inb ck ckb lshift
* CK33 beyond this half's ncgen: the other half's ncgen CK input (about 30 fF of hv gates, from its
* gate area) and 60 fF of wire; CK33B drives nothing but 20 fF of wire (kit cparasitic)
xcck  ck  0 cparasitic c=90f
xcckb ckb 0 cparasitic c=20f

xncg avdd_ncg 0 ck p1 p1b p1a p1ab p2 p2b p2a p2ab p1d ncgen

* switch gates: five TGs on each phase (NMOS W=20u L=0.45u on P1, P1A, P2, P2A; PMOS W=20u
* L=0.4u on the complements); channel and NMOS bulk at VCM, PMOS bulk at AVDD
xgn1  vcmn p1   vcmn vcmn     sg13_hv_nmos w=20u l=0.45u ng=1 m=5
xgn2  vcmn p1a  vcmn vcmn     sg13_hv_nmos w=20u l=0.45u ng=1 m=5
xgn3  vcmn p2   vcmn vcmn     sg13_hv_nmos w=20u l=0.45u ng=1 m=5
xgn4  vcmn p2a  vcmn vcmn     sg13_hv_nmos w=20u l=0.45u ng=1 m=5
xgp1  vcmn p1b  vcmn avdd_ncg sg13_hv_pmos w=20u l=0.4u  ng=1 m=5
xgp2  vcmn p1ab vcmn avdd_ncg sg13_hv_pmos w=20u l=0.4u  ng=1 m=5
xgp3  vcmn p2b  vcmn avdd_ncg sg13_hv_pmos w=20u l=0.4u  ng=1 m=5
xgp4  vcmn p2ab vcmn avdd_ncg sg13_hv_pmos w=20u l=0.4u  ng=1 m=5

* P1D's wire from half P's ncgen to dshift (estimated)
xcp1d p1d 0 cparasitic c=50f
xdsh avdd_dsh dvdd 0 p1d ckout dshift
* the CKOUT pin and the ADC's clock input
xcko ckout 0 cparasitic c=0.2p

.control
save v(in) v(inb) v(ck) v(ckb) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) v(p1d) v(ckout)
+ i(vavn) i(vavl) i(vavd) i(vdvd)
tran 5p 130n 0 10p
let vh = vdd_v/2
let vhd = dvdd_v/2
let fail = 0
* the last period: CLKIN rises at 110 ns, falls at 120 ns. Each result starts at a sentinel and is
* printed only when its measure replaced it (a failed meas keeps the old value).
let m_lr = -1
meas tran m_lr trig v(in) val=$&vhd rise=1 td=105n targ v(ck) val=$&vh rise=1 td=105n
let m_lf = -1
meas tran m_lf trig v(in) val=$&vhd fall=1 td=115n targ v(ck) val=$&vh fall=1 td=115n
let m_g12 = -1
meas tran m_g12 trig v(p1) val=$&vh fall=1 td=105n targ v(p2) val=$&vh rise=1 td=105n
let m_g21 = -1
meas tran m_g21 trig v(p2) val=$&vh fall=1 td=115n targ v(p1) val=$&vh rise=1 td=115n
let m_a1 = -1
meas tran m_a1 trig v(p1a) val=$&vh fall=1 td=105n targ v(p1) val=$&vh fall=1 td=105n
let m_a2 = -1
meas tran m_a2 trig v(p2a) val=$&vh fall=1 td=115n targ v(p2) val=$&vh fall=1 td=115n
let m_cm = -1
meas tran m_cm trig v(ckout) val=$&vhd fall=1 td=105n targ v(p2) val=$&vh rise=1 td=105n
let m_cd = -1
meas tran m_cd trig v(p1d) val=$&vh fall=1 td=105n targ v(ckout) val=$&vhd fall=1 td=105n
let m_cl = -1
meas tran m_cl trig v(ckout) val=$&vhd fall=1 td=105n targ v(p1a) val=$&vh fall=1 td=105n
* complements against their phases (signed: complement edge minus phase edge)
let m_s1f = -99
meas tran m_s1f trig v(p1) val=$&vh fall=1 td=105n targ v(p1b) val=$&vh rise=1 td=105n
let m_s1r = -99
meas tran m_s1r trig v(p1) val=$&vh rise=1 td=115n targ v(p1b) val=$&vh fall=1 td=115n
let m_s1af = -99
meas tran m_s1af trig v(p1a) val=$&vh fall=1 td=105n targ v(p1ab) val=$&vh rise=1 td=105n
let m_s2f = -99
meas tran m_s2f trig v(p2) val=$&vh fall=1 td=115n targ v(p2b) val=$&vh rise=1 td=115n
let m_s2af = -99
meas tran m_s2af trig v(p2a) val=$&vh fall=1 td=115n targ v(p2ab) val=$&vh rise=1 td=115n
* advanced phases' rising edges against their phases (signed: P1A rise minus P1 rise)
let m_r1 = -99
meas tran m_r1 trig v(p1) val=$&vh rise=1 td=115n targ v(p1a) val=$&vh rise=1 td=115n
let m_r2 = -99
meas tran m_r2 trig v(p2) val=$&vh rise=1 td=105n targ v(p2a) val=$&vh rise=1 td=105n
* power over four whole periods (50-130 ns)
let m_in = 1
meas tran m_in avg i(vavn) from=50n to=130n
let m_il = 1
meas tran m_il avg i(vavl) from=50n to=130n
let m_id = 1
meas tran m_id avg i(vdvd) from=50n to=130n
let m_ia = 1
meas tran m_ia avg i(vavd) from=50n to=130n

* CKOUT rise (start of p1, on dshift's DVDD PMOS): not critical, watched
let m_cr = -1
meas tran m_cr trig v(p1d) val=$&vh rise=1 td=115n targ v(ckout) val=$&vhd rise=1 td=115n
* lshift's static current in reset, IN low (the SPDQ and PRSTQ shifters sit there)
let m_ils = 1
meas tran m_ils avg i(vavl) from=25n to=40n
* start-up: static levels at the end of the ramp + 10 ns, CLKIN low (reset: p1)
let tst = 20n
let st_p1 = -1
meas tran st_p1 find v(p1) at=$&tst
let st_p1a = -1
meas tran st_p1a find v(p1a) at=$&tst
let st_p1b = -1
meas tran st_p1b find v(p1b) at=$&tst
let st_p1ab = -1
meas tran st_p1ab find v(p1ab) at=$&tst
let st_p2 = -1
meas tran st_p2 find v(p2) at=$&tst
let st_p2a = -1
meas tran st_p2a find v(p2a) at=$&tst
let st_p2b = -1
meas tran st_p2b find v(p2b) at=$&tst
let st_p2ab = -1
meas tran st_p2ab find v(p2ab) at=$&tst
let st_ck = -1
meas tran st_ck find v(ck) at=$&tst
let st_ckb = -1
meas tran st_ckb find v(ckb) at=$&tst
let st_cko = -1
meas tran st_cko find v(ckout) at=$&tst

if m_lr > 0 and m_lf > 0
  let lsh_delay_ns = (m_lr + m_lf)/2*1e9
  let lsh_rise_ns = m_lr*1e9
  let lsh_fall_ns = m_lf*1e9
  let lsh_duty_err_ns = (m_lr - m_lf)*1e9
  echo "lsh_delay_ns = $&lsh_delay_ns"
  echo "lsh_rise_delay_ns = $&lsh_rise_ns"
  echo "lsh_fall_delay_ns = $&lsh_fall_ns"
  echo "lsh_duty_err_ns = $&lsh_duty_err_ns"
else
  echo "ERROR: lshift delay measure failed"
  let fail = 1
end
if m_g12 > 0
  let gap12_ns = m_g12*1e9
  echo "gap12_ns = $&gap12_ns"
else
  echo "ERROR: gap12 measure failed"
  let fail = 1
end
if m_g21 > 0
  let gap21_ns = m_g21*1e9
  echo "gap21_ns = $&gap21_ns"
else
  echo "ERROR: gap21 measure failed"
  let fail = 1
end
if m_a1 > 0
  let adv1_ns = m_a1*1e9
  echo "adv1_ns = $&adv1_ns"
else
  echo "ERROR: adv1 measure failed (or P1A does not fall first)"
  let fail = 1
end
if m_a2 > 0
  let adv2_ns = m_a2*1e9
  echo "adv2_ns = $&adv2_ns"
else
  echo "ERROR: adv2 measure failed (or P2A does not fall first)"
  let fail = 1
end
if m_cm > 0
  let ckout_margin_ns = m_cm*1e9
  echo "ckout_margin_ns = $&ckout_margin_ns"
else
  echo "ERROR: ckout margin measure failed (or CKOUT falls after P2 rises)"
  let fail = 1
end
if m_cd > 0
  let ckout_delay_ns = m_cd*1e9
  echo "ckout_delay_ns = $&ckout_delay_ns"
else
  echo "ERROR: ckout delay measure failed"
  let fail = 1
end
* The ADC must take OUT before P1A opens the X-side switches, whose charge moves OUT at once.
if m_cl > 0
  let ckout_lead_ns = m_cl*1e9
  echo "ckout_lead_ns = $&ckout_lead_ns"
else
  echo "ERROR: ckout lead measure failed (or CKOUT falls after P1A)"
  let fail = 1
end
* a signed result is accepted only if it left both the sentinel and zero (a void run reads 0)
if abs(m_s1f+99) > 1e-15 and abs(m_s1r+99) > 1e-15 and abs(m_s1af+99) > 1e-15 and abs(m_s2f+99) > 1e-15 and abs(m_s2af+99) > 1e-15 and abs(m_s1f) > 1e-15 and abs(m_s1r) > 1e-15 and abs(m_s1af) > 1e-15 and abs(m_s2f) > 1e-15 and abs(m_s2af) > 1e-15
  let skew_p1b_fall_ns = m_s1f*1e9
  let skew_p1b_rise_ns = m_s1r*1e9
  let skew_p1ab_ns = m_s1af*1e9
  let skew_p2b_ns = m_s2f*1e9
  let skew_p2ab_ns = m_s2af*1e9
  echo "skew_p1b_ns = $&skew_p1b_fall_ns"
  echo "skew_p1b_rise_ns = $&skew_p1b_rise_ns"
  echo "skew_p1ab_ns = $&skew_p1ab_ns"
  echo "skew_p2b_ns = $&skew_p2b_ns"
  echo "skew_p2ab_ns = $&skew_p2ab_ns"
else
  echo "ERROR: complement skew measure failed"
  let fail = 1
end
if abs(m_r1+99) > 1e-15 and abs(m_r2+99) > 1e-15 and abs(m_r1) > 1e-15 and abs(m_r2) > 1e-15
  let p1a_rise_lag_ns = m_r1*1e9
  let p2a_rise_lag_ns = m_r2*1e9
  echo "p1a_rise_lag_ns = $&p1a_rise_lag_ns"
  echo "p2a_rise_lag_ns = $&p2a_rise_lag_ns"
else
  echo "ERROR: advanced-phase rise measure failed"
  let fail = 1
end
if m_in < 0 and m_il < 0 and m_id < 0 and m_ia < 0
  let p_ncgen_mw = -m_in*vdd_v*1e3
  let p_lshift_mw = -m_il*vdd_v*1e3
  let p_dshift_dvdd_mw = -m_id*dvdd_v*1e3
  echo "p_ncgen_mw = $&p_ncgen_mw"
  echo "p_lshift_mw = $&p_lshift_mw"
  let p_dshift_avdd_mw = -m_ia*vdd_v*1e3
  echo "p_dshift_dvdd_mw = $&p_dshift_dvdd_mw"
  echo "p_dshift_avdd_mw = $&p_dshift_avdd_mw"
else
  echo "ERROR: power measure failed"
  let fail = 1
end
* high: above 0.9 of its supply; low: within 0.1 of it and not the sentinel (-1)
let hi = 0.9*vdd_v
let lo = 0.1*vdd_v
let st_ok = 0
if st_p1 > hi and st_p1a > hi and st_p2b > hi and st_p2ab > hi and st_ckb > hi
  if st_p2 > -0.05 and st_p2 < lo and st_p2a > -0.05 and st_p2a < lo and st_p1b > -0.05 and st_p1b < lo
    if st_p1ab > -0.05 and st_p1ab < lo and st_ck > -0.05 and st_ck < lo
      let st_ok = 1
    end
  end
end
echo "st_ok = $&st_ok"
let st_ckout_ok = 0
if st_cko > 0.9*dvdd_v
  let st_ckout_ok = 1
end
echo "st_ckout_ok = $&st_ckout_ok"
if m_cr > 0
  let ckout_rise_delay_ns = m_cr*1e9
  echo "ckout_rise_delay_ns = $&ckout_rise_delay_ns"
else
  echo "ERROR: ckout rise delay measure failed"
  let fail = 1
end
if m_ils < 1
  let i_lshift_static_ua = -m_ils*1e6
  echo "i_lshift_static_ua = $&i_lshift_static_ua"
else
  echo "ERROR: lshift static current measure failed"
  let fail = 1
end
if fail > 0
  echo "ERROR: clkgen: at least one measure failed"
end
.endc
.end
