* iso_nmos: the DR-4 extraction test cell's schematic, as xschem netlists the kit's symbols
* (sg13g2_pr/sg13_hv_nmos.sym, sg13g2_pr/isolbox.sym). Drawn by tests/extract/draw_iso_nmos.py.
.subckt iso_nmos D G S NW VSS
* a test size: w=4u in 2 fingers of 2u, l=0.45u (hv minimum); bulk on S (the isolated p-well)
XM1 D G S S sg13_hv_nmos w=4u l=0.45u ng=2 m=1
* isolbox as the PCell draws it (outer l=w=10u): isosub = S (p-well), nwell = NW (n-ring/nBuLay), sub! = VSS
XD1 S NW VSS isolbox l=10u w=10u
.ends
