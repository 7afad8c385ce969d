Written by `make crossings` (scripts/results.py crossings) from `signoff run signoff/crossings/crossings.toml`.

# Crossings

Runs made 2026-12-25 01:33 to 2026-12-25 02:04 UTC, on commit 9e858e2, from the extracted layout of int_a and the schematics of the other blocks. The verdict of the run was SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults.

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
| lshift's duty error (rise delay less fall delay), budget 0.1 ns (DR-8) | at least -0.1, at most 0.1 | 0.075389 | ns | fs_hot_3v0 | -0.065942 | 0.075389 | met on the schematic |
| CKOUT's fall ahead of P2's rise, at least the 0.2 ns that the ADC needs (DR-3) | at least 0.2 | 0.25352 | ns | ff_cold_3v6 | 0.25352 | 0.42147 | met on the schematic |
| non-overlap gap from P1's fall to P2's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.59182 | ns | ff_cold_3v6 | 0.59182 | 1.0037 | met on the schematic |
| non-overlap gap from P2's fall to P1's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.59193 | ns | ff_cold_3v6 | 0.59193 | 1.004 | met on the schematic |
| every phase at its reset level at the end of the supply ramp (1 when all are) | at least 1 | 1 | flag | ss_cold_3v0 | 1 | 1 | met on the schematic |
| each buffer in its integrating loop: small-signal peaking, both bias settings | at most 1 | 0 | dB | ss_cold_3v0 spd=0 | 0 | 0 | met on the schematic |
| first integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.028221 | % | fs_hot_3v0 | 0.00034378 | 0.028221 | met on the schematic |
| second integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.0446 | % | ff_hot_3v0 | 0.035653 | 0.0446 | met on the schematic |
| THD at 1 Vpp differential output, coherent fs/64 input, 50 MS/s | at most -50 | -60.478 | dBc | sf_cold_3v0 | -63.73 | -60.478 | met on the schematic |
| highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V | at most 3.3 | 4.1394 | V | ff_cold_3v6 | 3.7622 | 4.1394 | missed on the schematic |
| highest drain to source voltage of any MOS, against the hv MOS breakdown of at least 5.3 V | at most 5.3 | 4.2355 | V | ff_cold_3v6 | 3.8512 | 4.2355 | met on the schematic |

Each row's figure at each corner (spd 0 unless named):

| Row | Limit | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| shift_a | -20 to 20 mV | 19.11 | -44.82 | -14.35 | 2.1 | -92.74 | -45.76 | 17.37 | 65.82 |  |  |  |  |  |
| shift_b | -20 to 20 mV | 32.32 | -43.02 | -20 | 20.88 | -83.51 | -49.48 | 36.72 | 71.94 |  |  |  |  |  |
| gain_a | 0.95 to 0.99 V/V | 0.9865 | 0.9865 | 0.9867 | 0.9865 | 0.9865 | 0.9866 | 0.9865 | 0.9866 |  |  |  |  |  |
| gain_b | 0.95 to 0.99 V/V | 0.9831 | 0.9832 | 0.9833 | 0.9831 | 0.9831 | 0.9832 | 0.9831 | 0.9832 |  |  |  |  |  |
| range_a_lo | 0.95 to 0.99 V/V | 0.986 | 0.9863 | 0.9859 | 0.9853 | 0.986 | 0.9862 | 0.9862 | 0.9863 |  |  |  |  |  |
| range_a_hi | 0.95 to 0.99 V/V | 0.9861 | 0.986 | 0.9866 | 0.9865 | 0.986 | 0.9862 | 0.9858 | 0.986 |  |  |  |  |  |
| range_b_lo | 0.95 to 0.99 V/V | 0.9826 | 0.9828 | 0.9824 | 0.9818 | 0.9825 | 0.9827 | 0.9827 | 0.9829 |  |  |  |  |  |
| range_b_hi | 0.95 to 0.99 V/V | 0.9827 | 0.9826 | 0.9833 | 0.9832 | 0.9827 | 0.9828 | 0.9824 | 0.9827 |  |  |  |  |  |
| hd3_a | <= -64 dBc | -104.2 | -105.3 | -102.9 | -100.9 | -104 | -104.9 | -104.3 | -105.4 |  |  |  |  |  |
| hd3_b | <= -64 dBc | -103.3 | -104.3 | -101.8 | -100 | -103.1 | -104 | -103.3 | -104.5 |  |  |  |  |  |
| lsh_duty | -0.1 to 0.1 ns | 0.02084 | -0.01343 | -0.02166 | 0.02119 | -0.06594 | -0.06206 | 0.07539 | 0.06726 | -0.05272 | 0.007065 | -0.02618 | 0.02344 |  |
| ckout_margin | >= 0.2 ns | 0.3672 | 0.3635 | 0.2815 | 0.3865 | 0.3839 | 0.3069 | 0.4215 | 0.3404 | 0.2701 | 0.3288 | 0.2535 | 0.3723 |  |
| gap12 | >= 0.4 ns | 0.9009 | 0.8742 | 0.7047 | 0.9065 | 0.9494 | 0.7649 | 1.004 | 0.8118 | 0.6488 | 0.7749 | 0.5918 | 0.9409 |  |
| gap21 | >= 0.4 ns | 0.9012 | 0.8745 | 0.705 | 0.9068 | 0.9497 | 0.7653 | 1.004 | 0.8119 | 0.649 | 0.7751 | 0.5919 | 0.9412 |  |
| clk_static | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |  |
| loop_peaking | <= 1.0 dB | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) | 0 / 0, 0 / 0 (spd 1) |  |  |  |  |  |
| settle_int1 | <= 0.1 % | 0.007474 | 0.01995 | 0.0051 | 0.006566 | 0.024 | 0.0003438 | 0.02822 | 0.005384 |  |  |  |  |  |
| settle_int2 | <= 0.1 % | 0.03565 | 0.0446 | 0.04164 | 0.04303 | 0.04378 | 0.03882 | 0.04196 | 0.0409 |  |  |  |  |  |
| thd_sf_fs | <= -50 dBc |  |  |  |  | -60.61 | -60.48 | -63.73 | -61.31 |  |  |  |  |  |
| vgs_rating | <= 3.3 V |  |  |  |  |  |  |  |  |  |  | 4.139 | 4.09 | 3.762 |
| vds_breakdown | <= 5.3 V |  |  |  |  |  |  |  |  |  |  | 4.236 | 4.167 | 3.851 |

## Other printed figures

Printed by the benches and judged by no row:

| Figure | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkgen.lsh_delay_ns | 0.9639 | 0.7786 | 0.6307 | 0.8573 | 0.9482 | 0.8043 | 0.9099 | 0.7606 | 0.8115 | 0.9607 | 0.5063 | 0.8808 |  |
| clkgen.lsh_rise_delay_ns | 0.9743 | 0.7719 | 0.6199 | 0.8679 | 0.9153 | 0.7732 | 0.9476 | 0.7943 | 0.7852 | 0.9643 | 0.4933 | 0.8925 |  |
| clkgen.lsh_fall_delay_ns | 0.9534 | 0.7853 | 0.6415 | 0.8467 | 0.9812 | 0.8353 | 0.8722 | 0.727 | 0.8379 | 0.9572 | 0.5194 | 0.869 |  |
| clkgen.ckout_delay_ns | 0.2338 | 0.2263 | 0.1899 | 0.2287 | 0.2511 | 0.2003 | 0.258 | 0.2059 | 0.1627 | 0.1916 | 0.1488 | 0.2592 |  |
| buf.i_a_ma | 0.5198 | 0.5216 | 0.5246 | 0.5224 | 0.521 | 0.5215 | 0.5201 | 0.5206 |  |  |  |  |  |
| buf.i_b_ma | 1.259 | 1.265 | 1.272 | 1.266 | 1.263 | 1.264 | 1.261 | 1.261 |  |  |  |  |  |
| buf.su_a_ns | 143.6 | 100.5 | 98.45 | 136.6 | 144.6 | 129.7 | 131.9 | 98.65 |  |  |  |  |  |
| buf.su_b_ns | 178.6 | 131.7 | 128.2 | 167.7 | 172.3 | 163.7 | 134.4 | 128.2 |  |  |  |  |  |
| vmax.vgb_max_v |  |  |  |  |  |  |  |  |  |  | 4.236 | 4.167 | 3.851 |
| vmax.vjb_max_v |  |  |  |  |  |  |  |  |  |  | 4.236 | 4.167 | 3.851 |
| vmax.vgs_over_rating_count |  |  |  |  |  |  |  |  |  |  | 263 | 263 | 245 |

## Device voltages

The device with the highest gate to source or drain voltage in each block (bench vmax). The kit's process specification rates the hv MOS at VGS of at most 3.3 V (at 27 C, for L of at least 0.6 um NMOS and 0.5 um PMOS, sections 2.4 and 2.5) and gives no drain to source rating but the breakdown BVDSS of at least 5.3 V.

| Corner | Block | Volts | Device | Model | L (um) | Time (ns) |
|---|---|---|---|---|---|---|
| ff_cold_3v6 | bias | 2.7842 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ff_cold_3v6 | dshift | 3.6649 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 182.89 |
| ff_cold_3v6 | int_a | 3.6004 | xdut.xhn.xia.xm28 | sg13_hv_nmos | 0.45 | 182.82 |
| ff_cold_3v6 | int_b | 2.3238 | xdut.xhn.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 131.99 |
| ff_cold_3v6 | lshift | 4.0791 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.14 |
| ff_cold_3v6 | ncgen | 4.1394 | xdut.xhn.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 170.78 |
| ff_cold_3v6 | th | 2.1245 | xdut.xhn.xth.xmp_th | sg13_hv_pmos | 0.45 | 91.75 |
| ff_cold_3v6 | ugb_buf | 3.6004 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 172.32 |
| ff_cold_3v6 | ugb_bufb | 3.6001 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 152.28 |
| ss_hot_3v6 | bias | 2.8179 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ss_hot_3v6 | dshift | 3.6798 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 84.66 |
| ss_hot_3v6 | int_a | 3.6003 | xdut.xhn.xia.xm28 | sg13_hv_nmos | 0.45 | 184.54 |
| ss_hot_3v6 | int_b | 2.3398 | xdut.xhn.xib.xmp_e1_x | sg13_hv_pmos | 0.45 | 192.78 |
| ss_hot_3v6 | lshift | 4.0904 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |
| ss_hot_3v6 | ncgen | 4.0741 | xdut.xhp.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 151.24 |
| ss_hot_3v6 | th | 2.1217 | xdut.xhn.xth.xmp_th | sg13_hv_pmos | 0.45 | 92.77 |
| ss_hot_3v6 | ugb_buf | 3.6004 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 93.77 |
| ss_hot_3v6 | ugb_bufb | 3.6001 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 84.44 |
| tt | bias | 2.5157 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| tt | dshift | 3.3704 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 103.90 |
| tt | int_a | 3.3002 | xdut.xhn.xia.xm28 | sg13_hv_nmos | 0.45 | 183.78 |
| tt | int_b | 2.3520 | xdut.xhn.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 132.64 |
| tt | lshift | 3.7548 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |
| tt | ncgen | 3.7622 | xdut.xhp.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 171.05 |
| tt | th | 2.1145 | xdut.xhp.xth.xmn_th | sg13_hv_nmos | 0.45 | 172.36 |
| tt | ugb_buf | 3.3004 | xdut.xhn.xth.xbuf.xmnki | sg13_hv_nmos | 0.45 | 11.49 |
| tt | ugb_bufb | 3.3003 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.45 | 77.14 |

## Failed runs

Every run finished and printed its figures.
