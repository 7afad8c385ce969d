* int_a as xschem netlisted it from the schematic that scripts/draw_sc.py typed out, before the cell was
* drawn; tests/test_generated.py holds the drawn cell to it. A deliberate change of a device is made here too.
**.subckt int_a VDD VSS VH OUT V1 X1 VCM VRX VRY2 IB P1 P1B P1A P1AB P2 P2B P2A P2AB PRST PRSTB
*.iopin VDD
*.iopin VSS
*.ipin VH
*.ipin OUT
*.opin V1
*.iopin X1
*.ipin VCM
*.ipin VRX
*.ipin VRY2
*.ipin IB
*.ipin P1
*.ipin P1B
*.ipin P1A
*.ipin P1AB
*.ipin P2
*.ipin P2B
*.ipin P2A
*.ipin P2AB
*.ipin PRST
*.ipin PRSTB
xbuf VDD VSS X1 V1 IB ugb_buf
XCI1 X1 VCM cap_cmim w=12.9e-6 l=12.9e-6 m=3
XCI1f X1 VCM cap_cmim w=12.9e-6 l=8.61e-6 m=1
XCA CA_T CA_B cap_cmim w=12.9e-6 l=12.9e-6 m=2
XCAf CA_T CA_B cap_cmim w=12.9e-6 l=6.50e-6 m=1
XCB CB_T CB_B cap_cmim w=12.9e-6 l=12.9e-6 m=2
XCBf CB_T CB_B cap_cmim w=12.9e-6 l=2.64e-6 m=1
XMN_ca_vh VH P2 CA_T VSS sg13_hv_nmos w=12u l=0.45u ng=2 m=1
XMP_ca_vh VH P2B CA_T VDD sg13_hv_pmos w=16u l=0.45u ng=2 m=1
XMN_ca_vcm CA_B P2A VRY2 VSS sg13_hv_nmos w=12u l=0.45u ng=2 m=1
XMP_ca_vcm CA_B P2AB VRY2 VDD sg13_hv_pmos w=16u l=0.45u ng=2 m=1
XMN_ca_x CA_T P1A X1 VSS sg13_hv_nmos w=12u l=0.45u ng=6 m=1
XMP_ca_x CA_T P1AB X1 VDD sg13_hv_pmos w=48u l=0.45u ng=6 m=1
XMN_ca_y CA_B P1 V1 VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMP_ca_y CA_B P1B V1 VDD sg13_hv_pmos w=64u l=0.45u ng=8 m=1
XMN_cb_out CB_B P2 OUT VSS sg13_hv_nmos w=12u l=0.45u ng=2 m=1
XMP_cb_out CB_B P2B OUT VDD sg13_hv_pmos w=16u l=0.45u ng=2 m=1
XMN_cb_vcm CB_T P2A VRX VSS sg13_hv_nmos w=12u l=0.45u ng=2 m=1
XMP_cb_vcm CB_T P2AB VRX VDD sg13_hv_pmos w=16u l=0.45u ng=2 m=1
XMN_cb_x CB_T P1A X1 VSS sg13_hv_nmos w=12u l=0.45u ng=6 m=1
XMP_cb_x CB_T P1AB X1 VDD sg13_hv_pmos w=48u l=0.45u ng=6 m=1
XMN_cb_y CB_B P1 V1 VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMP_cb_y CB_B P1B V1 VDD sg13_hv_pmos w=64u l=0.45u ng=8 m=1
XMN_pre X1 PRST VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMP_pre X1 PRSTB VCM VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
**.ends
