* iso_nmos_mos: the same drawing as iso_nmos, matched without the isolbox element, to see what Magic
* extracts from the drawn isolated well (which net the NMOS bulk lands on; whether any diode appears).
.subckt iso_nmos_mos D G S NW VSS
XM1 D G S S sg13_hv_nmos w=4u l=0.45u ng=2 m=1
.ends
