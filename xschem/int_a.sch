v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VH}
C {ipin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {opin.sym} -400 160 0 0 {name=p5 lab=V1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=X1}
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
C {ugb_buf.sym} 40 160 0 0 {name=xbuf}
C {lab_pin.sym} -80.0 60.0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80.0 100.0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80.0 140.0 0 0 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} -80.0 180.0 0 0 {name=l4 sig_type=std_logic lab=V1}
C {lab_pin.sym} -80.0 220.0 0 0 {name=l5 sig_type=std_logic lab=IB}
T {xbuf: 0.4 mA buffer; loop factor 1/(1-A.beta) = 2.0 in p1 (beta 0.53)} 160 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CI1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l6 sig_type=std_logic lab=X1}
C {lab_pin.sym} 800 190 0 0 {name=l7 sig_type=std_logic lab=VCM}
T {CI1: 3 x 12.9x12.9 um (whole units): Ci1, top plate on X1 (its bottom-plate stray on VCM)} 840 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 160 0 0 {name=CI1f model=cap_cmim w=12.9e-6 l=10.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 130 0 0 {name=l8 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1560 190 0 0 {name=l9 sig_type=std_logic lab=VCM}
T {CI1f: 1 x 12.9x10.87 um (the fraction)} 1600 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 420 0 0 {name=CA model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 40 390 0 0 {name=l10 sig_type=std_logic lab=CA_T}
C {lab_pin.sym} 40 450 0 0 {name=l11 sig_type=std_logic lab=CA_B}
T {CA: 2 x 12.9x12.9 um (whole units): Ca: top plate samples Vh and meets X1 (+Ca.Vh)} 80 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 420 0 0 {name=CAf model=cap_cmim w=12.9e-6 l=6.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l12 sig_type=std_logic lab=CA_T}
C {lab_pin.sym} 800 450 0 0 {name=l13 sig_type=std_logic lab=CA_B}
T {CAf: 1 x 12.9x6.49 um (the fraction)} 840 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 420 0 0 {name=CB model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1560 390 0 0 {name=l14 sig_type=std_logic lab=CB_T}
C {lab_pin.sym} 1560 450 0 0 {name=l15 sig_type=std_logic lab=CB_B}
T {CB: 2 x 12.9x12.9 um (whole units): Cb: bottom plate samples OUT, top plate (on VCM in p2) meets X1 (-Cb.OUT)} 1600 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 680 0 0 {name=CBf model=cap_cmim w=12.9e-6 l=6.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 650 0 0 {name=l16 sig_type=std_logic lab=CB_T}
C {lab_pin.sym} 40 710 0 0 {name=l17 sig_type=std_logic lab=CB_B}
T {CBf: 1 x 12.9x6.76 um (the fraction)} 80 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 680 0 0 {name=MN_ca_vh l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 650 0 0 {name=l18 sig_type=std_logic lab=VH}
C {lab_pin.sym} 780 680 0 0 {name=l19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 710 0 0 {name=l20 sig_type=std_logic lab=CA_T}
C {lab_pin.sym} 820 680 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {MN_ca_vh: 12/0.45: Ca samples Vh in p2; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 860 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 680 0 0 {name=MP_ca_vh l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 710 0 0 {name=l22 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1540 680 0 0 {name=l23 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1580 650 0 0 {name=l24 sig_type=std_logic lab=CA_T}
C {lab_pin.sym} 1580 680 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {MP_ca_vh: 16/0.45: its PMOS half} 1620 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 940 0 0 {name=MN_ca_vcm l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 910 0 0 {name=l26 sig_type=std_logic lab=CA_B}
C {lab_pin.sym} 20 940 0 0 {name=l27 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 60 970 0 0 {name=l28 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 940 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {MN_ca_vcm: 12/0.45: Ca's VCM plate, opens first (bottom-plate sampling); Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 100 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 940 0 0 {name=MP_ca_vcm l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l30 sig_type=std_logic lab=CA_B}
C {lab_pin.sym} 780 940 0 0 {name=l31 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 820 910 0 0 {name=l32 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 940 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {MP_ca_vcm: 16/0.45: its PMOS half} 860 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 940 0 0 {name=MN_ca_x l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 910 0 0 {name=l34 sig_type=std_logic lab=CA_T}
C {lab_pin.sym} 1540 940 0 0 {name=l35 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 1580 970 0 0 {name=l36 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1580 940 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {MN_ca_x: 12/0.45: Ca onto X1 in p1, opens first at p1's end; mid, since its junctions on Ca's X-side plate carry charge into X1 each period; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 1620 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1200 0 0 {name=MP_ca_x l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1230 0 0 {name=l38 sig_type=std_logic lab=CA_T}
C {lab_pin.sym} 20 1200 0 0 {name=l39 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 60 1170 0 0 {name=l40 sig_type=std_logic lab=X1}
C {lab_pin.sym} 60 1200 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {MP_ca_x: 16/0.45: its PMOS half} 100 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MN_ca_y l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l42 sig_type=std_logic lab=CA_B}
C {lab_pin.sym} 780 1200 0 0 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 1230 0 0 {name=l44 sig_type=std_logic lab=V1}
C {lab_pin.sym} 820 1200 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {MN_ca_y: 30/0.45: Ca's other plate onto the buffer output in p1; big, since it sits in the loop and its junctions hang on the buffer's output only; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 860 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=MP_ca_y l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l46 sig_type=std_logic lab=CA_B}
C {lab_pin.sym} 1540 1200 0 0 {name=l47 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1580 1170 0 0 {name=l48 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1580 1200 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {MP_ca_y: 40/0.45: its PMOS half} 1620 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1460 0 0 {name=MN_cb_out l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1430 0 0 {name=l50 sig_type=std_logic lab=CB_B}
C {lab_pin.sym} 20 1460 0 0 {name=l51 sig_type=std_logic lab=P2}
C {lab_pin.sym} 60 1490 0 0 {name=l52 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 1460 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {MN_cb_out: 12/0.45: Cb samples OUT in p2; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 100 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1460 0 0 {name=MP_cb_out l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 0 {name=l54 sig_type=std_logic lab=CB_B}
C {lab_pin.sym} 780 1460 0 0 {name=l55 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 820 1430 0 0 {name=l56 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1460 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {MP_cb_out: 16/0.45: its PMOS half} 860 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1460 0 0 {name=MN_cb_vcm l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 0 {name=l58 sig_type=std_logic lab=CB_T}
C {lab_pin.sym} 1540 1460 0 0 {name=l59 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 1580 1490 0 0 {name=l60 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 1460 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {MN_cb_vcm: 12/0.45: Cb's X-side plate at VCM in p2, opens first; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 1620 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1720 0 0 {name=MP_cb_vcm l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1750 0 0 {name=l62 sig_type=std_logic lab=CB_T}
C {lab_pin.sym} 20 1720 0 0 {name=l63 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 60 1690 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 1720 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {MP_cb_vcm: 16/0.45: its PMOS half} 100 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1720 0 0 {name=MN_cb_x l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1690 0 0 {name=l66 sig_type=std_logic lab=CB_T}
C {lab_pin.sym} 780 1720 0 0 {name=l67 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 820 1750 0 0 {name=l68 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 1720 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {MN_cb_x: 12/0.45: Cb's VCM plate onto X1 in p1: the minus sign; mid, as ca_x; Ron ~270 ohm at VCM: Ca, Cb, Cd are 0.55-0.61 pF, tau 0.3 ns with two in series} 860 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1720 0 0 {name=MP_cb_x l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1750 0 0 {name=l70 sig_type=std_logic lab=CB_T}
C {lab_pin.sym} 1540 1720 0 0 {name=l71 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 1580 1690 0 0 {name=l72 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1580 1720 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {MP_cb_x: 16/0.45: its PMOS half} 1620 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1980 0 0 {name=MN_cb_y l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1950 0 0 {name=l74 sig_type=std_logic lab=CB_B}
C {lab_pin.sym} 20 1980 0 0 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} 60 2010 0 0 {name=l76 sig_type=std_logic lab=V1}
C {lab_pin.sym} 60 1980 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {MN_cb_y: 30/0.45: Cb's OUT plate onto the buffer output in p1; big, as ca_y; Ron 107 ohm at VCM, 210 ohm at VCM+0.45 (tt): a switch inside an integrator's loop in p1, where the loop factor multiplies its time constant (int_b's Ce1, Ce2 need <= 120 ohm at VCM); PMOS wider since it carries the top of the swing} 100 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1980 0 0 {name=MP_cb_y l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2010 0 0 {name=l78 sig_type=std_logic lab=CB_B}
C {lab_pin.sym} 780 1980 0 0 {name=l79 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 820 1950 0 0 {name=l80 sig_type=std_logic lab=V1}
C {lab_pin.sym} 820 1980 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {MP_cb_y: 40/0.45: its PMOS half} 860 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1980 0 0 {name=MN_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 0 {name=l82 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1540 1980 0 0 {name=l83 sig_type=std_logic lab=PRST}
C {lab_pin.sym} 1580 2010 0 0 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 1980 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {MN_pre: 2/0.45: preset X1 to VCM in reset; preset: only holds X at VCM in reset (a DC path); small to keep its junctions off X} 1620 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2240 0 0 {name=MP_pre l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2270 0 0 {name=l86 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 2240 0 0 {name=l87 sig_type=std_logic lab=PRSTB}
C {lab_pin.sym} 60 2210 0 0 {name=l88 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 2240 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {MP_pre: 2/0.45: its PMOS half} 100 2220 0 0 0.25 0.25 {}
T {int_a: first damped integrator: X1 integrates +Ca.Vh - Cb.OUT; V1 = buffer(X1)} -420 -160 0 0 0.4 0.4 {}
T {Generated by scripts/draw_sc.py: edit that script, not this file.} -420 -110 0 0 0.3 0.3 {}
