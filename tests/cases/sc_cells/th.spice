* th as xschem netlisted it from the schematic that scripts/draw_sc.py typed out, before the cell was
* drawn; tests/test_generated.py holds the drawn cell to it. A deliberate change of a device is made here too.
**.subckt th VDD VSS IN VH IB P1A P1AB
*.iopin VDD
*.iopin VSS
*.ipin IN
*.opin VH
*.ipin IB
*.ipin P1A
*.ipin P1AB
XMN_th IN P1A CH VSS sg13_hv_nmos w=20u l=0.45u ng=1 m=1
XMP_th IN P1AB CH VDD sg13_hv_pmos w=28u l=0.45u ng=1 m=1
XCH CH VSS cap_cmim w=12.9e-6 l=12.9e-6 m=4
xbuf VDD VSS CH VH IB ugb_buf
**.ends
