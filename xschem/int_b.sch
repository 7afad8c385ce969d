v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VH}
C {ipin.sym} -400 120 0 0 {name=p4 lab=V1}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=X2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 400 0 0 {name=p11 lab=P1A}
C {ipin.sym} -400 440 0 0 {name=p12 lab=P1AB}
C {ipin.sym} -400 480 0 0 {name=p13 lab=P2}
C {ipin.sym} -400 520 0 0 {name=p14 lab=P2B}
C {ipin.sym} -400 560 0 0 {name=p15 lab=P2A}
C {ipin.sym} -400 600 0 0 {name=p16 lab=P2AB}
C {ipin.sym} -400 640 0 0 {name=p17 lab=PRST}
C {ipin.sym} -400 680 0 0 {name=p18 lab=PRSTB}
C {ugb_bufb.sym} 40 160 0 0 {name=xbuf}
C {lab_pin.sym} -80.0 60.0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80.0 100.0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80.0 140.0 0 0 {name=l3 sig_type=std_logic lab=X2}
C {lab_pin.sym} -80.0 180.0 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -80.0 220.0 0 0 {name=l5 sig_type=std_logic lab=IB}
T {xbuf: 1.1 mA buffer driving OUT (ADC 0.5 pF); loop factor 2.8 in p1 (beta 0.67)} 160 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CI2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l6 sig_type=std_logic lab=X2}
C {lab_pin.sym} 800 190 0 0 {name=l7 sig_type=std_logic lab=VCM}
T {CI2: 4 x 12.9x12.9 um (whole units): Ci2, top plate on X2} 840 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 160 0 0 {name=CI2f model=cap_cmim w=12.9e-6 l=11.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 130 0 0 {name=l8 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1560 190 0 0 {name=l9 sig_type=std_logic lab=VCM}
T {CI2f: 1 x 12.9x11.9 um (the fraction)} 1600 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 420 0 0 {name=CC model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 390 0 0 {name=l10 sig_type=std_logic lab=X2}
C {lab_pin.sym} 40 450 0 0 {name=l11 sig_type=std_logic lab=VH}
T {CC: 1 x 12.9x12.9 um (whole units): Cc: unswitched, Vh to X2 (the z^2 term of the numerator)} 80 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 420 0 0 {name=CCf model=cap_cmim w=12.9e-6 l=4.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l12 sig_type=std_logic lab=X2}
C {lab_pin.sym} 800 450 0 0 {name=l13 sig_type=std_logic lab=VH}
T {CCf: 1 x 12.9x4.36 um (the fraction)} 840 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 420 0 0 {name=CE1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1560 390 0 0 {name=l14 sig_type=std_logic lab=CE1_T}
C {lab_pin.sym} 1560 450 0 0 {name=l15 sig_type=std_logic lab=CE1_B}
T {CE1: 4 x 12.9x12.9 um (whole units): Ce1: top plate samples V1 and meets X2 (+Ce1.V1)} 1600 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 680 0 0 {name=CE1f model=cap_cmim w=12.9e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 650 0 0 {name=l16 sig_type=std_logic lab=CE1_T}
C {lab_pin.sym} 40 710 0 0 {name=l17 sig_type=std_logic lab=CE1_B}
T {CE1f: 1 x 12.9x4.8 um (the fraction)} 80 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 680 0 0 {name=CE2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=l18 sig_type=std_logic lab=CE2_T}
C {lab_pin.sym} 800 710 0 0 {name=l19 sig_type=std_logic lab=OUT}
T {CE2: 5 x 12.9x12.9 um (whole units): Ce2: bottom plate stays on OUT; top plate VCM in p2, X2 in p1 (-Ce2.OUT, damping)} 840 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 680 0 0 {name=CE2f model=cap_cmim w=12.9e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 650 0 0 {name=l20 sig_type=std_logic lab=CE2_T}
C {lab_pin.sym} 1560 710 0 0 {name=l21 sig_type=std_logic lab=OUT}
T {CE2f: 1 x 12.9x7.98 um (the fraction)} 1600 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 940 0 0 {name=CD model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 40 910 0 0 {name=l22 sig_type=std_logic lab=CD_T}
C {lab_pin.sym} 40 970 0 0 {name=l23 sig_type=std_logic lab=CD_B}
T {CD: 2 x 12.9x12.9 um (whole units): Cd: top plate samples Vh and meets X2 (+Cd.Vh, a plain sample)} 80 920 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 940 0 0 {name=CDf model=cap_cmim w=12.9e-6 l=11.01e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 910 0 0 {name=l24 sig_type=std_logic lab=CD_T}
C {lab_pin.sym} 800 970 0 0 {name=l25 sig_type=std_logic lab=CD_B}
T {CDf: 1 x 12.9x11.01 um (the fraction)} 840 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 940 0 0 {name=MN_e1_v1 l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 910 0 0 {name=l26 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1540 940 0 0 {name=l27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1580 970 0 0 {name=l28 sig_type=std_logic lab=CE1_T}
C {lab_pin.sym} 1580 940 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {MN_e1_v1: 30/0.45: Ce1 samples V1 in p2; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 1620 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1200 0 0 {name=MP_e1_v1 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1230 0 0 {name=l30 sig_type=std_logic lab=V1}
C {lab_pin.sym} 20 1200 0 0 {name=l31 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 60 1170 0 0 {name=l32 sig_type=std_logic lab=CE1_T}
C {lab_pin.sym} 60 1200 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {MP_e1_v1: 40/0.45: its PMOS half} 100 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MN_e1_vcm l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l34 sig_type=std_logic lab=CE1_B}
C {lab_pin.sym} 780 1200 0 0 {name=l35 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 820 1230 0 0 {name=l36 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 1200 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {MN_e1_vcm: 30/0.45: Ce1's VCM plate, opens first; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 860 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=MP_e1_vcm l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l38 sig_type=std_logic lab=CE1_B}
C {lab_pin.sym} 1540 1200 0 0 {name=l39 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 1580 1170 0 0 {name=l40 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 1200 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {MP_e1_vcm: 40/0.45: its PMOS half} 1620 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1460 0 0 {name=MN_e1_x l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1430 0 0 {name=l42 sig_type=std_logic lab=CE1_T}
C {lab_pin.sym} 20 1460 0 0 {name=l43 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 60 1490 0 0 {name=l44 sig_type=std_logic lab=X2}
C {lab_pin.sym} 60 1460 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {MN_e1_x: 30/0.45: Ce1 onto X2 in p1; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 100 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1460 0 0 {name=MP_e1_x l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 0 {name=l46 sig_type=std_logic lab=CE1_T}
C {lab_pin.sym} 780 1460 0 0 {name=l47 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 820 1430 0 0 {name=l48 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 1460 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {MP_e1_x: 40/0.45: its PMOS half} 860 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1460 0 0 {name=MN_e1_y l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 0 {name=l50 sig_type=std_logic lab=CE1_B}
C {lab_pin.sym} 1540 1460 0 0 {name=l51 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1580 1490 0 0 {name=l52 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 1460 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {MN_e1_y: 30/0.45: Ce1's other plate onto OUT in p1; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 1620 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1720 0 0 {name=MP_e1_y l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1750 0 0 {name=l54 sig_type=std_logic lab=CE1_B}
C {lab_pin.sym} 20 1720 0 0 {name=l55 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 60 1690 0 0 {name=l56 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 1720 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {MP_e1_y: 40/0.45: its PMOS half} 100 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1720 0 0 {name=MN_e2_vcm l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1690 0 0 {name=l58 sig_type=std_logic lab=CE2_T}
C {lab_pin.sym} 780 1720 0 0 {name=l59 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 820 1750 0 0 {name=l60 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 1720 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {MN_e2_vcm: 30/0.45: Ce2's X-side plate at VCM in p2; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 860 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1720 0 0 {name=MP_e2_vcm l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1750 0 0 {name=l62 sig_type=std_logic lab=CE2_T}
C {lab_pin.sym} 1540 1720 0 0 {name=l63 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 1580 1690 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 1720 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {MP_e2_vcm: 40/0.45: its PMOS half} 1620 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1980 0 0 {name=MN_e2_x l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1950 0 0 {name=l66 sig_type=std_logic lab=CE2_T}
C {lab_pin.sym} 20 1980 0 0 {name=l67 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 60 2010 0 0 {name=l68 sig_type=std_logic lab=X2}
C {lab_pin.sym} 60 1980 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {MN_e2_x: 30/0.45: Ce2 onto X2 in p1; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 100 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1980 0 0 {name=MP_e2_x l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2010 0 0 {name=l70 sig_type=std_logic lab=CE2_T}
C {lab_pin.sym} 780 1980 0 0 {name=l71 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 820 1950 0 0 {name=l72 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 1980 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {MP_e2_x: 40/0.45: its PMOS half} 860 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1980 0 0 {name=MN_d_vh l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l74 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1540 1980 0 0 {name=l75 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1580 2010 0 0 {name=l76 sig_type=std_logic lab=CD_T}
C {lab_pin.sym} 1580 1980 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {MN_d_vh: 12/0.45: Cd samples Vh in p2; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 1620 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2240 0 0 {name=MP_d_vh l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2270 0 0 {name=l78 sig_type=std_logic lab=VH}
C {lab_pin.sym} 20 2240 0 0 {name=l79 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 60 2210 0 0 {name=l80 sig_type=std_logic lab=CD_T}
C {lab_pin.sym} 60 2240 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {MP_d_vh: 16/0.45: its PMOS half} 100 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2240 0 0 {name=MN_d_vcm l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2210 0 0 {name=l82 sig_type=std_logic lab=CD_B}
C {lab_pin.sym} 780 2240 0 0 {name=l83 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 820 2270 0 0 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 2240 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {MN_d_vcm: 12/0.45: Cd's VCM plate, opens first; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 860 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2240 0 0 {name=MP_d_vcm l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2270 0 0 {name=l86 sig_type=std_logic lab=CD_B}
C {lab_pin.sym} 1540 2240 0 0 {name=l87 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 1580 2210 0 0 {name=l88 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 2240 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {MP_d_vcm: 16/0.45: its PMOS half} 1620 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2500 0 0 {name=MN_d_x l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2470 0 0 {name=l90 sig_type=std_logic lab=CD_T}
C {lab_pin.sym} 20 2500 0 0 {name=l91 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 60 2530 0 0 {name=l92 sig_type=std_logic lab=X2}
C {lab_pin.sym} 60 2500 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {MN_d_x: 12/0.45: Cd onto X2 in p1; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 100 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2500 0 0 {name=MP_d_x l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2530 0 0 {name=l94 sig_type=std_logic lab=CD_T}
C {lab_pin.sym} 780 2500 0 0 {name=l95 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 820 2470 0 0 {name=l96 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 2500 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {MP_d_x: 16/0.45: its PMOS half} 860 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2500 0 0 {name=MN_d_y l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2470 0 0 {name=l98 sig_type=std_logic lab=CD_B}
C {lab_pin.sym} 1540 2500 0 0 {name=l99 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1580 2530 0 0 {name=l100 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 2500 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {MN_d_y: 12/0.45: Cd's other plate onto OUT in p1; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 1620 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2760 0 0 {name=MP_d_y l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2790 0 0 {name=l102 sig_type=std_logic lab=CD_B}
C {lab_pin.sym} 20 2760 0 0 {name=l103 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 60 2730 0 0 {name=l104 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 2760 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {MP_d_y: 16/0.45: its PMOS half} 100 2740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2760 0 0 {name=MN_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2730 0 0 {name=l106 sig_type=std_logic lab=X2}
C {lab_pin.sym} 780 2760 0 0 {name=l107 sig_type=std_logic lab=PRST}
C {lab_pin.sym} 820 2790 0 0 {name=l108 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 2760 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {MN_pre: 2/0.45: preset X2 to VCM in reset; preset: only holds X at VCM in reset (a DC path); small to keep its junctions off X} 860 2740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2760 0 0 {name=MP_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2790 0 0 {name=l110 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1540 2760 0 0 {name=l111 sig_type=std_logic lab=PRSTB}
C {lab_pin.sym} 1580 2730 0 0 {name=l112 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 2760 0 0 {name=l113 sig_type=std_logic lab=VDD}
T {MP_pre: 2/0.45: its PMOS half} 1620 2740 0 0 0.25 0.25 {}
T {int_b: second damped integrator: X2 integrates +Ce1.V1 - Ce2.OUT + Cd.Vh, Cc from Vh; OUT = buffer(X2)} -420 -160 0 0 0.4 0.4 {}
T {Generated by scripts/draw_sc.py: edit that script, not this file.} -420 -110 0 0 0.3 0.3 {}
