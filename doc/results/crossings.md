Written by `make crossings` (scripts/results.py crossings) from `signoff run signoff/crossings/crossings.toml`.

# Crossings

Runs made 2026-12-25 10:53 to 2026-12-25 11:10 UTC, on commit 39c8e4a, from the extracted layout of int_a and the schematics of the other blocks. The verdict of the run was SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults.

## Conditions

| Corner | MOS | AVDD (V) | DVDD (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| ss_cold_3v0 | mos_ss | 3.0 | 1.08 | -20 | typ | typ |
| ff_hot_3v0 | mos_ff | 3.0 | 1.08 | 85 | typ | typ |
| ff_pwcs | mos_ff | 3.3 | 1.2 | 27 | wcs | wcs |
| ss_pbcs | mos_ss | 3.3 | 1.2 | 27 | bcs | bcs |
| sf_hot_3v0 | mos_sf | 3.0 | 1.08 | 85 | typ | typ |
| sf_cold_3v0 | mos_sf | 3.0 | 1.08 | -20 | typ | typ |
| fs_hot_3v0 | mos_fs | 3.0 | 1.08 | 85 | typ | typ |
| fs_cold_3v0 | mos_fs | 3.0 | 1.08 | -20 | typ | typ |
| sf_3v6_cold | mos_sf | 3.6 | 1.08 | -20 | typ | typ |
| ss_3v6_cold | mos_ss | 3.6 | 1.08 | -20 | typ | typ |
| ff_cold_3v6 | mos_ff | 3.6 | 1.32 | -20 | bcs | bcs |
| ss_hot_3v6 | mos_ss | 3.6 | 1.32 | 85 | wcs | wcs |
| ff_cold_3v3 | mos_ff | 3.3 | 1.32 | -20 | bcs | bcs |
| ss_hot_3v3 | mos_ss | 3.3 | 1.32 | 85 | wcs | wcs |
| tt | mos_tt | 3.3 | 1.2 | 27 | typ | typ |

## Rows

signoff's table of the rows (worst value and where):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ugb_buf's level shift at VCM, budget +-20 mV over corners | at least -20, at most 20 | -92.735 | mV | sf_hot_3v0 | -92.735 | 65.816 | missed on the schematic |
| ugb_bufb's level shift at VCM, budget +-20 mV over corners | at least -20, at most 20 | -83.512 | mV | sf_hot_3v0 | -83.512 | 71.935 | missed on the schematic |
| ugb_buf's small-signal gain into its load at VCM, budget 0.95-0.99 | at least 0.95, at most 0.99 | 0.98672 | V/V | ff_pwcs | 0.98647 | 0.98672 | met on the schematic |
| ugb_bufb's small-signal gain into its load at VCM, budget 0.95-0.99 | at least 0.95, at most 0.99 | 0.98334 | V/V | ff_pwcs | 0.98309 | 0.98334 | met on the schematic |
| ugb_buf's gain at VCM - 0.45 V, the low end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98633 | V/V | fs_cold_3v0 | 0.98532 | 0.98633 | met on the schematic |
| ugb_buf's gain at VCM + 0.45 V, the high end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98658 | V/V | ff_pwcs | 0.98582 | 0.98658 | met on the schematic |
| ugb_bufb's gain at VCM - 0.45 V, the low end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98288 | V/V | fs_cold_3v0 | 0.98177 | 0.98288 | met on the schematic |
| ugb_bufb's gain at VCM + 0.45 V, the high end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98326 | V/V | ff_pwcs | 0.98243 | 0.98326 | met on the schematic |
| ugb_buf's HD3 at 0.2 V peak, budget -64 dBc | at most -64 | -100.94 | dBc | ss_pbcs | -105.4 | -100.94 | met on the schematic |
| ugb_bufb's HD3 at 0.2 V peak, budget -64 dBc | at most -64 | -100.02 | dBc | ss_pbcs | -104.46 | -100.02 | met on the schematic |
| lshift's duty error (rise delay less fall delay), budget 0.1 ns (DR-8) | at least -0.1, at most 0.1 | 0.090293 | ns | fs_hot_3v0 | -0.072131 | 0.090293 | met on the schematic |
| CKOUT's fall ahead of P2's rise, at least the 0.2 ns that the ADC needs (DR-3) | at least 0.2 | 1.0509 | ns | ff_cold_3v6 | 1.0509 | 1.627 | met on the schematic |
| non-overlap gap from P1's fall to P2's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.58492 | ns | ff_cold_3v6 | 0.58492 | 0.97543 | met on the schematic |
| non-overlap gap from P2's fall to P1's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.58489 | ns | ff_cold_3v6 | 0.58489 | 0.97539 | met on the schematic |
| every phase at its reset level at the end of the supply ramp (1 when all are) | at least 1 | 1 | flag | ss_cold_3v0 | 1 | 1 | met on the schematic |
| each buffer in its integrating loop: small-signal peaking, both bias settings | at most 1 | 0 | dB | ss_cold_3v0 spd=0 | 0 | 0 | met on the schematic |
| first integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.030214 | % | sf_hot_3v0 | 0.0012478 | 0.030214 | met on the schematic |
| second integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.045478 | % | fs_cold_3v0 | 0.025746 | 0.045478 | met on the schematic |
| THD at 1 Vpp differential output, coherent fs/64 input, 50 MS/s | at most -50 | -54.519 | dBc | sf_cold_3v0 | -69.447 | -54.519 | met on the schematic |
| OUT's common mode (mean of OUTP and OUTN at CKOUT's fall, over thd's period) less VCM | at least -30, at most 30 | -9.4766 | mV | sf_cold_3v0 | -9.4766 | 1.6192 | met on the schematic |
| highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V | at most 3.3 | 3.7519 | V | ss_hot_3v6 | 3.741 | 3.7519 | missed on the schematic |
| highest gate to source or drain voltage of any MOS at the nominal AVDD, against the hv MOS rating of 3.3 V | at most 3.3 | 3.4481 | V | ss_pbcs | 3.4288 | 3.4481 | missed on the schematic |
| highest drain to source voltage of any MOS, against the hv MOS breakdown of at least 5.3 V | at most 5.3 | 4.0282 | V | ss_hot_3v6 | 3.5776 | 4.0282 | met on the schematic |

Each row's figure at each corner (spd 0 unless named):

| Row | Limit | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | ff_cold_3v3 | ss_hot_3v3 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| shift_a | -20 to 20 mV | 19.11 | -44.82 | -14.35 | 2.1 | -92.74 | -45.76 | 17.37 | 65.82 |  |  |  |  |  |  |  |
| shift_b | -20 to 20 mV | 32.32 | -43.02 | -20 | 20.88 | -83.51 | -49.48 | 36.72 | 71.94 |  |  |  |  |  |  |  |
| gain_a | 0.95 to 0.99 V/V | 0.9865 | 0.9865 | 0.9867 | 0.9865 | 0.9865 | 0.9866 | 0.9865 | 0.9866 |  |  |  |  |  |  |  |
| gain_b | 0.95 to 0.99 V/V | 0.9831 | 0.9832 | 0.9833 | 0.9831 | 0.9831 | 0.9832 | 0.9831 | 0.9832 |  |  |  |  |  |  |  |
| range_a_lo | 0.95 to 0.99 V/V | 0.986 | 0.9863 | 0.9859 | 0.9853 | 0.986 | 0.9862 | 0.9862 | 0.9863 |  |  |  |  |  |  |  |
| range_a_hi | 0.95 to 0.99 V/V | 0.9861 | 0.986 | 0.9866 | 0.9865 | 0.986 | 0.9862 | 0.9858 | 0.986 |  |  |  |  |  |  |  |
| range_b_lo | 0.95 to 0.99 V/V | 0.9826 | 0.9828 | 0.9824 | 0.9818 | 0.9825 | 0.9827 | 0.9827 | 0.9829 |  |  |  |  |  |  |  |
| range_b_hi | 0.95 to 0.99 V/V | 0.9827 | 0.9826 | 0.9833 | 0.9832 | 0.9827 | 0.9828 | 0.9824 | 0.9827 |  |  |  |  |  |  |  |
| hd3_a | <= -64 dBc | -104.2 | -105.3 | -102.9 | -100.9 | -104 | -104.9 | -104.3 | -105.4 |  |  |  |  |  |  |  |
| hd3_b | <= -64 dBc | -103.3 | -104.3 | -101.8 | -100 | -103.1 | -104 | -103.3 | -104.5 |  |  |  |  |  |  |  |
| lsh_duty | -0.1 to 0.1 ns | 0.03911 | -0.02321 | -0.03489 | 0.02771 | -0.07213 | -0.0644 | 0.09029 | 0.08205 | -0.05069 | 0.02537 | -0.04171 | 0.02391 |  |  |  |
| ckout_margin | >= 0.2 ns | 1.493 | 1.443 | 1.185 | 1.535 | 1.58 | 1.298 | 1.627 | 1.335 | 1.161 | 1.351 | 1.051 | 1.57 |  |  |  |
| gap12 | >= 0.4 ns | 0.8949 | 0.8445 | 0.6881 | 0.8965 | 0.9226 | 0.7558 | 0.9754 | 0.8004 | 0.6454 | 0.7752 | 0.5849 | 0.9256 |  |  |  |
| gap21 | >= 0.4 ns | 0.8949 | 0.8444 | 0.6882 | 0.8964 | 0.9226 | 0.7558 | 0.9754 | 0.8003 | 0.6454 | 0.7752 | 0.5849 | 0.9256 |  |  |  |
| clk_static | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |  |  |  |
| loop_peaking | <= 1.0 dB | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) |  |  |  |  |  |  |  |
| settle_int1 | <= 0.1 % | 0.007078 | 0.02809 | 0.007981 | 0.007382 | 0.03021 | 0.001248 | 0.0301 | 0.006242 |  |  |  |  |  |  |  |
| settle_int2 | <= 0.1 % | 0.03938 | 0.04156 | 0.04201 | 0.04243 | 0.02575 | 0.03491 | 0.04257 | 0.04548 |  |  |  |  |  |  |  |
| thd_sf_fs | <= -50 dBc |  |  |  |  | -56.66 | -54.52 | -69.45 | -67.65 |  |  |  |  |  |  |  |
| out_cm_sf_fs | -30 to 30 mV |  |  |  |  | -9.294 | -9.477 | -0.04731 | 1.619 |  |  |  |  |  |  |  |
| vgs_rating | <= 3.3 V |  |  |  |  |  |  |  |  |  |  | 3.741 | 3.752 |  |  |  |
| vgs_rating_3v3 | <= 3.3 V |  |  | 3.429 | 3.448 |  |  |  |  |  |  |  |  | 3.429 | 3.437 | 3.429 |
| vds_breakdown | <= 5.3 V |  |  |  |  |  |  |  |  |  |  | 3.984 | 4.028 |  |  | 3.578 |

## Other printed figures

Printed by the benches and judged by no row:

| Figure | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | ff_cold_3v3 | ss_hot_3v3 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkgen.lsh_delay_ns | 1.029 | 0.8178 | 0.6557 | 0.9045 | 1.009 | 0.8558 | 0.959 | 0.7972 | 0.8756 | 1.04 | 0.5235 | 0.9241 |  |  |  |
| clkgen.lsh_rise_delay_ns | 1.049 | 0.8062 | 0.6382 | 0.9183 | 0.9732 | 0.8236 | 1.004 | 0.8382 | 0.8502 | 1.053 | 0.5026 | 0.936 |  |  |  |
| clkgen.lsh_fall_delay_ns | 1.009 | 0.8294 | 0.6731 | 0.8906 | 1.045 | 0.888 | 0.9138 | 0.7562 | 0.9009 | 1.027 | 0.5444 | 0.9121 |  |  |  |
| clkgen.ckout_delay_ns | 0.2386 | 0.2307 | 0.1934 | 0.2332 | 0.2554 | 0.2039 | 0.2636 | 0.2108 | 0.1655 | 0.1953 | 0.1516 | 0.2635 |  |  |  |
| buf.i_a_ma | 0.5198 | 0.5216 | 0.5246 | 0.5224 | 0.521 | 0.5215 | 0.5201 | 0.5206 |  |  |  |  |  |  |  |
| buf.i_b_ma | 1.259 | 1.265 | 1.272 | 1.266 | 1.263 | 1.264 | 1.261 | 1.261 |  |  |  |  |  |  |  |
| buf.su_a_ns | 143.7 | 100.7 | 98.75 | 136.7 | 144.7 | 129.8 | 131.8 | 98.85 |  |  |  |  |  |  |  |
| buf.su_b_ns | 178.6 | 131.8 | 128.3 | 167.7 | 172.3 | 163.7 | 134.8 | 128.4 |  |  |  |  |  |  |  |
| vmax.vgb_max_v |  |  | 3.679 | 3.399 |  |  |  |  |  |  | 3.984 | 4.028 | 3.724 | 3.744 | 3.391 |
| vmax.vjb_max_v |  |  | 3.679 | 3.453 |  |  |  |  |  |  | 3.984 | 4.028 | 3.724 | 3.744 | 3.434 |
| vmax.vgs_over_rating_count |  |  | 272 | 273 |  |  |  |  |  |  | 302 | 302 | 276 | 273 | 273 |

## Device voltages

The device with the highest gate to source or drain voltage in each block (bench vmax). The kit's process specification rates the hv MOS at VGS of at most 3.3 V (at 27 C, for L of at least 0.6 um NMOS and 0.5 um PMOS, sections 2.4 and 2.5) and gives no drain to source rating but the breakdown BVDSS of at least 5.3 V.

| Corner | Block | Volts | Device | Model | L (um) | Time (ns) |
|---|---|---|---|---|---|---|
| ff_cold_3v3 | bias | 2.4643 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.01 |
| ff_cold_3v3 | dshift | 3.3430 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 91.05 |
| ff_cold_3v3 | int_a | 3.3003 | xdut.xhn.xia.xm27 | sg13_hv_nmos | 0.45 | 183.26 |
| ff_cold_3v3 | int_b | 3.1505 | xdut.xhn.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 13.11 |
| ff_cold_3v3 | lshift | 3.4295 | xdut.xlrst.xmno2 | sg13_hv_nmos | 0.45 | 131.57 |
| ff_cold_3v3 | ncgen | 3.3899 | xdut.xhn.xnc.xmci11n | sg13_hv_nmos | 1 | 151.58 |
| ff_cold_3v3 | th | 2.1176 | xdut.xhn.xth.xmn_th | sg13_hv_nmos | 0.45 | 131.96 |
| ff_cold_3v3 | ugb_buf | 3.3006 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 84.06 |
| ff_cold_3v3 | ugb_bufb | 3.3002 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 132.44 |
| ff_cold_3v3 | vref | 3.3002 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 22.53 |
| ff_cold_3v6 | bias | 2.7529 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.01 |
| ff_cold_3v6 | dshift | 3.6417 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 171.01 |
| ff_cold_3v6 | int_a | 3.6005 | xdut.xhn.xia.xm27 | sg13_hv_nmos | 0.45 | 183.10 |
| ff_cold_3v6 | int_b | 3.4388 | xdut.xhn.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 12.09 |
| ff_cold_3v6 | lshift | 3.7410 | xdut.xlrst.xmno2 | sg13_hv_nmos | 0.45 | 131.50 |
| ff_cold_3v6 | ncgen | 3.6887 | xdut.xhp.xnc.xmci11n | sg13_hv_nmos | 1 | 111.51 |
| ff_cold_3v6 | th | 2.1242 | xdut.xhn.xth.xmp_th | sg13_hv_pmos | 0.45 | 91.84 |
| ff_cold_3v6 | ugb_buf | 3.6006 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 83.82 |
| ff_cold_3v6 | ugb_bufb | 3.6002 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 112.35 |
| ff_cold_3v6 | vref | 3.6002 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 22.47 |
| ff_pwcs | bias | 2.4949 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ff_pwcs | dshift | 3.3425 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 111.20 |
| ff_pwcs | int_a | 3.3003 | xdut.xhp.xia.xm27 | sg13_hv_nmos | 0.45 | 104.52 |
| ff_pwcs | int_b | 3.1763 | xdut.xhp.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 13.03 |
| ff_pwcs | lshift | 3.4288 | xdut.xlrst.xmno2 | sg13_hv_nmos | 0.45 | 131.78 |
| ff_pwcs | ncgen | 3.3873 | xdut.xhn.xnc.xmci11n | sg13_hv_nmos | 1 | 151.78 |
| ff_pwcs | th | 2.1150 | xdut.xhn.xth.xmn_th | sg13_hv_nmos | 0.45 | 112.21 |
| ff_pwcs | ugb_buf | 3.3006 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 84.51 |
| ff_pwcs | ugb_bufb | 3.3002 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 132.74 |
| ff_pwcs | vref | 3.3002 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 21.25 |
| ss_hot_3v3 | bias | 2.4687 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ss_hot_3v3 | dshift | 3.3530 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 131.67 |
| ss_hot_3v3 | int_a | 3.3005 | xdut.xhn.xia.xm27 | sg13_hv_nmos | 0.45 | 86.48 |
| ss_hot_3v3 | int_b | 3.1706 | xdut.xhn.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 16.27 |
| ss_hot_3v3 | lshift | 3.4368 | xdut.xlrst.xmnq2 | sg13_hv_nmos | 0.45 | 172.55 |
| ss_hot_3v3 | ncgen | 3.3980 | xdut.xhn.xnc.xmci11n | sg13_hv_nmos | 1 | 172.49 |
| ss_hot_3v3 | th | 2.1113 | xdut.xhp.xth.xmn_th | sg13_hv_nmos | 0.45 | 153.10 |
| ss_hot_3v3 | ugb_buf | 3.3004 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 86.50 |
| ss_hot_3v3 | ugb_bufb | 3.3001 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 93.79 |
| ss_hot_3v3 | vref | 3.3003 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 87.42 |
| ss_hot_3v6 | bias | 2.7547 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ss_hot_3v6 | dshift | 3.6519 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 191.60 |
| ss_hot_3v6 | int_a | 3.6004 | xdut.xhn.xia.xm27 | sg13_hv_nmos | 0.45 | 184.94 |
| ss_hot_3v6 | int_b | 3.4604 | xdut.xhn.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 14.65 |
| ss_hot_3v6 | lshift | 3.7519 | xdut.xlrst.xmnq2 | sg13_hv_nmos | 0.45 | 132.43 |
| ss_hot_3v6 | ncgen | 3.6998 | xdut.xhp.xnc.xmci11n | sg13_hv_nmos | 1 | 92.37 |
| ss_hot_3v6 | th | 2.1220 | xdut.xhn.xth.xmp_th | sg13_hv_pmos | 0.45 | 92.91 |
| ss_hot_3v6 | ugb_buf | 3.6005 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 86.12 |
| ss_hot_3v6 | ugb_bufb | 3.6002 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 86.40 |
| ss_hot_3v6 | vref | 3.6003 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 87.02 |
| ss_pbcs | bias | 2.4236 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ss_pbcs | dshift | 3.3532 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 91.55 |
| ss_pbcs | int_a | 3.3004 | xdut.xhp.xia.xm27 | sg13_hv_nmos | 0.45 | 85.85 |
| ss_pbcs | int_b | 3.1014 | xdut.xhn.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 19.57 |
| ss_pbcs | lshift | 3.4481 | xdut.xlrst.xmnq2 | sg13_hv_nmos | 0.45 | 132.33 |
| ss_pbcs | ncgen | 3.3987 | xdut.xhn.xnc.xmci11n | sg13_hv_nmos | 1 | 172.29 |
| ss_pbcs | th | 2.1132 | xdut.xhn.xth.xmn_th | sg13_hv_nmos | 0.45 | 192.84 |
| ss_pbcs | ugb_buf | 3.3006 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 85.87 |
| ss_pbcs | ugb_bufb | 3.3004 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 85.97 |
| ss_pbcs | vref | 3.3002 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 40.87 |
| tt | bias | 2.4555 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| tt | dshift | 3.3468 | xdut.xds.xmn2 | sg13_hv_nmos | 0.45 | 131.35 |
| tt | int_a | 3.3004 | xdut.xhn.xia.xm27 | sg13_hv_nmos | 0.45 | 85.05 |
| tt | int_b | 3.1206 | xdut.xhn.xib.xmp_d_vcm | sg13_hv_pmos | 0.45 | 15.85 |
| tt | lshift | 3.4294 | xdut.xlrst.xmno2 | sg13_hv_nmos | 0.45 | 91.99 |
| tt | ncgen | 3.3910 | xdut.xhn.xnc.xmci11n | sg13_hv_nmos | 1 | 111.99 |
| tt | th | 2.1140 | xdut.xhn.xth.xmn_th | sg13_hv_nmos | 0.45 | 132.47 |
| tt | ugb_buf | 3.3005 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 85.07 |
| tt | ugb_bufb | 3.3003 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 75.76 |
| tt | vref | 3.3002 | xdut.xvref.xmnki | sg13_hv_nmos | 0.45 | 37.39 |

## Failed runs

Every run finished and printed its figures.
