* Estimated wire loads of int_a, until it is drawn. X1 is kept short and shielded (it is the
* floating integrating node: every fF here is a stray of eq. 4.2 in "High-Speed Switched-Capacitor
* Filters Based On Unity-Gain Buffers", ch. 4): 8 fF. V1: the buffer output to Ca, Cb and to Ce1 in
* int_b, about 250 um: 25 fF. The plate nodes inside the cell are not reached from here; their
* switch junctions are in the MOS models.
.subckt wl_int_a VSS X1 V1
xx1 X1 VSS cparasitic c=8f
xv1 V1 VSS cparasitic c=25f
.ends wl_int_a
