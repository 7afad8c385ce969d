v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=IN}
C {opin.sym} 1200 300 0 0 {name=p4 lab=VH}
C {ipin.sym} 880 180 0 0 {name=p5 lab=IB}
C {ipin.sym} -280 500 0 0 {name=p6 lab=P1A}
C {ipin.sym} -280 540 0 0 {name=p7 lab=P1AB}
T {th: track-and-hold} -300 -320 0 0 0.6 0.6 {}
T {C_H tracks IN in p1 and holds from the fall of p1a; the buffer drives Ca, Cc and Cd (1.4 pF).} -300 -240 0 0 0.35 0.35 {}

T {tracks IN in p1, holds at the fall
of p1a (the sample instant).
Ron ~160 ohm at VCM into C_H after
the 50 ohm source: tau 0.2 ns} -230 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 0 0 0 {name=MN_th l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 2 0 {name=MP_th l=0.45u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 0 0 0 {name=l1 lab=P1A}
C {lab_pin.sym} 160 0 0 1 {name=l2 lab=P1AB}
C {lab_pin.sym} -50 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 50 0 0 0 {name=l4 lab=VDD}
N -120 0 -50 0 {}
N 120 0 50 0 {}
N -120 -30 -120 -50 {}
N -120 -50 0 -50 {}
N 0 -50 120 -50 {}
N 120 -50 120 -30 {}
N -120 30 -120 50 {}
N -120 50 0 50 {}
N 0 50 120 50 {}
N 120 50 120 30 {}
N -300 -100 0 -100 {}
N 0 -100 0 -50 {}
N 0 50 0 100 {}

T {C_H = 4 Cu, 1 pF: kT/C of 64 uV,
45 uV a half after the buffer's
share} 110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CH model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 260 0 1 {name=l5 lab=VSS}
N 0 100 400 100 {}
N 400 100 400 170 {}
N 400 230 400 260 {}
N 400 100 880 100 {}
C {lab_pin.sym} 400 100 0 0 {name=l10 lab=CH}

T {xbuf: 0.4 mA buffer, open loop into
Ca + Cc + Cd (1.4 pF); offset sigma
1.5 mV at most} 900 -100 0 0 0.2 0.2 {}
C {ugb_buf.sym} 1000 160 0 0 {name=xbuf}
C {lab_pin.sym} 880 20 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 880 60 0 0 {name=l7 lab=VSS}
N 880 140 800 140 {}
N 800 140 800 300 {}
N 800 300 1200 300 {}
