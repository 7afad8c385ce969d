* buf start-up experiment (scratch)
.param spdq=0 tr=10n
vdbias vdbias 0 pwl(0 0 {tr} {vdd})
vda vda 0 pwl(0 0 {tr} {vdd})
vdb vdb 0 pwl(0 0 {tr} {vdd})
iref iref 0 pwl(0 0 {tr} 20u)
rref iref 0 10meg
vspdq spdqs 0 pwl(0 0 {tr} {spdq*vdd})
rspdq spdqs spdq 50
vspdqb spdqbs 0 pwl(0 0 {tr} {(1-spdq)*vdd})
rspdqb spdqbs spdqb 50
xbias vdbias 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 bias
xd3 ib3 ib3 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1
xd4 ib4 ib4 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1
xd5 ib5 ib5 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1
xd6 ib6 ib6 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1
vin ins 0 1.8
rin ins in 50
xa vda 0 in outa ib1 ugb_buf
xcla outa 0 cap_cmim w=12.9u l=12.9u m=6
xb vdb 0 in outb ib2 ugb_bufb
xclb outb 0 cap_cmim w=12.9u l=12.9u m=10
.control
save i(vda) i(vdb) v(iref) v(ib1) v(ib2) v(xa.vgp) v(xb.vgp) v(xa.ks) v(xa.vbnc) v(xb.vbnc) v(outa) v(outb) i(vdbias)
tran 0.1n 300n
let ia = -i(vda)
let ib = -i(vdb)
let fa = ia[length(ia)-1]
let fb = ib[length(ib)-1]
let ta = time*(abs(ia-fa) gt 0.01*fa)
let tb = time*(abs(ib-fb) gt 0.01*fb)
let x = 1e9*vecmax(ta)
echo su_a_ns = $&x
let x = 1e9*vecmax(tb)
echo su_b_ns = $&x
let x=1e3*fa
echo ia_end = $&x
let x=1e3*fb
echo ib_end = $&x
let k = 0
while k < 30
  let tk = (k+1)*10e-9
  meas tran qa find ia at=$&tk
  meas tran qb find ib at=$&tk
  meas tran gp find v(xa.vgp) at=$&tk
  meas tran gr find v(iref) at=$&tk
  meas tran g1 find v(ib1) at=$&tk
  let k = k + 1
end
.endc
.end
