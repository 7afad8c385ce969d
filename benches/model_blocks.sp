* model: the blocks' figures that give the real-number model its parameters at one corner
* benches/model.py writes the title, the corner's header and netlist and the loads (load_th,
* load_a, load_b, in units of Cu) ahead of this text, and gives each .include its path from benches/.
*
* Part 1, the three buffers as the filter loads them in p1 (ugb_buf for th and int_a, ugb_bufb for
* int_b), on IB4 to IB6 of the bias block: level shift at VCM, gain at 1 MHz, and the third
* harmonic of a 0.2 V peak sine.
* Part 2, one half (th, int_a, int_b and their wire loads, 0.5 pF on OUT) on IB1 to IB3, its
* switches held in p2 (ph=0) or p1 (ph=1), presets off: the capacitance at X1 and X2 from a 1 A AC
* current at 1 MHz in each state (a bench-only 1 Gohm path holds X at DC), and in p1 a charge
* step into X1 and X2 whose settling on V1 and OUT gives each loop's time constant, at full and
* at quarter bias. A lone
* capacitor unit gives Cu at this corner.
.param ph=0 iq=0 va=0.2 fsin=781.25k spdq=0
.include ../spice/wl/th.spice
.include ../spice/wl/int_b.spice

vavdd avdd 0 {vdd}
vvcm vcm_s 0 1.8
rvcm vcm_s vcm 100
iiref iref 0 20u
rrefp iref 0 10meg
vspdq spdq 0 {spdq*vdd}
vspdqb spdqb 0 {(1-spdq)*vdd}
xbias avdd 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

* part 1
vbuf bin_s 0 dc 1.8 ac 1 sin(1.8 {va} {fsin})
rbuf bin_s bin 50
xbth avdd 0 bin bout_th ib4 ugb_buf
xbia avdd 0 bin bout_a ib5 ugb_buf
xbib avdd 0 bin bout_b ib6 ugb_bufb
xlth bout_th 0 cap_cmim w=12.9e-6 l=12.9e-6 m={load_th}
xlia bout_a 0 cap_cmim w=12.9e-6 l=12.9e-6 m={load_a}
xlib bout_b 0 cap_cmim w=12.9e-6 l=12.9e-6 m={load_b}

* part 2: switch phases at AVDD, static
vp1 p1 0 {ph*vdd}
vp1b p1b 0 {(1-ph)*vdd}
vp1a p1a 0 {ph*vdd}
vp1ab p1ab 0 {(1-ph)*vdd}
vp2 p2 0 {(1-ph)*vdd}
vp2b p2b 0 {ph*vdd}
vp2a p2a 0 {(1-ph)*vdd}
vp2ab p2ab 0 {ph*vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vin in_s 0 1.8
rin in_s in 50
* th tracks in both states, so that VH is driven as in p1 and X2's Cc sees a driven plate
xth avdd 0 in vh ib1 hi lo th
* int_a's VRX and VRY2 and int_b's VRX, VRY1 and VRY2 (the plate references that vref sets a
* level shift away from VCM in the filter) sit on VCM here: the block is judged alone, and at tt
* the shift is 7 mV
xia avdd 0 vh out v1 x1 vcm vcm vcm ib2 p1 p1b p1a p1ab p2 p2b p2a p2ab lo hi int_a
xib avdd 0 vh v1 out x2 vcm vcm vcm vcm ib3 p1 p1b p1a p1ab p2 p2b p2a p2ab lo hi int_b
xwth 0 in vh wl_th
xwib 0 x2 out v1 vh wl_int_b
xlo out 0 cap_cmim w=12.9e-6 l=12.9e-6 m=2
rdc1 x1 vcm 1g
rdc2 x2 vcm 1g
* AC currents for the capacitance, and a 100 ps charge pulse at 2 ns for the settling
i1 0 x1 dc 0 ac 1 pulse(0 {iq} 2n 10p 10p 100p 1)
i2 0 x2 dc 0 ac 0 pulse(0 {iq} 2n 10p 10p 100p 1)

* lone unit
xcu cu 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
rcu cu 0 1g
icu 0 cu dc 0 ac 1

* The kit's isolbox diode model has a false DC solution (a buffer's NS near 0.5 V): the nodesets
* start each operating point from the biased state, and the guard stops the run if a buffer
* still sits outside it.
.nodeset v(xbth.ns)=1.1 v(xbia.ns)=1.1 v(xbib.ns)=1.1 v(xth.xbuf.ns)=1.1 v(xia.xbuf.ns)=1.1 v(xib.xbuf.ns)=1.1

.control
* ---- operating point in p2, level shifts
op
let g1 = 1000*(v(xbth.ns)-v(bin))
let g2 = 1000*(v(xbia.ns)-v(bin))
let g3 = 1000*(v(xbib.ns)-v(bin))
let g4 = 1000*(v(xth.xbuf.ns)-v(xth.ch))
let g5 = 1000*(v(xia.xbuf.ns)-v(x1))
let g6 = 1000*(v(xib.xbuf.ns)-v(x2))
if g1 < -1000 | g1 > -400 | g2 < -1000 | g2 > -400 | g3 < -1000 | g3 > -400 | g4 < -1000 | g4 > -400 | g5 < -1000 | g5 > -400 | g6 < -1000 | g6 > -400
  echo ERROR: a buffer is outside its biased state: NS - IN $&g1, $&g2, $&g3, $&g4, $&g5, $&g6 mV
  quit 1
end
let x = 1000*(v(bout_th)-v(bin))
echo vos_th_mv = $&x
let x = 1000*(v(bout_a)-v(bin))
echo vos_a_mv = $&x
let x = 1000*(v(bout_b)-v(bin))
echo vos_b_mv = $&x

* ---- gains at 1 MHz, capacitances in p2
ac lin 1 1e6 1e6
let x = mag(v(bout_th)/v(bin))
echo gain_th = $&x
let x = mag(v(bout_a)/v(bin))
echo gain_a = $&x
let x = mag(v(bout_b)/v(bin))
echo gain_b = $&x
let x = 1e15/(2*pi*1e6*mag(v(cu)))
echo cu_ff = $&x
let x = 1e15/(2*pi*1e6*mag(v(x1)))
echo cx1_p2_ff = $&x
alter i1 ac = 0
alter i2 ac = 1
ac lin 1 1e6 1e6
let x = 1e15/(2*pi*1e6*mag(v(x2)))
echo cx2_p2_ff = $&x

* ---- capacitances in p1
alterparam ph=1
reset
alter i1 ac = 1
alter i2 ac = 0
ac lin 1 1e6 1e6
let x = 1e15/(2*pi*1e6*mag(v(x1)))
echo cx1_p1_ff = $&x
alter i1 ac = 0
alter i2 ac = 1
ac lin 1 1e6 1e6
let x = 1e15/(2*pi*1e6*mag(v(x2)))
echo cx2_p1_ff = $&x

* ---- charge step in p1: 1 mA for 110 ps, about 110 fC into each X
alterparam iq=1e-3
reset
save v(v1) v(out) v(x1) v(x2)
tran 5p 32n 0 5p
write model_step.raw v(v1) v(out) v(x1) v(x2)

* ---- the same at quarter bias (SPDQ high)
alterparam spdq=1
reset
op
let g5 = 1000*(v(xia.xbuf.ns)-v(x1))
let g6 = 1000*(v(xib.xbuf.ns)-v(x2))
if g5 < -1000 | g5 > -400 | g6 < -1000 | g6 > -400
  echo ERROR: a buffer is outside its biased state at quarter bias: NS - IN $&g5, $&g6 mV
  quit 1
end
save v(v1) v(out) v(x1) v(x2)
tran 5p 64n 0 5p
write model_step_q.raw v(v1) v(out) v(x1) v(x2)
alterparam spdq=0

* ---- third harmonic: DFT over the second whole period (1024 points)
alterparam iq=0
reset
save v(bin) v(bout_th) v(bout_a) v(bout_b)
tran 1.25n 2.56u 1.28u 0.25n
linearize v(bin) v(bout_th) v(bout_a) v(bout_b)
let t = time[0,1023]
let w = 2*pi*781.25e3
let vi = v(bin)[0,1023]
let x = 2*mean(vi*sin(w*t))
echo sin1_in = $&x
let x = 2*mean(vi*cos(w*t))
echo cos1_in = $&x
let vo = v(bout_th)[0,1023]
let x = 2*mean(vo*sin(w*t))
echo sin1_th = $&x
let x = 2*mean(vo*sin(3*w*t))
echo sin3_th = $&x
let x = 2*mean(vo*cos(3*w*t))
echo cos3_th = $&x
let vo = v(bout_a)[0,1023]
let x = 2*mean(vo*sin(w*t))
echo sin1_a = $&x
let x = 2*mean(vo*sin(3*w*t))
echo sin3_a = $&x
let x = 2*mean(vo*cos(3*w*t))
echo cos3_a = $&x
let vo = v(bout_b)[0,1023]
let x = 2*mean(vo*sin(w*t))
echo sin1_b = $&x
let x = 2*mean(vo*sin(3*w*t))
echo sin3_b = $&x
let x = 2*mean(vo*cos(3*w*t))
echo cos3_b = $&x
.endc
.end
