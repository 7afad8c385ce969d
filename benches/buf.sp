* buf: bias, ugb_buf and ugb_bufb as the filter uses them: level shift, gain, gm, range, bandwidth, HD3,
* currents, and start-up from a supply ramp
* bias IB1 feeds ugb_buf (th / int_a copy) into 1.51 pF, IB2 feeds ugb_bufb (int_b copy) into 2.52 pF.
* su=1: AVDD, IREF and SPDQ ramp from 0 in tr (the filter's power-up); su=0: all flat at their values.
.param vin=1.8 spdq=0 vac=1 iac=0 vib=0.77 va=0.2 su=0 tr=10n

* The kit's isolbox diode model has a false DC solution (NS near 0.49 V, a level shift near -600 mV,
* the supply current unchanged), which a plain .op reaches in some mismatch samples. The nodeset
* starts each operating point from the biased state, and the guard after each .op stops the run
* with an error when a buffer still sits outside it.
.nodeset v(xa.ns)={vin-0.7} v(xb.ns)={vin-0.7}
.nodeset v(xr.ns1)=1.1 v(xr.ns2)=1.1 v(xr.ns3)=1.1

* one AVDD source per block, so that each block's current reads alone
vdbias vdbias 0 pwl(0 {vdd*(1-su)} {tr} {vdd})
vda vda 0 pwl(0 {vdd*(1-su)} {tr} {vdd})
vdb vdb 0 pwl(0 {vdd*(1-su)} {tr} {vdd})
* vref's own supply ramps over 10 ns in every start-up here: over the 1 us ramp ngspice stopped at
* about 116 ns in the p-well diode of one of vref's isolboxes, whichever of the three (design note 39)
vdr vdr 0 pwl(0 {vdd*(1-su)} 10n {vdd})

* IREF: 20 uA drawn out of the pin (ramped with AVDD at start-up), 10 Mohm in parallel
iref iref 0 pwl(0 {20u*(1-su)} {tr} 20u)
rref iref 0 10meg
* SPDQ and its complement: AVDD-level logic through 50 ohm (SPDQ high = quarter bias)
vspdq spdqs 0 pwl(0 {spdq*vdd*(1-su)} {tr} {spdq*vdd})
rspdq spdqs spdq 50
vspdqb spdqbs 0 pwl(0 {(1-spdq)*vdd*(1-su)} {tr} {(1-spdq)*vdd})
rspdqb spdqbs spdqb 50
xbias vdbias 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
* IB3..IB5: NMOS diodes standing for the other buffers' IB pins (MN0's size); IB6 into a voltage
* source, swept over the IB pin's range to read the outputs' compliance
xd3 ib3 ib3 0 0 sg13_hv_nmos w=16u l=2u ng=4 m=1
xd4 ib4 ib4 0 0 sg13_hv_nmos w=16u l=2u ng=4 m=1
xd5 ib5 ib5 0 0 sg13_hv_nmos w=16u l=2u ng=4 m=1
vib6 ib6 0 {vib}

* vref on IB7, its VCM at 1.80 V through 100 ohm, its references unloaded. Its common-mode trim
* is held in reset (VT at VCM), since no filter closes its loop here.
vvcmr vcmrs 0 pwl(0 {1.8*(1-su)} {tr} 1.8)
rvcmr vcmrs vcmr 100
vprst prst 0 pwl(0 {vdd*(1-su)} 10n {vdd})
vprstb prstb 0 0
xr vdr 0 vcmr ib7 vcmr vcmr prst prstb vrx vry1 vry2 vref

* input: VCM 1.80 V through 50 ohm; AC for gain and bandwidth, the sine for the transient only
vin ins 0 dc {vin} ac {vac} sin({vin} {va} 781.25k)
rin ins in 50

xa vda 0 in outa ib1 ugb_buf
* track-and-hold load 1.4 pF: six 12.9 um units, 1.51 pF
xcla outa 0 cap_cmim w=12.9u l=12.9u m=6
xb vdb 0 in outb ib2 ugb_bufb
* int_b load 2.5 pF: ten units, 2.52 pF
xclb outb 0 cap_cmim w=12.9u l=12.9u m=10
* AC test current into OUT of ugb_bufb (zero but for the gm run)
iinj 0 outb dc 0 ac {iac}
* the same into OUT of ugb_buf (zero but for its gm run)
iinja 0 outa dc 0 ac {iac}

.control
* ---- operating point at VCM, full bias
op
let gna = 1000*(v(xa.ns)-v(in))
let gnb = 1000*(v(xb.ns)-v(in))
let gsa = 1000*(v(outa)-v(in))
let gsb = 1000*(v(outb)-v(in))
let gia = -1000*i(vda)
let gib = -1000*i(vdb)
if gna < -1000 | gna > -400 | gnb < -1000 | gnb > -400 | abs(gsa) > 200 | abs(gsb) > 200 | gia < 0.05 | gib < 0.1
  echo ERROR: a buffer is outside its biased state: NS - IN $&gna and $&gnb mV, shift $&gsa and $&gsb mV, supply $&gia and $&gib mA
  quit 1
end
echo ns_in_a_mv = $&gna
echo ns_in_b_mv = $&gnb
let x = 1000*(v(outa)-v(in))
echo shift_a_mv = $&x
let x = 1000*(v(outb)-v(in))
echo shift_b_mv = $&x
let x = -1000*i(vda)
echo i_a_ma = $&x
let x = -1000*i(vdb)
echo i_b_ma = $&x
let x = -1000*v(vdbias)*i(vdbias)
echo p_bias_mw = $&x

* vref against ugb_buf at the same bias: each reference less VCM, less the multiple of the shift
* that it stands for (VRY1 +s, VRY2 +2s, VRX -s)
let sa = v(outa)-v(in)
let x = 1000*(v(vry1)-v(vcmr)-sa)
echo vry1_err_mv = $&x
let x = 1000*(v(vry2)-v(vcmr)-2*sa)
echo vry2_err_mv = $&x
let x = 1000*(v(vcmr)-v(vrx)-sa)
echo vrx_err_mv = $&x
let x = -1000*i(vdr)
echo i_ref_ma = $&x
let x = 1e6*i(vib6)
echo ib6_ua = $&x

* ---- small-signal gain and bandwidth into the loads
ac dec 40 1k 10g
let ga = abs(v(outa)/v(in))
let gb = abs(v(outb)/v(in))
meas ac gain_a find ga at=1k
meas ac gain_b find gb at=1k
let ga3 = gain_a/sqrt(2)
let gb3 = gain_b/sqrt(2)
meas ac bw_a_hz when ga=ga3
meas ac bw_b_hz when gb=gb3
let x = bw_a_hz/1e6
echo bw_a_mhz = $&x
let x = bw_b_hz/1e6
echo bw_b_mhz = $&x

* ---- output-follower gm of ugb_bufb: 1/|Zout| with an AC current into OUT, input AC-grounded
alterparam vac=0
alterparam iac=1
reset
ac lin 1 100k 100k
let x = 1000/abs(v(outb))
let y = mean(x)
echo gm_b_ms = $&y
let x = 1000/abs(v(outa))
let y = mean(x)
echo gm_a_ms = $&y

* ---- ends of the input range, VCM -+ 0.45 V
alterparam vac=1
alterparam iac=0
alterparam vin=1.35
reset
op
let gna = 1000*(v(xa.ns)-v(in))
let gnb = 1000*(v(xb.ns)-v(in))
let gsa = 1000*(v(outa)-v(in))
let gsb = 1000*(v(outb)-v(in))
let gia = -1000*i(vda)
let gib = -1000*i(vdb)
if gna < -1000 | gna > -400 | gnb < -1000 | gnb > -400 | abs(gsa) > 200 | abs(gsb) > 200 | gia < 0.05 | gib < 0.1
  echo ERROR: a buffer is outside its biased state: NS - IN $&gna and $&gnb mV, shift $&gsa and $&gsb mV, supply $&gia and $&gib mA
  quit 1
end
echo ns_in_a_lo_mv = $&gna
let x = 1000*(v(xa.ns)-v(xa.n4))
echo vds_sinkc_a_lo_mv = $&x
let x = 1000*v(xa.n4)
echo vds_sink_a_lo_mv = $&x
let x = 1000*(v(xb.ns)-v(xb.n4))
echo vds_sinkc_b_lo_mv = $&x
ac lin 1 1k 1k
let x = abs(v(outa)/v(in))
let y = mean(x)
echo gain_a_lo = $&y
let x = abs(v(outb)/v(in))
let y = mean(x)
echo gain_b_lo = $&y
alterparam vin=2.25
reset
op
let gna = 1000*(v(xa.ns)-v(in))
let gnb = 1000*(v(xb.ns)-v(in))
let gsa = 1000*(v(outa)-v(in))
let gsb = 1000*(v(outb)-v(in))
let gia = -1000*i(vda)
let gib = -1000*i(vdb)
if gna < -1000 | gna > -400 | gnb < -1000 | gnb > -400 | abs(gsa) > 200 | abs(gsb) > 200 | gia < 0.05 | gib < 0.1
  echo ERROR: a buffer is outside its biased state: NS - IN $&gna and $&gnb mV, shift $&gsa and $&gsb mV, supply $&gia and $&gib mA
  quit 1
end
echo ns_in_a_hi_mv = $&gna
let x = 1000*(v(xa.p4)-v(outa))
echo vsd_srcc_a_hi_mv = $&x
let x = 1000*(v(vda)-v(xa.p4))
echo vsd_src_a_hi_mv = $&x
let x = 1000*(v(xb.p4)-v(outb))
echo vsd_srcc_b_hi_mv = $&x
ac lin 1 1k 1k
let x = abs(v(outa)/v(in))
let y = mean(x)
echo gain_a_hi = $&y
let x = abs(v(outb)/v(in))
let y = mean(x)
echo gain_b_hi = $&y

* ---- quarter bias (SPDQ high)
alterparam vin=1.8
alterparam spdq=1
reset
op
let gna = 1000*(v(xa.ns)-v(in))
let gnb = 1000*(v(xb.ns)-v(in))
let gsa = 1000*(v(outa)-v(in))
let gsb = 1000*(v(outb)-v(in))
let gia = -1000*i(vda)
let gib = -1000*i(vdb)
if gna < -1000 | gna > -400 | gnb < -1000 | gnb > -400 | abs(gsa) > 200 | abs(gsb) > 200 | gia < 0.05 | gib < 0.1
  echo ERROR: a buffer is outside its biased state: NS - IN $&gna and $&gnb mV, shift $&gsa and $&gsb mV, supply $&gia and $&gib mA
  quit 1
end
echo ns_in_a_q_mv = $&gna
let x = -1000*i(vda)
echo i_a_q_ma = $&x
let x = -1000*i(vdb)
echo i_b_q_ma = $&x
let x = -1000*v(vdbias)*i(vdbias)
echo p_bias_q_mw = $&x
let x = 1000*(v(outa)-v(in))
echo shift_a_q_mv = $&x

let sa = v(outa)-v(in)
let x = 1000*(v(vry1)-v(vcmr)-sa)
echo vry1_err_q_mv = $&x
let x = 1000*(v(vry2)-v(vcmr)-2*sa)
echo vry2_err_q_mv = $&x
let x = 1000*(v(vcmr)-v(vrx)-sa)
echo vrx_err_q_mv = $&x
let x = -1000*i(vdr)
echo i_ref_q_ma = $&x
let x = 1000*v(xa.n4)
echo vds_sink_a_q_mv = $&x
let x = 1000*(v(vda)-v(xa.p4))
echo vsd_src_a_q_mv = $&x
ac lin 1 1k 1k
let x = abs(v(outa)/v(in))
let y = mean(x)
echo gain_a_q = $&y
let x = abs(v(outb)/v(in))
let y = mean(x)
echo gain_b_q = $&y

* ---- bias output compliance: IB6 current over the IB pin's range 0.6-1.1 V, full bias
alterparam spdq=0
reset
dc vib6 0.6 1.1 0.05
let iout = i(vib6)
let x = 100*(vecmax(iout)-vecmin(iout))/mean(iout)
echo ib_var_pct = $&x

* ---- HD3 at 0.2 V peak, 781.25 kHz: DFT over the second whole period (1024 points)
tran 1.25n 2.56u 1.28u 0.25n
linearize v(outa) v(outb)
let t = time[0,1023]
let w = 2*pi*781.25e3
let va = v(outa)[0,1023]
let vb = v(outb)[0,1023]
let a1 = sqrt(mean(va*cos(w*t))^2 + mean(va*sin(w*t))^2)
let a2 = sqrt(mean(va*cos(2*w*t))^2 + mean(va*sin(2*w*t))^2)
let a3 = sqrt(mean(va*cos(3*w*t))^2 + mean(va*sin(3*w*t))^2)
let x = 20*log10(a3/a1)
echo hd3_a_dbc = $&x
let x = 20*log10(a2/a1)
echo hd2_a_dbc = $&x
let b1 = sqrt(mean(vb*cos(w*t))^2 + mean(vb*sin(w*t))^2)
let b2 = sqrt(mean(vb*cos(2*w*t))^2 + mean(vb*sin(2*w*t))^2)
let b3 = sqrt(mean(vb*cos(3*w*t))^2 + mean(vb*sin(3*w*t))^2)
let x = 20*log10(b3/b1)
echo hd3_b_dbc = $&x
let x = 20*log10(b2/b1)
echo hd2_b_dbc = $&x

* ---- start-up: AVDD (all three blocks), IREF and SPDQ ramp from 0 in 10 ns, IN at 1.80 V.
* su_X_ns: the time after which the block's supply current stays within 1% of its value at 200 ns
* (printed as i_X_su_ma, to compare with the operating point's i_X_ma). Full bias, then SPDQ high.
* Each ramp starts from every node at zero (uic), since an operating point with the supplies at zero
* can land in the isolbox model's false state.
alterparam va=0
alterparam su=1
reset
save i(vda) i(vdb) i(vdr)
tran 0.1n 200n uic
let ia = -i(vda)
let ib = -i(vdb)
let ir = -i(vdr)
let fa = ia[length(ia)-1]
let fb = ib[length(ib)-1]
let fr = ir[length(ir)-1]
let ta = time*(abs(ia-fa) gt 0.01*fa)
let tb = time*(abs(ib-fb) gt 0.01*fb)
let tr = time*(abs(ir-fr) gt 0.01*fr)
let x = 1e9*vecmax(ta)
echo su_a_ns = $&x
let x = 1e9*vecmax(tb)
echo su_b_ns = $&x
let x = 1e9*vecmax(tr)
echo su_ref_ns = $&x
let x = 1000*fa
echo i_a_su_ma = $&x
let x = 1000*fb
echo i_b_su_ma = $&x
alterparam spdq=1
reset
save i(vda) i(vdb)
tran 0.1n 200n uic
let ia = -i(vda)
let ib = -i(vdb)
let fa = ia[length(ia)-1]
let fb = ib[length(ib)-1]
let ta = time*(abs(ia-fa) gt 0.01*fa)
let tb = time*(abs(ib-fb) gt 0.01*fb)
let qa = 1e9*vecmax(ta)
let qb = 1e9*vecmax(tb)
echo su_qa_ns = $&qa
echo su_qb_ns = $&qb
let x = qa
if qb > qa
  let x = qb
end
echo su_q_ns = $&x

* ---- the same over the startup bench's 1 us supply ramp, full bias: su_slow_X_ns counts from the
* ramp's end, and the end state must be the biased one
alterparam spdq=0
alterparam tr=1u
reset
save i(vda) i(vdb) v(outa) v(outb) v(in)
tran 0.5n 1.4u uic
let ia = -i(vda)
let ib = -i(vdb)
let fa = ia[length(ia)-1]
let fb = ib[length(ib)-1]
let ta = time*(abs(ia-fa) gt 0.01*fa)
let tb = time*(abs(ib-fb) gt 0.01*fb)
let x = 1e9*(vecmax(ta)-1u)
echo su_slow_a_ns = $&x
let x = 1e9*(vecmax(tb)-1u)
echo su_slow_b_ns = $&x
let sa = 1000*(v(outa)-v(in))
let sb = 1000*(v(outb)-v(in))
let x = sa[length(sa)-1]
echo shift_a_slow_mv = $&x
let x = sb[length(sb)-1]
echo shift_b_slow_mv = $&x
.endc
.end
