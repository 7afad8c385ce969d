* Estimated wire loads of ncgen's phase lines, until it is drawn: each phase runs along the switch
* rows of th, int_a and int_b, about 400 um of Metal2: 40 fF each.
.subckt wl_ncgen VSS P1 P1B P1A P1AB P2 P2B P2A P2AB
x1  P1   VSS cparasitic c=40f
x2  P1B  VSS cparasitic c=40f
x3  P1A  VSS cparasitic c=40f
x4  P1AB VSS cparasitic c=40f
x5  P2   VSS cparasitic c=40f
x6  P2B  VSS cparasitic c=40f
x7  P2A  VSS cparasitic c=40f
x8  P2AB VSS cparasitic c=40f
.ends wl_ncgen
