Written by `make crossings` (scripts/results.py crossings) from `signoff run signoff/crossings/crossings.toml`.

# Crossings

Runs made 2026-12-24 07:25 to 2026-12-24 07:50 UTC, on commit 25492a7 with local changes, from the schematic. The verdict of the run was SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults.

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
| ugb_buf's level shift at VCM, budget +-20 mV over corners | at least -20, at most 20 | -90.523 | mV | sf_hot_3v0 | -90.523 | 69.194 | missed on the schematic |
| ugb_bufb's level shift at VCM, budget +-20 mV over corners | at least -20, at most 20 | -83.501 | mV | sf_hot_3v0 | -83.501 | 71.941 | missed on the schematic |
| ugb_buf's small-signal gain into its load at VCM, budget 0.95-0.99 | at least 0.95, at most 0.99 | 0.98663 | V/V | ff_pwcs | 0.98639 | 0.98663 | met on the schematic |
| ugb_bufb's small-signal gain into its load at VCM, budget 0.95-0.99 | at least 0.95, at most 0.99 | 0.98333 | V/V | ff_pwcs | 0.98308 | 0.98333 | met on the schematic |
| ugb_buf's gain at VCM - 0.45 V, the low end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98627 | V/V | fs_cold_3v0 | 0.98517 | 0.98627 | met on the schematic |
| ugb_buf's gain at VCM + 0.45 V, the high end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.9865 | V/V | ff_pwcs | 0.98575 | 0.9865 | met on the schematic |
| ugb_bufb's gain at VCM - 0.45 V, the low end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98289 | V/V | fs_cold_3v0 | 0.98176 | 0.98289 | met on the schematic |
| ugb_bufb's gain at VCM + 0.45 V, the high end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98325 | V/V | ff_pwcs | 0.98245 | 0.98325 | met on the schematic |
| ugb_buf's HD3 at 0.2 V peak, budget -64 dBc | at most -64 | -100.52 | dBc | ss_pbcs | -105.21 | -100.52 | met on the schematic |
| ugb_bufb's HD3 at 0.2 V peak, budget -64 dBc | at most -64 | -100.03 | dBc | ss_pbcs | -104.67 | -100.03 | met on the schematic |
| lshift's duty error (rise delay less fall delay), budget 0.1 ns (DR-8) | at least -0.1, at most 0.1 | 0.075389 | ns | fs_hot_3v0 | -0.065942 | 0.075389 | met on the schematic |
| CKOUT's fall ahead of P2's rise, at least the 0.2 ns that the ADC needs (DR-3) | at least 0.2 | 0.25352 | ns | ff_cold_3v6 | 0.25352 | 0.42147 | met on the schematic |
| non-overlap gap from P1's fall to P2's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.59182 | ns | ff_cold_3v6 | 0.59182 | 1.0037 | met on the schematic |
| non-overlap gap from P2's fall to P1's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.59193 | ns | ff_cold_3v6 | 0.59193 | 1.004 | met on the schematic |
| every phase at its reset level at the end of the supply ramp (1 when all are) | at least 1 | 1 | flag | ss_cold_3v0 | 1 | 1 | met on the schematic |
| each buffer in its integrating loop: small-signal peaking, both bias settings | at most 1 | 0.0049007 | dB | ss_pbcs spd=0 | 0 | 0.0049007 | met on the schematic |
| first integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.056922 | % | fs_hot_3v0 | 0.0029729 | 0.056922 | met on the schematic |
| second integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.13131 | % | ss_cold_3v0 | 0.019526 | 0.13131 | missed on the schematic |
| THD at 1 Vpp differential output, coherent fs/64 input, 50 MS/s | at most -50 | -61.463 | dBc | sf_hot_3v0 | -64.7 | -61.463 | met on the schematic |
| highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V | at most 3.3 | 4.1395 | V | ff_cold_3v6 | 3.7622 | 4.1395 | missed on the schematic |
| highest drain to source voltage of any MOS, against the hv MOS breakdown of at least 5.3 V | at most 5.3 | 4.2356 | V | ff_cold_3v6 | 3.8512 | 4.2356 | met on the schematic |

Each row's figure at each corner (spd 0 unless named):

| Row | Limit | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| shift_a | -20 to 20 mV | 22.52 | -42.58 | -11.51 | 4.942 | -90.52 | -42.36 | 19.59 | 69.19 |  |  |  |  |  |
| shift_b | -20 to 20 mV | 32.32 | -43.01 | -19.97 | 20.9 | -83.5 | -49.48 | 36.73 | 71.94 |  |  |  |  |  |
| gain_a | 0.95 to 0.99 V/V | 0.9864 | 0.9865 | 0.9866 | 0.9864 | 0.9864 | 0.9865 | 0.9864 | 0.9865 |  |  |  |  |  |
| gain_b | 0.95 to 0.99 V/V | 0.9832 | 0.9831 | 0.9833 | 0.9831 | 0.9831 | 0.9832 | 0.9831 | 0.9832 |  |  |  |  |  |
| range_a_lo | 0.95 to 0.99 V/V | 0.986 | 0.9862 | 0.9858 | 0.9852 | 0.9859 | 0.9861 | 0.9861 | 0.9863 |  |  |  |  |  |
| range_a_hi | 0.95 to 0.99 V/V | 0.986 | 0.9859 | 0.9865 | 0.9864 | 0.9859 | 0.9861 | 0.9858 | 0.986 |  |  |  |  |  |
| range_b_lo | 0.95 to 0.99 V/V | 0.9826 | 0.9828 | 0.9824 | 0.9818 | 0.9825 | 0.9827 | 0.9827 | 0.9829 |  |  |  |  |  |
| range_b_hi | 0.95 to 0.99 V/V | 0.9828 | 0.9826 | 0.9832 | 0.9832 | 0.9827 | 0.9828 | 0.9825 | 0.9827 |  |  |  |  |  |
| hd3_a | <= -64 dBc | -104 | -105 | -102.4 | -100.5 | -103.8 | -104.6 | -104.2 | -105.2 |  |  |  |  |  |
| hd3_b | <= -64 dBc | -103.5 | -104.4 | -101.8 | -100 | -103.2 | -104.1 | -103.6 | -104.7 |  |  |  |  |  |
| lsh_duty | -0.1 to 0.1 ns | 0.02084 | -0.01343 | -0.02166 | 0.02119 | -0.06594 | -0.06206 | 0.07539 | 0.06726 | -0.05272 | 0.007065 | -0.02618 | 0.02344 |  |
| ckout_margin | >= 0.2 ns | 0.3672 | 0.3635 | 0.2815 | 0.3865 | 0.3839 | 0.3069 | 0.4215 | 0.3404 | 0.2701 | 0.3288 | 0.2535 | 0.3723 |  |
| gap12 | >= 0.4 ns | 0.9009 | 0.8742 | 0.7047 | 0.9065 | 0.9494 | 0.7649 | 1.004 | 0.8118 | 0.6488 | 0.7749 | 0.5918 | 0.9409 |  |
| gap21 | >= 0.4 ns | 0.9012 | 0.8745 | 0.705 | 0.9068 | 0.9497 | 0.7653 | 1.004 | 0.8119 | 0.649 | 0.7751 | 0.5919 | 0.9412 |  |
| clk_static | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |  |
| loop_peaking | <= 1.0 dB | 0 / 0.003881, 0 / 0.002694 (spd 1) | 0 / 0.00354, 0 / 0.002215 (spd 1) | 7.258e-06 / 0.00404, 0 / 0.002205 (spd 1) | 7.99e-05 / 0.004901, 0.0001289 / 0.004445 (spd 1) | 0 / 0.003258, 0 / 0.00279 (spd 1) | 0 / 0.003535, 0 / 0.00204 (spd 1) | 0 / 0.003935, 0 / 0.002989 (spd 1) | 0 / 0.004265, 0 / 0.002241 (spd 1) |  |  |  |  |  |
| settle_int1 | <= 0.1 % | 0.05384 | 0.02061 | 0.002973 | 0.008956 | 0.05266 | 0.01851 | 0.05692 | 0.02303 |  |  |  |  |  |
| settle_int2 | <= 0.1 % | 0.1313 | 0.04129 | 0.01953 | 0.02377 | 0.05575 | 0.02562 | 0.1033 | 0.06615 |  |  |  |  |  |
| thd_sf_fs | <= -50 dBc |  |  |  |  | -61.46 | -64.7 | -64.6 | -64.28 |  |  |  |  |  |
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
| buf.i_a_ma | 0.4946 | 0.4957 | 0.4982 | 0.4965 | 0.4951 | 0.4957 | 0.4946 | 0.4952 |  |  |  |  |  |
| buf.i_b_ma | 1.187 | 1.191 | 1.197 | 1.192 | 1.19 | 1.19 | 1.188 | 1.189 |  |  |  |  |  |
| buf.su_a_ns | 91.04 | 106 | 94.58 | 96.95 | 107 | 94.75 | 105 | 92.75 |  |  |  |  |  |
| buf.su_b_ns | 112.2 | 138.9 | 123.2 | 127.2 | 141.4 | 124.7 | 137.7 | 119.5 |  |  |  |  |  |
| vmax.vgb_max_v |  |  |  |  |  |  |  |  |  |  | 4.236 | 4.167 | 3.851 |
| vmax.vjb_max_v |  |  |  |  |  |  |  |  |  |  | 4.236 | 4.167 | 3.851 |
| vmax.vgs_over_rating_count |  |  |  |  |  |  |  |  |  |  | 261 | 261 | 245 |

## Device voltages

The device with the highest gate to source or drain voltage in each block (bench vmax). The kit's process specification rates the hv MOS at VGS of at most 3.3 V (at 27 C, for L of at least 0.6 um NMOS and 0.5 um PMOS, sections 2.4 and 2.5) and gives no drain to source rating but the breakdown BVDSS of at least 5.3 V.

| Corner | Block | Volts | Device | Model | L (um) | Time (ns) |
|---|---|---|---|---|---|---|
| ff_cold_3v6 | bias | 2.7859 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ff_cold_3v6 | dshift | 3.6674 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 182.87 |
| ff_cold_3v6 | int_a | 2.4581 | xdut.xhn.xia.xmn_ca_vh | sg13_hv_nmos | 0.45 | 131.99 |
| ff_cold_3v6 | int_b | 2.3974 | xdut.xhn.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 131.99 |
| ff_cold_3v6 | lshift | 4.0791 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.14 |
| ff_cold_3v6 | ncgen | 4.1395 | xdut.xhp.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 150.78 |
| ff_cold_3v6 | th | 2.1269 | xdut.xhp.xth.xmp_th | sg13_hv_pmos | 0.45 | 131.75 |
| ff_cold_3v6 | ugb_buf | 3.6006 | xdut.xhn.xth.xbuf.xmnki | sg13_hv_nmos | 0.4 | 19.67 |
| ff_cold_3v6 | ugb_bufb | 3.6003 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.4 | 21.59 |
| ss_hot_3v6 | bias | 2.8201 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ss_hot_3v6 | dshift | 3.6838 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 184.64 |
| ss_hot_3v6 | int_a | 2.4473 | xdut.xhp.xia.xmp_cb_out | sg13_hv_pmos | 0.45 | 145.21 |
| ss_hot_3v6 | int_b | 2.3627 | xdut.xhn.xib.xmp_d_vh | sg13_hv_pmos | 0.45 | 21.69 |
| ss_hot_3v6 | lshift | 4.0904 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |
| ss_hot_3v6 | ncgen | 4.0741 | xdut.xhn.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 191.24 |
| ss_hot_3v6 | th | 2.1253 | xdut.xhn.xth.xmp_th | sg13_hv_pmos | 0.45 | 92.77 |
| ss_hot_3v6 | ugb_buf | 3.6004 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.4 | 26.27 |
| ss_hot_3v6 | ugb_bufb | 3.6001 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.4 | 184.50 |
| tt | bias | 2.5154 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| tt | dshift | 3.3730 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 143.89 |
| tt | int_a | 2.4600 | xdut.xhp.xia.xmn_ca_vh | sg13_hv_nmos | 0.45 | 92.63 |
| tt | int_b | 2.4226 | xdut.xhp.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 92.63 |
| tt | lshift | 3.7548 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |
| tt | ncgen | 3.7621 | xdut.xhp.xnc.xmnsk4 | sg13_hv_nmos | 1.6 | 171.05 |
| tt | th | 2.1150 | xdut.xhn.xth.xmn_th | sg13_hv_nmos | 0.45 | 192.36 |
| tt | ugb_buf | 3.3009 | xdut.xhn.xth.xbuf.xmnki | sg13_hv_nmos | 0.4 | 11.37 |
| tt | ugb_bufb | 3.3003 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.4 | 13.09 |

## Failed runs

Every run finished and printed its figures.
