* Estimated wire loads of int_b, until it is drawn. X2 short and shielded: 10 fF (the array of Ci2,
* Cc, Ce1, Ce2, Cd is larger than int_a's). OUT: to the pin and to Cb in int_a, about 400 um: 40 fF.
* V1 and VH are counted in wl_int_a and wl_th; int_b adds their branches into its array: 10 fF each.
.subckt wl_int_b VSS X2 OUT V1 VH
xx2 X2 VSS cparasitic c=10f
xo  OUT VSS cparasitic c=40f
xv1 V1 VSS cparasitic c=10f
xvh VH VSS cparasitic c=10f
.ends wl_int_b
