* Estimated wire loads of vref, until it is drawn: it sits between the halves, and each reference
* line runs about 1 mm to the switch rows of both, 100 fF.
.subckt wl_vref VSS VRX VRY1 VRY2
x1 VRX VSS cparasitic c=100f
x2 VRY1 VSS cparasitic c=100f
x3 VRY2 VSS cparasitic c=100f
.ends wl_vref
