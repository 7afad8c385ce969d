cunbiq loop: each buffer in its integrating loop (transfer phase p1), small-signal peaking
* One half (th, int_a, int_b) with the bias, its phases held by bench sources in p1 (P1, P1A high,
* P2, P2A low) and its presets off, so each buffer sees the capacitors across it and closes its
* positive-feedback loop (DR-2, DR-9). The bench-only DC path: 1 Gohm from X1 and from X2 to VCM
* (pole near 100 Hz with about 1.5 pF at X, far below 1 kHz). A 1 A AC current into X gives
* Y/I = A(s)/(s.(Cx + Cs.(1 - A(s))) + 1/R); the loop's peaking is the largest rise of |Y/I|.f
* above its value at 1 MHz (where the loop acts as a plain integrator), from 1 MHz to 10 GHz.
* Presets would hide this peaking by tying X to VCM (DR-9). SPDQ follows spd (quarter bias at 1).
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
vavdd avdd 0 {vdd}
vvcm vcm_s 0 1.8
rvcm vcm_s vcm 100
iiref iref 0 20u
rrefp iref 0 10meg
vspdq spdq 0 {spd > 0.5 ? vdd : 0}
vspdqb spdqb 0 {spd > 0.5 ? 0 : vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vin in_s 0 1.8
rin in_s in 50
xbias avdd 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xth avdd 0 in vh ib1 hi lo th
* int_a's VRX and VRY2 and int_b's VRX, VRY1 and VRY2 (the plate references that vref sets a
* level shift away from VCM in the filter) sit on VCM here: the block is judged alone, and at tt
* the shift is 7 mV
xia avdd 0 vh out v1 x1 vcm vcm vcm ib2 hi lo hi lo lo hi lo hi lo hi int_a
xib avdd 0 vh v1 out x2 vcm vcm vcm vcm ib3 hi lo hi lo lo hi lo hi lo hi int_b
* unused reference currents go into diodes like a buffer's input
xd4 ib4 ib4 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd5 ib5 ib5 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd6 ib6 ib6 0 0 sg13_hv_nmos w=16u l=2u ng=4
xlo out 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
rdc1 x1 vcm 1g
rdc2 x2 vcm 1g
i1 0 x1 dc 0 ac 1
i2 0 x2 dc 0 ac 0
* The kit's isolbox diode model has a false DC solution (a buffer's NS near 0.49 V, its supply
* current unchanged): the nodesets start the operating point from the biased state, and the guard
* stops the run with an error if a buffer still sits outside it.
.nodeset v(xth.xbuf.ns)=1.1 v(xia.xbuf_ns)=1.1 v(xib.xbuf.ns)=1.1
.control
op
let gth = 1000*(v(xth.xbuf.ns)-v(xth.ch))
let ga = 1000*(v(xia.xbuf_ns)-v(x1))
let gb = 1000*(v(xib.xbuf.ns)-v(x2))
let gi = -1000*i(vavdd)
echo ns_in_th_mv = $&gth
echo ns_in_a_mv = $&ga
echo ns_in_b_mv = $&gb
echo i_avdd_ma = $&gi
if gth < -1000 | gth > -400 | ga < -1000 | ga > -400 | gb < -1000 | gb > -400 | gi < 0.2
  echo ERROR: a buffer is outside its biased state: NS - IN $&gth, $&ga and $&gb mV, AVDD current $&gi mA
  quit 1
end
ac dec 40 1e6 1e10
let n1 = mag(v(v1))*frequency
meas ac r1 find n1 at=1e6
meas ac m1 max n1
let peak_db = 20*log10(m1/r1)
print peak_db
alter i1 ac = 0
alter i2 ac = 1
ac dec 40 1e6 1e10
let n2 = mag(v(out))*frequency
meas ac r2 find n2 at=1e6
meas ac m2 max n2
let peak_db = 20*log10(m2/r2)
print peak_db
.endc
.end
