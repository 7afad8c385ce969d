* Estimated wire load of dshift's output, until drawn: CKOUT to its pad, about 300 um: 30 fF.
.subckt wl_dshift VSS CKOUT
x1 CKOUT VSS cparasitic c=30f
.ends wl_dshift
