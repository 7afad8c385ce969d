* cunbiq_half: one half of the biquad, with its own clock generator and estimated wire loads
.include wl/th.spice
.include wl/int_b.spice
.include wl/ncgen.spice

.subckt cunbiq_half AVDD VSS IN OUT VCM VRX VRY1 VRY2 CK33 PRSTQ PRSTQB IB_TH IB_A IB_B P1D
xth  AVDD VSS IN VH IB_TH P1A P1AB th
xia  AVDD VSS VH OUT V1 X1 VCM VRX VRY2 IB_A P1 P1B P1A P1AB P2 P2B P2A P2AB PRSTQ PRSTQB int_a
xib  AVDD VSS VH V1 OUT X2 VCM VRX VRY1 VRY2 IB_B P1 P1B P1A P1AB P2 P2B P2A P2AB PRSTQ PRSTQB int_b
xnc  AVDD VSS CK33 P1 P1B P1A P1AB P2 P2B P2A P2AB P1D ncgen
xwth VSS IN VH wl_th
xwib VSS X2 OUT V1 VH wl_int_b
xwnc VSS P1 P1B P1A P1AB P2 P2B P2A P2AB wl_ncgen
.ends cunbiq_half
