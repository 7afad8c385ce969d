Written by `make crossings` (scripts/results.py crossings) from `signoff run signoff/crossings/crossings.toml`.

# Crossings

Runs made 2026-12-24 04:25 to 2026-12-24 05:21 UTC, on commit b8cf0f3, from the schematic. The verdict of the run was SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults.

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
| ugb_buf's level shift at VCM, budget +-20 mV over corners | at least -20, at most 20 | -78.317 | mV | sf_hot_3v0 | -78.317 | 75.262 | missed on the schematic |
| ugb_bufb's level shift at VCM, budget +-20 mV over corners | at least -20, at most 20 | -83.224 | mV | sf_hot_3v0 | -83.224 | 72.144 | missed on the schematic |
| ugb_buf's small-signal gain into its load at VCM, budget 0.95-0.99 | at least 0.95, at most 0.99 | 0.98277 | V/V | ff_pwcs | 0.98251 | 0.98277 | met on the schematic |
| ugb_bufb's small-signal gain into its load at VCM, budget 0.95-0.99 | at least 0.95, at most 0.99 | 0.98314 | V/V | ff_pwcs | 0.98285 | 0.98314 | met on the schematic |
| ugb_buf's gain at VCM - 0.45 V, the low end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98239 | V/V | fs_cold_3v0 | 0.97855 | 0.98239 | met on the schematic |
| ugb_buf's gain at VCM + 0.45 V, the high end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.93277 | V/V | ss_pbcs | 0.93277 | 0.98265 | missed on the schematic |
| ugb_bufb's gain at VCM - 0.45 V, the low end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.98264 | V/V | fs_cold_3v0 | 0.97903 | 0.98264 | met on the schematic |
| ugb_bufb's gain at VCM + 0.45 V, the high end of its input range, within the gain budget | at least 0.95, at most 0.99 | 0.89283 | V/V | sf_hot_3v0 | 0.89283 | 0.98306 | missed on the schematic |
| ugb_buf's HD3 at 0.2 V peak, budget -64 dBc | at most -64 | -102.35 | dBc | ss_pbcs | -105.79 | -102.35 | met on the schematic |
| ugb_bufb's HD3 at 0.2 V peak, budget -64 dBc | at most -64 | -99.651 | dBc | ss_pbcs | -103.77 | -99.651 | met on the schematic |
| lshift's duty error (rise delay less fall delay), budget 0.1 ns (DR-8) | at least -0.1, at most 0.1 | 0.08003 | ns | fs_hot_3v0 | -0.065821 | 0.08003 | met on the schematic |
| CKOUT's fall ahead of P2's rise, at least the 0.2 ns that the ADC needs (DR-3) | at least 0.2 | 0.2535 | ns | ff_cold_3v6 | 0.2535 | 0.42144 | met on the schematic |
| non-overlap gap from P1's fall to P2's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.59178 | ns | ff_cold_3v6 | 0.59178 | 1.0038 | met on the schematic |
| non-overlap gap from P2's fall to P1's rise, at least 0.4 ns (DR-6) | at least 0.4 | 0.59216 | ns | ff_cold_3v6 | 0.59216 | 1.0042 | met on the schematic |
| every phase at its reset level at the end of the supply ramp (1 when all are) | at least 1 | 1 | flag | ss_cold_3v0 | 1 | 1 | met on the schematic |
| each buffer in its integrating loop: small-signal peaking, both bias settings | at most 1 | 0.016145 | dB | ss_pbcs spd=0 | 0 | 0.016145 | met on the schematic |
| first integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 0.53516 | % | fs_hot_3v0 | 0.0038885 | 0.53516 | missed on the schematic |
| second integrator output settles to 0.1% within its phase, 50 MS/s | at most 0.1 | 1.2216 | % | fs_hot_3v0 | 0.016418 | 1.2216 | missed on the schematic |
| THD at 1 Vpp differential output, coherent fs/64 input, 50 MS/s | at most -50 | -64.769 | dBc | fs_cold_3v0 | -72.884 | -64.769 | met on the schematic |
| highest gate to source or drain voltage of any MOS, against the hv MOS rating of 3.3 V | at most 3.3 | 4.0904 | V | ss_hot_3v6 | 3.7548 | 4.0904 | missed on the schematic |
| highest drain to source voltage of any MOS, against the hv MOS breakdown of at least 5.3 V | at most 5.3 | 4 | V | ss_hot_3v6 | 3.6865 | 4 | met on the schematic |

Each row's figure at each corner (spd 0 unless named):

| Row | Limit | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| shift_a | -20 to 20 mV | 35.2 | -37.45 | -15.09 | 24.3 | -78.32 | -45.54 | 41.19 | 75.26 |  |  |  |  |  |
| shift_b | -20 to 20 mV | 32.53 | -42.73 | -19.68 | 21.18 | -83.22 | -49.24 | 36.97 | 72.14 |  |  |  |  |  |
| gain_a | 0.95 to 0.99 V/V | 0.9825 | 0.9826 | 0.9828 | 0.9826 | 0.9825 | 0.9826 | 0.9825 | 0.9826 |  |  |  |  |  |
| gain_b | 0.95 to 0.99 V/V | 0.9829 | 0.9829 | 0.9831 | 0.9829 | 0.9829 | 0.983 | 0.9829 | 0.983 |  |  |  |  |  |
| range_a_lo | 0.95 to 0.99 V/V | 0.9821 | 0.9823 | 0.9821 | 0.9786 | 0.9821 | 0.9822 | 0.9823 | 0.9824 |  |  |  |  |  |
| range_a_hi | 0.95 to 0.99 V/V | 0.9821 | 0.982 | 0.9827 | 0.9328 | 0.9821 | 0.9822 | 0.9818 | 0.982 |  |  |  |  |  |
| range_b_lo | 0.95 to 0.99 V/V | 0.9823 | 0.9825 | 0.9821 | 0.979 | 0.9821 | 0.9824 | 0.9824 | 0.9826 |  |  |  |  |  |
| range_b_hi | 0.95 to 0.99 V/V | 0.9824 | 0.9823 | 0.9831 | 0.983 | 0.8928 | 0.9826 | 0.9821 | 0.9824 |  |  |  |  |  |
| hd3_a | <= -64 dBc | -104.9 | -105.6 | -104.2 | -102.4 | -104.6 | -105.7 | -104.4 | -105.8 |  |  |  |  |  |
| hd3_b | <= -64 dBc | -102.6 | -103.6 | -101.5 | -99.65 | -102.4 | -103.5 | -102.5 | -103.8 |  |  |  |  |  |
| lsh_duty | -0.1 to 0.1 ns | 0.02586 | -0.01235 | -0.0213 | 0.02477 | -0.06582 | -0.06065 | 0.08003 | 0.07253 | -0.05393 | 0.009347 | -0.02617 | 0.02481 |  |
| ckout_margin | >= 0.2 ns | 0.3672 | 0.3635 | 0.2815 | 0.3865 | 0.3839 | 0.3069 | 0.4214 | 0.3404 | 0.2701 | 0.3288 | 0.2535 | 0.3723 |  |
| gap12 | >= 0.4 ns | 0.9009 | 0.8741 | 0.7046 | 0.9065 | 0.9493 | 0.765 | 1.004 | 0.8118 | 0.6487 | 0.7749 | 0.5918 | 0.9409 |  |
| gap21 | >= 0.4 ns | 0.9013 | 0.8747 | 0.7051 | 0.9069 | 0.9499 | 0.7654 | 1.004 | 0.8121 | 0.6492 | 0.7753 | 0.5922 | 0.9413 |  |
| clk_static | >= 1 flag | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |  |
| loop_peaking | <= 1.0 dB | 0.0001082 / 0.01446, 0 / 0.0102 (spd 1) | 0.0004081 / 0.01391, 0 / 0.01024 (spd 1) | 0.0008884 / 0.01514, 0 / 0.01004 (spd 1) | 0.0009577 / 0.01615, 1.242e-05 / 0.01308 (spd 1) | 0.000149 / 0.01319, 0 / 0.01097 (spd 1) | 0.0004474 / 0.01472, 0 / 0.009739 (spd 1) | 0.0001696 / 0.01371, 0 / 0.01073 (spd 1) | 0.0005024 / 0.01547, 0 / 0.00991 (spd 1) |  |  |  |  |  |
| settle_int1 | <= 0.1 % | 0.395 | 0.03457 | 0.2287 | 0.2119 | 0.4469 | 0.05318 | 0.5352 | 0.003888 |  |  |  |  |  |
| settle_int2 | <= 0.1 % | 0.8544 | 0.1257 | 0.3955 | 0.2989 | 0.01642 | 0.3927 | 1.222 | 0.242 |  |  |  |  |  |
| thd_sf_fs | <= -50 dBc |  |  |  |  | -70.23 | -68.09 | -72.88 | -64.77 |  |  |  |  |  |
| vgs_rating | <= 3.3 V |  |  |  |  |  |  |  |  |  |  | 4.08 | 4.09 | 3.755 |
| vds_breakdown | <= 5.3 V |  |  |  |  |  |  |  |  |  |  | 3.973 | 4 | 3.686 |

## Other printed figures

Printed by the benches and judged by no row:

| Figure | ss_cold_3v0 | ff_hot_3v0 | ff_pwcs | ss_pbcs | sf_hot_3v0 | sf_cold_3v0 | fs_hot_3v0 | fs_cold_3v0 | sf_3v6_cold | ss_3v6_cold | ff_cold_3v6 | ss_hot_3v6 | tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkgen.lsh_delay_ns | 0.9718 | 0.7872 | 0.6381 | 0.8657 | 0.9579 | 0.8119 | 0.9185 | 0.7677 | 0.8191 | 0.9686 | 0.5128 | 0.8904 |  |
| clkgen.lsh_rise_delay_ns | 0.9847 | 0.781 | 0.6275 | 0.878 | 0.925 | 0.7816 | 0.9585 | 0.8039 | 0.7921 | 0.9733 | 0.4997 | 0.9028 |  |
| clkgen.lsh_fall_delay_ns | 0.9588 | 0.7934 | 0.6488 | 0.8533 | 0.9908 | 0.8423 | 0.8785 | 0.7314 | 0.846 | 0.964 | 0.5259 | 0.878 |  |
| clkgen.ckout_delay_ns | 0.2338 | 0.2263 | 0.1899 | 0.2287 | 0.2511 | 0.2003 | 0.258 | 0.2059 | 0.1628 | 0.1916 | 0.1488 | 0.2592 |  |
| buf.i_a_ma | 0.3992 | 0.4 | 0.4025 | 0.4009 | 0.3994 | 0.4002 | 0.3989 | 0.3998 |  |  |  |  |  |
| buf.i_b_ma | 1.13 | 1.134 | 1.141 | 1.136 | 1.133 | 1.133 | 1.131 | 1.132 |  |  |  |  |  |
| buf.su_a_ns | 48.25 | 40.15 | 37.85 | 37.65 | 40.45 | 35.65 | 39.75 | 35.15 |  |  |  |  |  |
| buf.su_b_ns | 69.85 | 69.25 | 35.15 | 67.65 | 76.05 | 62.65 | 75.45 | 63.35 |  |  |  |  |  |
| vmax.vgb_max_v |  |  |  |  |  |  |  |  |  |  | 4.075 | 4.07 | 3.753 |
| vmax.vjb_max_v |  |  |  |  |  |  |  |  |  |  | 4.075 | 4.07 | 3.753 |
| vmax.vgs_over_rating_count |  |  |  |  |  |  |  |  |  |  | 237 | 237 | 221 |

## Device voltages

The device with the highest gate to source or drain voltage in each block (bench vmax). The kit's process specification rates the hv MOS at VGS of at most 3.3 V (at 27 C, for L of at least 0.6 um NMOS and 0.5 um PMOS, sections 2.4 and 2.5) and gives no drain to source rating but the breakdown BVDSS of at least 5.3 V.

| Corner | Block | Volts | Device | Model | L (um) | Time (ns) |
|---|---|---|---|---|---|---|
| ff_cold_3v6 | bias | 2.7861 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ff_cold_3v6 | dshift | 3.6749 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 101.28 |
| ff_cold_3v6 | int_a | 2.5759 | xdut.xhp.xia.xmn_ca_vh | sg13_hv_nmos | 0.45 | 12.69 |
| ff_cold_3v6 | int_b | 2.5759 | xdut.xhp.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 12.69 |
| ff_cold_3v6 | lshift | 4.0800 | xdut.xlck.xmnxa | sg13_hv_nmos | 0.45 | 90.14 |
| ff_cold_3v6 | ncgen | 3.9729 | xdut.xhn.xnc.xmni22 | sg13_hv_nmos | 0.45 | 190.86 |
| ff_cold_3v6 | th | 2.1265 | xdut.xhn.xth.xmp_th | sg13_hv_pmos | 0.45 | 91.72 |
| ff_cold_3v6 | ugb_buf | 3.6007 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.4 | 92.32 |
| ff_cold_3v6 | ugb_bufb | 3.6006 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.4 | 14.39 |
| ss_hot_3v6 | bias | 2.8271 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| ss_hot_3v6 | dshift | 3.6898 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 182.08 |
| ss_hot_3v6 | int_a | 2.3464 | xdut.xhn.xia.xmn_ca_vh | sg13_hv_nmos | 0.45 | 133.05 |
| ss_hot_3v6 | int_b | 2.3465 | xdut.xhn.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 133.05 |
| ss_hot_3v6 | lshift | 4.0904 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |
| ss_hot_3v6 | ncgen | 4.0000 | xdut.xhn.xnc.xmni22 | sg13_hv_nmos | 0.45 | 111.36 |
| ss_hot_3v6 | th | 2.1245 | xdut.xhp.xth.xmp_th | sg13_hv_pmos | 0.45 | 132.69 |
| ss_hot_3v6 | ugb_buf | 3.6006 | xdut.xhp.xth.xbuf.xmnki | sg13_hv_nmos | 0.4 | 93.66 |
| ss_hot_3v6 | ugb_bufb | 3.6002 | xdut.xhn.xib.xbuf.xmnki | sg13_hv_nmos | 0.4 | 18.19 |
| tt | bias | 2.5147 | xdut.xbias.xmps | sg13_hv_pmos | 0.4 | 10.00 |
| tt | dshift | 3.3802 | xdut.xds.xmn1 | sg13_hv_nmos | 0.45 | 121.73 |
| tt | int_a | 2.4375 | xdut.xhp.xia.xmn_ca_vh | sg13_hv_nmos | 0.45 | 172.56 |
| tt | int_b | 2.4375 | xdut.xhp.xib.xmn_d_vh | sg13_hv_nmos | 0.45 | 172.56 |
| tt | lshift | 3.7548 | xdut.xlrst.xmnxa | sg13_hv_nmos | 0.45 | 75.20 |
| tt | ncgen | 3.6865 | xdut.xhn.xnc.xmni22 | sg13_hv_nmos | 0.45 | 111.16 |
| tt | th | 2.1146 | xdut.xhp.xth.xmn_th | sg13_hv_nmos | 0.45 | 172.30 |
| tt | ugb_buf | 3.3017 | xdut.xhp.xia.xbuf.xmnki | sg13_hv_nmos | 0.4 | 35.81 |
| tt | ugb_bufb | 3.3011 | xdut.xhp.xib.xbuf.xmnki | sg13_hv_nmos | 0.4 | 46.27 |

## Failed runs

Every run finished and printed its figures.
