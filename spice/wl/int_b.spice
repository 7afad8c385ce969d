* Estimated wire loads of int_b, until it is drawn. X2 short and shielded: 10 fF (the array of Ci2,
* Cc, Ce1, Ce2, Cd is larger than int_a's). OUT: to the pin and to Cb in int_a, about 400 um: 40 fF.
* VH is counted in wl_th; int_b adds its branch into its array: 10 fF. V1: drawn int_a ends at its
* pin, so the route between the two cells (about 150 um) and int_b's branch are here: 25 fF.
.subckt wl_int_b VSS X2 OUT V1 VH
xx2 X2 VSS cparasitic c=10f
xo  OUT VSS cparasitic c=40f
xv1 V1 VSS cparasitic c=25f
xvh VH VSS cparasitic c=10f
.ends wl_int_b
