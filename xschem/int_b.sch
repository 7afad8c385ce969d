v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 900 -200 0 0 {name=p3 lab=VH}
C {ipin.sym} -900 -200 0 0 {name=p4 lab=V1}
C {opin.sym} 7000 0 0 0 {name=p5 lab=OUT}
C {iopin.sym} 6700 -720 3 0 {name=p6 lab=X2}
C {ipin.sym} 5400 -400 0 0 {name=p7 lab=VCM}
C {ipin.sym} 5400 -360 0 0 {name=p19 lab=VRX}
C {ipin.sym} 5400 -320 0 0 {name=p20 lab=VRY1}
C {ipin.sym} 5400 -280 0 0 {name=p21 lab=VRY2}
C {ipin.sym} 6880 -570 0 0 {name=p8 lab=IB}
C {ipin.sym} -880 340 0 0 {name=p9 lab=P1}
C {ipin.sym} -880 380 0 0 {name=p10 lab=P1B}
C {ipin.sym} -880 420 0 0 {name=p11 lab=P1A}
C {ipin.sym} -880 460 0 0 {name=p12 lab=P1AB}
C {ipin.sym} -880 500 0 0 {name=p13 lab=P2}
C {ipin.sym} -880 540 0 0 {name=p14 lab=P2B}
C {ipin.sym} -880 580 0 0 {name=p15 lab=P2A}
C {ipin.sym} -880 620 0 0 {name=p16 lab=P2AB}
C {ipin.sym} -880 660 0 0 {name=p17 lab=PRST}
C {ipin.sym} -880 700 0 0 {name=p18 lab=PRSTB}
T {int_b: second damped integrator} -900 -1000 0 0 0.6 0.6 {}
T {X2 integrates +Ce1.V1 - Ce2.OUT + Cd.Vh in p1, Cc couples Vh into X2, and the buffer drives OUT = X2. The caps sample in p2.} -900 -920 0 0 0.35 0.35 {}
T {Switch sizes: w of each device in ng fingers (hv MOS, L = 0.45 um); Ron at VCM at ss, 3.0 V, 85 C unless noted. Caps: m units of Cu = 12.9 um square plus one trimmed unit.} -900 -870 0 0 0.35 0.35 {}

T {e1_v1: Ce1 samples V1 in p2, kept small
for V1: 288 ohm at VCM (125 at tt)} -810 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 -300 2 1 {name=MN_e1_v1 l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -300 0 1 {name=MP_e1_v1 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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

T {e1_x: Ce1 onto X2 in p1, opens first, 288 ohm;
kept small: its junctions and channel charge
land on X2 (wider gates cost the model its fit)} -210 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -500 2 1 {name=MN_e1_x l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -500 0 1 {name=MP_e1_x l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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

T {Ce1 = 4.375 Cu: its top plate
takes V1 in p2 and meets X2
in p1 (+Ce1.V1)} -370 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CE1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -300 0 0 {name=CE1f model=cap_cmim w=12.9e-6 l=4.8e-6 m=1 spiceprefix=X}
N 0 -400 0 -330 {}
N 0 -400 280 -400 {}
N 280 -400 280 -330 {}
N 0 -270 0 -200 {}
N 280 -270 280 -200 {}
N 0 -200 280 -200 {}
N 280 -200 700 -200 {}

T {e1_vcm: Ce1's plate facing OUT, at VRY1
(VCM + the buffer's shift) in p2, opens first} 490 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -300 2 1 {name=MN_e1_vcm l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 1 {name=MP_e1_vcm l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {lab_pin.sym} 700 -380 0 1 {name=l13 lab=VRY1}

T {e1_y: Ce1's other plate onto OUT in p1, 267 ohm
PMOS-heavy for OUT above VCM; its junctions
and charge land on OUT and cost no accuracy} -210 -42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -100 0 0 {name=MN_e1_y l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -100 2 0 {name=MP_e1_y l=0.45u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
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

T {d_vh: Cd samples Vh in p2
698 ohm at VCM (304 at tt)} 990 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -300 2 1 {name=MN_d_vh l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 1 {name=MP_d_vh l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
N 900 -200 1200 -200 {}
N 1200 -200 1200 -250 {}
N 1200 -350 1200 -400 {}
N 1200 -400 1800 -400 {}

T {d_x: Cd onto X2 in p1, opens first,
698 ohm; kept small as e1_x} 1590 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -500 2 1 {name=MN_d_x l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -500 0 1 {name=MP_d_x l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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

T {Cd = 2.911 Cu (refit): its top
plate takes Vh in p2 and meets X2
in p1 (+Cd.Vh, a plain sample)} 1430 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=CD model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 -300 0 0 {name=CDf model=cap_cmim w=12.9e-6 l=11.74e-6 m=1 spiceprefix=X}
N 1800 -400 1800 -330 {}
N 1800 -400 2080 -400 {}
N 2080 -400 2080 -330 {}
N 1800 -270 1800 -200 {}
N 2080 -270 2080 -200 {}
N 1800 -200 2080 -200 {}
N 2080 -200 2500 -200 {}

T {d_vcm: Cd's plate facing OUT, at VRY2
(VCM + VH's shift + the buffer's) in p2, opens first} 2290 -242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -300 2 1 {name=MN_d_vcm l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -300 0 1 {name=MP_d_vcm l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -300 0 0 {name=l26 lab=P2A}
C {lab_pin.sym} 2660 -300 0 1 {name=l27 lab=P2AB}
C {lab_pin.sym} 2450 -300 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2550 -300 0 0 {name=l29 lab=VDD}
N 2380 -300 2450 -300 {}
N 2620 -300 2550 -300 {}
N 2380 -330 2380 -350 {}
N 2380 -350 2500 -350 {}
N 2500 -350 2620 -350 {}
N 2620 -350 2620 -330 {}
N 2380 -270 2380 -250 {}
N 2380 -250 2500 -250 {}
N 2500 -250 2620 -250 {}
N 2620 -250 2620 -270 {}
N 2500 -200 2500 -250 {}
N 2500 -350 2500 -380 {}
C {lab_pin.sym} 2500 -380 0 1 {name=l30 lab=VRY2}

T {d_y: Cd's other plate onto OUT in p1
as e1_y, 267 ohm} 1590 -42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -100 0 0 {name=MN_d_y l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -100 2 0 {name=MP_d_y l=0.45u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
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

T {e2_x: Ce2 onto X2 in p1, the branch's
only switch, 288 ohm; kept small as e1_x} 3390 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 -500 2 1 {name=MN_e2_x l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3740 -500 0 1 {name=MP_e2_x l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 -500 0 0 {name=l35 lab=P1A}
C {lab_pin.sym} 3760 -500 0 1 {name=l36 lab=P1AB}
C {lab_pin.sym} 3550 -500 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3650 -500 0 0 {name=l38 lab=VDD}
N 3480 -500 3550 -500 {}
N 3720 -500 3650 -500 {}
N 3480 -530 3480 -550 {}
N 3480 -550 3600 -550 {}
N 3600 -550 3720 -550 {}
N 3720 -550 3720 -530 {}
N 3480 -470 3480 -450 {}
N 3480 -450 3600 -450 {}
N 3600 -450 3720 -450 {}
N 3720 -450 3720 -470 {}
N 3600 -550 3600 -650 {}
N 3600 -450 3600 -400 {}

T {Ce2 = 4.881 Cu (refit): its bottom
plate stays on OUT, its top plate is at
VCM in p2 and meets X2 in p1
(-Ce2.OUT, the damping); less than
before because the X-side switches'
channel charge left on X2 damps too} 3230 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -300 0 0 {name=CE2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3880 -300 0 0 {name=CE2f model=cap_cmim w=12.9e-6 l=11.36e-6 m=1 spiceprefix=X}
N 3600 -400 3600 -330 {}
N 3600 -400 3880 -400 {}
N 3880 -400 3880 -330 {}
N 3880 -400 4300 -400 {}
N 3600 -270 3600 -200 {}
N 3880 -270 3880 -200 {}
N 3880 -200 3600 -200 {}
N 3600 -200 3600 0 {}

T {e2_vcm: Ce2's top plate at VRX (X2's level,
VCM - the buffer's shift) in p2, opens first} 4090 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 -500 2 1 {name=MN_e2_vcm l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 -500 0 1 {name=MP_e2_vcm l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 -500 0 0 {name=l39 lab=P2A}
C {lab_pin.sym} 4460 -500 0 1 {name=l40 lab=P2AB}
C {lab_pin.sym} 4250 -500 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 4350 -500 0 0 {name=l42 lab=VDD}
N 4180 -500 4250 -500 {}
N 4420 -500 4350 -500 {}
N 4180 -530 4180 -550 {}
N 4180 -550 4300 -550 {}
N 4300 -550 4420 -550 {}
N 4420 -550 4420 -530 {}
N 4180 -470 4180 -450 {}
N 4180 -450 4300 -450 {}
N 4300 -450 4420 -450 {}
N 4420 -450 4420 -470 {}
N 4300 -400 4300 -450 {}
N 4300 -550 4300 -580 {}
C {lab_pin.sym} 4300 -580 0 1 {name=l43 lab=VRX}

T {Cc = 1.439 Cu (refit),
unswitched, Vh to X2
(the z^2 term of the
numerator)} 4600 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 -500 0 0 {name=CC model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5080 -500 0 0 {name=CCf model=cap_cmim w=12.9e-6 l=5.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5080 -420 0 1 {name=l44 lab=VH}
N 4800 -650 4800 -530 {}
N 5080 -650 5080 -530 {}
N 4800 -470 4800 -420 {}
N 4800 -420 5080 -420 {}
N 5080 -470 5080 -420 {}

T {Ci2 = 4.544 Cu, top plate on X2:
Ci2 + Cc kept at 5.983 by the refit} 5300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 -500 0 0 {name=CI2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5780 -500 0 0 {name=CI2f model=cap_cmim w=12.9e-6 l=6.99e-6 m=1 spiceprefix=X}
N 5500 -650 5500 -530 {}
N 5780 -650 5780 -530 {}
N 5500 -470 5500 -400 {}
N 5780 -470 5780 -400 {}
N 5400 -400 5500 -400 {}
N 5500 -400 5780 -400 {}
N 5780 -400 6300 -400 {}

T {pre: presets X2 to VCM in reset,
small to keep its junctions off X2} 6090 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6160 -500 0 0 {name=MN_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6440 -500 2 0 {name=MP_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 -500 0 0 {name=l45 lab=PRST}
C {lab_pin.sym} 6460 -500 0 1 {name=l46 lab=PRSTB}
C {lab_pin.sym} 6250 -500 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 6350 -500 0 0 {name=l48 lab=VDD}
N 6180 -500 6250 -500 {}
N 6420 -500 6350 -500 {}
N 6180 -530 6180 -550 {}
N 6180 -550 6300 -550 {}
N 6300 -550 6420 -550 {}
N 6420 -550 6420 -530 {}
N 6180 -470 6180 -450 {}
N 6180 -450 6300 -450 {}
N 6300 -450 6420 -450 {}
N 6420 -450 6420 -470 {}
N 6300 -550 6300 -650 {}
N 6300 -450 6300 -400 {}

N 0 -650 1800 -650 {}
N 1800 -650 3600 -650 {}
N 3600 -650 4800 -650 {}
N 4800 -650 5080 -650 {}
N 5080 -650 5500 -650 {}
N 5500 -650 5780 -650 {}
N 5780 -650 6300 -650 {}
N 6300 -650 6700 -650 {}
N 6700 -650 6880 -650 {}
N 6700 -720 6700 -650 {}

T {xbuf: 1.1 mA buffer driving OUT
(the ADC's 0.5 pF); loop factor 2.8
in p1 (beta 0.67)} 6900 -860 0 0 0.2 0.2 {}
C {ugb_bufb.sym} 7000 -590 0 0 {name=xbuf}
C {lab_pin.sym} 6880 -730 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 6880 -690 0 0 {name=l50 lab=VSS}
N 6880 -610 6800 -610 {}
N 6800 -610 6800 0 {}
N 0 0 1800 0 {}
N 1800 0 3600 0 {}
N 3600 0 6800 0 {}
N 6800 0 7000 0 {}
