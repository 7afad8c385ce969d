cunbiq strays: capacitance at X1 and X2 beyond Ci1 and Ci2 + Cc (for the capacitor refit)
* One half held in p2 (P2, P2A high; P1, P1A low) with presets off: X1 and X2 then carry only Ci1
* (Ci2 and Cc) plus their strays: the buffer's input, the switches' junctions and gate overlap, and
* the estimated wire load. A 1 A AC current at 1 MHz into each X, with a bench-only 1 Gohm DC path
* to VCM, reads C = 1/(2 pi f |Z|); the drawn Ci is then taken away (the capacitor units of
* cunbiq/capacitors.py at 251.7 fF a unit, typical).
.param dvdd=1.2 spd=0 fclk=100e6 vdd=3.3
* drawn: Ci1 3.667 units = 923.0 fF; Ci2 + Cc 5.983 units = 1505.9 fF (cunbiq/capacitors.py, DRAWN).
* int_a runs from its extraction, whose buffer's follower source is the flat net xbuf_ns.
vavdd avdd 0 {vdd}
vvcm vcm_s 0 1.8
rvcm vcm_s vcm 100
iiref iref 0 20u
rrefp iref 0 10meg
vspdq spdq 0 0
vspdqb spdqb 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vin in_s 0 1.8
rin in_s in 50
xbias avdd 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
* th tracks (its hold node has no DC path in p2), so that VH sits near VCM as in the filter
xth avdd 0 in vh ib1 hi lo th
* int_a's VRX and VRY2 and int_b's VRX, VRY1 and VRY2 (the plate references that vref sets a
* level shift away from VCM in the filter) sit on VCM here: the block is judged alone, and at tt
* the shift is 7 mV
xia avdd 0 vh out v1 x1 vcm vcm vcm ib2 lo hi lo hi hi lo hi lo lo hi int_a
xib avdd 0 vh v1 out x2 vcm vcm vcm vcm ib3 lo hi lo hi hi lo hi lo lo hi int_b
xwib 0 x2 out v1 vh wl_int_b
.include ../spice/wl/int_b.spice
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
ac lin 1 1e6 1e6
let cx1_ff = 1e15/(2*pi*1e6*mag(v(x1)))
let stray1_ff = cx1_ff - 923.0
print cx1_ff stray1_ff
alter i1 ac = 0
alter i2 ac = 1
ac lin 1 1e6 1e6
let cx2_ff = 1e15/(2*pi*1e6*mag(v(x2)))
let stray2_ff = cx2_ff - 1505.9
print cx2_ff stray2_ff
.endc
.end
