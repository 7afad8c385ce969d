* cell, extracted by Magic
* This copy: one area reads "three", which the script must refuse.
* Written for tests/test_extracted_netlist.py: a follower cell as `signoff extract` writes it, with
* one NMOS in two fingers (the second with drain and source exchanged and unequal areas), one PMOS
* finger, a MIM capacitor and a wiring capacitance.
.subckt cell VDD VSS IN OUT
X0 VDD IN xbuf_ns xbuf_ns sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.75u pre_layout=0
X1 xbuf_ns IN VDD xbuf_ns sg13_hv_nmos ad=three pd=7u as=5p ps=9u w=5u l=0.75u pre_layout=0
X2 VSS xbuf_ns OUT OUT sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u
+ w=5u l=0.6u pre_layout=0
X3 OUT VSS cap_cmim w=3u l=3u
Cw0 xbuf_ns VSS 2.5e-15
.ends cell
