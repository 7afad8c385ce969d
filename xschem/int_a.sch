v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=VH}
C {ipin.sym} 1000 -400 0 0 {name=p4 lab=OUT}
C {opin.sym} 4400 0 0 0 {name=p5 lab=V1}
C {iopin.sym} 4100 -720 3 0 {name=p6 lab=X1}
C {ipin.sym} 2900 -400 0 0 {name=p7 lab=VCM}
C {ipin.sym} 2900 -340 0 0 {name=p8 lab=VRX}
C {ipin.sym} 2900 -300 0 0 {name=p9 lab=VRY2}
C {ipin.sym} 4280 -570 0 0 {name=p10 lab=IB}
C {ipin.sym} -880 340 0 0 {name=p11 lab=P1}
C {ipin.sym} -880 380 0 0 {name=p12 lab=P1B}
C {ipin.sym} -880 420 0 0 {name=p13 lab=P1A}
C {ipin.sym} -880 460 0 0 {name=p14 lab=P1AB}
C {ipin.sym} -880 500 0 0 {name=p15 lab=P2}
C {ipin.sym} -880 540 0 0 {name=p16 lab=P2B}
C {ipin.sym} -880 580 0 0 {name=p17 lab=P2A}
C {ipin.sym} -880 620 0 0 {name=p18 lab=P2AB}
C {ipin.sym} -880 660 0 0 {name=p19 lab=PRST}
C {ipin.sym} -880 700 0 0 {name=p20 lab=PRSTB}
T {int_a: first damped integrator} -900 -1000 0 0 0.6 0.6 {}
T {X1 integrates +Ca.Vh - Cb.OUT in p1, and the buffer drives V1 = X1. Both caps sample in p2.} -900 -920 0 0 0.35 0.35 {}
T {Switch sizes: w of each device (hv MOS, L = 0.45 um). Caps: m units of Cu = 12.9 um square plus one trimmed unit.} -900 -870 0 0 0.35 0.35 {}

T {ca_vh: Ca samples Vh in p2
Ron ~270 ohm at VCM: tau 0.3 ns} -810 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 -300 2 1 {name=MN_ca_vh l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -300 0 1 {name=MP_ca_vh l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -760 -300 0 0 {name=l1 lab=P2}
C {lab_pin.sym} -440 -300 0 1 {name=l2 lab=P2B}
C {lab_pin.sym} -650 -300 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -550 -300 0 0 {name=l4 lab=VDD}
N -720 -300 -650 -300 {}
N -480 -300 -550 -300 {}
N -720 -330 -720 -350 {}
N -720 -350 -600 -350 {}
N -600 -350 -480 -350 {}
N -480 -350 -480 -330 {}
N -720 -270 -720 -250 {}
N -720 -250 -600 -250 {}
N -600 -250 -480 -250 {}
N -480 -250 -480 -270 {}
N -900 -200 -600 -200 {}
N -600 -200 -600 -250 {}
N -600 -350 -600 -400 {}
N -600 -400 0 -400 {}

T {ca_x: Ca onto X1 in p1, opens first
PMOS-heavy: at 3.0 V the NMOS is off above VCM,
12 um kept for X1 below it; Ron 300-340 ohm} -210 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -500 2 1 {name=MN_ca_x l=0.45u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -500 0 1 {name=MP_ca_x l=0.45u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -500 0 0 {name=l5 lab=P1A}
C {lab_pin.sym} 160 -500 0 1 {name=l6 lab=P1AB}
C {lab_pin.sym} -50 -500 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 50 -500 0 0 {name=l8 lab=VDD}
N -120 -500 -50 -500 {}
N 120 -500 50 -500 {}
N -120 -530 -120 -550 {}
N -120 -550 0 -550 {}
N 0 -550 120 -550 {}
N 120 -550 120 -530 {}
N -120 -470 -120 -450 {}
N -120 -450 0 -450 {}
N 0 -450 120 -450 {}
N 120 -450 120 -470 {}
N 0 -550 0 -650 {}
N 0 -450 0 -400 {}

T {Ca = 2.506 Cu (refit of every
coefficient to the whole filter with
int_a extracted): its top plate takes
Vh in p2 and meets X1 in p1 (+Ca.Vh)} -370 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CA model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -300 0 0 {name=CAf model=cap_cmim w=12.9e-6 l=6.50e-6 m=1 spiceprefix=X}
N 0 -400 0 -330 {}
N 0 -400 280 -400 {}
N 280 -400 280 -330 {}
N 0 -270 0 -200 {}
N 280 -270 280 -200 {}
N 0 -200 280 -200 {}
N 280 -200 700 -200 {}

T {ca_vcm: Ca's bottom plate at VRY2 in p2,
opens first (bottom-plate sampling)} 490 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -300 2 1 {name=MN_ca_vcm l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 1 {name=MP_ca_vcm l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l9 lab=P2A}
C {lab_pin.sym} 860 -300 0 1 {name=l10 lab=P2AB}
C {lab_pin.sym} 650 -300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 750 -300 0 0 {name=l12 lab=VDD}
N 580 -300 650 -300 {}
N 820 -300 750 -300 {}
N 580 -330 580 -350 {}
N 580 -350 700 -350 {}
N 700 -350 820 -350 {}
N 820 -350 820 -330 {}
N 580 -270 580 -250 {}
N 580 -250 700 -250 {}
N 700 -250 820 -250 {}
N 820 -250 820 -270 {}
N 700 -200 700 -250 {}
N 700 -350 700 -380 {}
C {lab_pin.sym} 700 -380 0 1 {name=l13 lab=VRY2}

T {ca_y: Ca's other plate onto V1 in p1
in the loop, junctions on V1 only: as wide as
the row allows; Ron 130-240 ohm at ss_hot} -210 -42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -100 0 0 {name=MN_ca_y l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -100 2 0 {name=MP_ca_y l=0.45u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -100 0 0 {name=l14 lab=P1}
C {lab_pin.sym} 160 -100 0 1 {name=l15 lab=P1B}
C {lab_pin.sym} -50 -100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 50 -100 0 0 {name=l17 lab=VDD}
N -120 -100 -50 -100 {}
N 120 -100 50 -100 {}
N -120 -130 -120 -150 {}
N -120 -150 0 -150 {}
N 0 -150 120 -150 {}
N 120 -150 120 -130 {}
N -120 -70 -120 -50 {}
N -120 -50 0 -50 {}
N 0 -50 120 -50 {}
N 120 -50 120 -70 {}
N 0 -200 0 -150 {}
N 0 -50 0 0 {}

T {cb_out: Cb samples OUT in p2
Ron ~270 ohm at VCM} 990 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -300 2 1 {name=MN_cb_out l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 1 {name=MP_cb_out l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -300 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 1360 -300 0 1 {name=l19 lab=P2B}
C {lab_pin.sym} 1150 -300 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1250 -300 0 0 {name=l21 lab=VDD}
N 1080 -300 1150 -300 {}
N 1320 -300 1250 -300 {}
N 1080 -330 1080 -350 {}
N 1080 -350 1200 -350 {}
N 1200 -350 1320 -350 {}
N 1320 -350 1320 -330 {}
N 1080 -270 1080 -250 {}
N 1080 -250 1200 -250 {}
N 1200 -250 1320 -250 {}
N 1320 -250 1320 -270 {}
N 1000 -400 1200 -400 {}
N 1200 -400 1200 -350 {}
N 1200 -250 1200 -200 {}
N 1200 -200 1800 -200 {}

T {cb_x: Cb's top plate onto X1 in p1
(the minus sign); sized as ca_x} 1590 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -500 2 1 {name=MN_cb_x l=0.45u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -500 0 1 {name=MP_cb_x l=0.45u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -500 0 0 {name=l22 lab=P1A}
C {lab_pin.sym} 1960 -500 0 1 {name=l23 lab=P1AB}
C {lab_pin.sym} 1750 -500 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1850 -500 0 0 {name=l25 lab=VDD}
N 1680 -500 1750 -500 {}
N 1920 -500 1850 -500 {}
N 1680 -530 1680 -550 {}
N 1680 -550 1800 -550 {}
N 1800 -550 1920 -550 {}
N 1920 -550 1920 -530 {}
N 1680 -470 1680 -450 {}
N 1680 -450 1800 -450 {}
N 1800 -450 1920 -450 {}
N 1920 -450 1920 -470 {}
N 1800 -550 1800 -650 {}
N 1800 -450 1800 -400 {}

T {Cb = 2.208 Cu (refit): its bottom plate
takes OUT in p2, its top plate
meets X1 in p1 (-Cb.OUT)} 1430 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=CB model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 -300 0 0 {name=CBf model=cap_cmim w=12.9e-6 l=2.64e-6 m=1 spiceprefix=X}
N 1800 -400 1800 -330 {}
N 1800 -400 2080 -400 {}
N 2080 -400 2080 -330 {}
N 2080 -400 2500 -400 {}
N 1800 -270 1800 -200 {}
N 2080 -270 2080 -200 {}
N 2080 -200 1800 -200 {}

T {cb_vcm: Cb's top plate at VRX
in p2, opens first} 2290 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -500 2 1 {name=MN_cb_vcm l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -500 0 1 {name=MP_cb_vcm l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -500 0 0 {name=l26 lab=P2A}
C {lab_pin.sym} 2660 -500 0 1 {name=l27 lab=P2AB}
C {lab_pin.sym} 2450 -500 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2550 -500 0 0 {name=l29 lab=VDD}
N 2380 -500 2450 -500 {}
N 2620 -500 2550 -500 {}
N 2380 -530 2380 -550 {}
N 2380 -550 2500 -550 {}
N 2500 -550 2620 -550 {}
N 2620 -550 2620 -530 {}
N 2380 -470 2380 -450 {}
N 2380 -450 2500 -450 {}
N 2500 -450 2620 -450 {}
N 2620 -450 2620 -470 {}
N 2500 -400 2500 -450 {}
N 2500 -550 2500 -580 {}
C {lab_pin.sym} 2500 -580 0 1 {name=l30 lab=VRX}

T {cb_y: Cb's OUT plate onto V1 in p1
sized as ca_y; junctions on V1 only} 1590 -42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -100 0 0 {name=MN_cb_y l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -100 2 0 {name=MP_cb_y l=0.45u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -100 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 1960 -100 0 1 {name=l32 lab=P1B}
C {lab_pin.sym} 1750 -100 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1850 -100 0 0 {name=l34 lab=VDD}
N 1680 -100 1750 -100 {}
N 1920 -100 1850 -100 {}
N 1680 -130 1680 -150 {}
N 1680 -150 1800 -150 {}
N 1800 -150 1920 -150 {}
N 1920 -150 1920 -130 {}
N 1680 -70 1680 -50 {}
N 1680 -50 1800 -50 {}
N 1800 -50 1920 -50 {}
N 1920 -50 1920 -70 {}
N 1800 -200 1800 -150 {}
N 1800 -50 1800 0 {}

T {Ci1 = 3.667 Cu: 3.843 less the 44 fF that
the extraction and the X-side switches add at
X1; top plate on X1, bottom on VCM} 2725 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -500 0 0 {name=CI1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=3 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3280 -500 0 0 {name=CI1f model=cap_cmim w=12.9e-6 l=8.61e-6 m=1 spiceprefix=X}
N 3000 -650 3000 -530 {}
N 3280 -650 3280 -530 {}
N 3000 -470 3000 -400 {}
N 3280 -470 3280 -400 {}
N 2900 -400 3000 -400 {}
N 3000 -400 3280 -400 {}
N 3280 -400 3700 -400 {}

T {pre: presets X1 to VCM in reset,
small to keep its junctions off X1} 3490 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 -500 0 0 {name=MN_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -500 2 0 {name=MP_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -500 0 0 {name=l35 lab=PRST}
C {lab_pin.sym} 3860 -500 0 1 {name=l36 lab=PRSTB}
C {lab_pin.sym} 3650 -500 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3750 -500 0 0 {name=l38 lab=VDD}
N 3580 -500 3650 -500 {}
N 3820 -500 3750 -500 {}
N 3580 -530 3580 -550 {}
N 3580 -550 3700 -550 {}
N 3700 -550 3820 -550 {}
N 3820 -550 3820 -530 {}
N 3580 -470 3580 -450 {}
N 3580 -450 3700 -450 {}
N 3700 -450 3820 -450 {}
N 3820 -450 3820 -470 {}
N 3700 -550 3700 -650 {}
N 3700 -450 3700 -400 {}

N 0 -650 1800 -650 {}
N 1800 -650 3000 -650 {}
N 3000 -650 3280 -650 {}
N 3280 -650 3700 -650 {}
N 3700 -650 4100 -650 {}
N 4100 -650 4280 -650 {}
N 4100 -720 4100 -650 {}

T {xbuf: 0.4 mA buffer; loop factor
1/(1-A.beta) = 2.0 in p1 (beta 0.53)} 4300 -860 0 0 0.2 0.2 {}
C {ugb_buf.sym} 4400 -590 0 0 {name=xbuf}
C {lab_pin.sym} 4280 -730 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 4280 -690 0 0 {name=l40 lab=VSS}
N 4280 -610 4200 -610 {}
N 4200 -610 4200 0 {}
N 0 0 1800 0 {}
N 1800 0 4200 0 {}
N 4200 0 4400 0 {}
