* cunbiq_core: the analog part of cunbiq, below the logic's outputs
.include cunbiq_half.spice
.include wl/bias.spice
.include wl/lshift.spice
.include wl/dshift.spice
.include wl/vref.spice

.subckt cunbiq_core AVDD DVDD VSS INP INN OUTP OUTN VCM IREF CKS CKS_N SPDB SPDB_N PRST PRST_N CKOUT
xlck   AVDD VSS CKS CKS_N CK33 CK33B lshift
xlspd  AVDD VSS SPDB SPDB_N SPDQ SPDQB lshift
xlrst  AVDD VSS PRST PRST_N PRSTQ PRSTQB lshift
xbias  AVDD VSS IREF SPDQ SPDQB IB1 IB2 IB3 IB4 IB5 IB6 IB7 bias
xhp    AVDD VSS INP OUTP VCM VRX VRY1 VRY2 CK33 PRSTQ PRSTQB IB1 IB2 IB3 P1DP cunbiq_half
xhn    AVDD VSS INN OUTN VCM VRX VRY1 VRY2 CK33 PRSTQ PRSTQB IB4 IB5 IB6 P1DN cunbiq_half
xds    AVDD DVDD VSS P1DP CKOUT dshift
* plate references of both halves (VCM - s, VCM + s, VCM + 2s), s being ugb_buf's level shift
xvref  AVDD VSS VCM IB7 OUTP OUTN PRSTQ PRSTQB VRX VRY1 VRY2 vref
* half N's P1D drives only a load like dshift's input, so both halves' clocks match
xdmy   P1DN VSS cparasitic c=10f
* VCM decoupling: 24 units (6 pF) against the 100 ohm source, since the switched caps draw about
* 3 pF of charge steps from VCM each phase
xcvcm  VCM VSS cap_cmim w=12.9e-6 l=12.9e-6 m=24
xwls   VSS CK33 CK33B SPDQ SPDQB PRSTQ PRSTQB wl_lshift
xwbias VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7 wl_bias
xwvref VSS VRX VRY1 VRY2 wl_vref
xwds   VSS CKOUT wl_dshift
.ends cunbiq_core
