* int_b as xschem netlisted it from the schematic that scripts/draw_sc.py typed out, before the cell was
* drawn; tests/test_generated.py holds the drawn cell to it. A deliberate change of a device is made here too.
**.subckt int_b VDD VSS VH V1 OUT X2 VCM VRX VRY1 VRY2 IB P1 P1B P1A P1AB P2 P2B P2A P2AB PRST PRSTB
*.iopin VDD
*.iopin VSS
*.ipin VH
*.ipin V1
*.opin OUT
*.iopin X2
*.ipin VCM
*.ipin VRX
*.ipin VRY1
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
xbuf VDD VSS X2 OUT IB ugb_bufb
XCI2 X2 VCM cap_cmim w=12.9e-6 l=12.9e-6 m=4
XCI2f X2 VCM cap_cmim w=12.9e-6 l=6.99e-6 m=1
XCC X2 VH cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCCf X2 VH cap_cmim w=12.9e-6 l=5.64e-6 m=1
XCE1 CE1_T CE1_B cap_cmim w=12.9e-6 l=12.9e-6 m=4
XCE1f CE1_T CE1_B cap_cmim w=12.9e-6 l=4.8e-6 m=1
XCE2 CE2_T OUT cap_cmim w=12.9e-6 l=12.9e-6 m=4
XCE2f CE2_T OUT cap_cmim w=12.9e-6 l=11.36e-6 m=1
XCD CD_T CD_B cap_cmim w=12.9e-6 l=12.9e-6 m=2
XCDf CD_T CD_B cap_cmim w=12.9e-6 l=11.74e-6 m=1
XMN_e1_v1 V1 P2 CE1_T VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
XMP_e1_v1 V1 P2B CE1_T VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
XMN_e1_vcm CE1_B P2A VRY1 VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
XMP_e1_vcm CE1_B P2AB VRY1 VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
XMN_e1_x CE1_T P1A X2 VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
XMP_e1_x CE1_T P1AB X2 VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
XMN_e1_y CE1_B P1 OUT VSS sg13_hv_nmos w=24u l=0.45u ng=3 m=1
XMP_e1_y CE1_B P1B OUT VDD sg13_hv_pmos w=48u l=0.45u ng=6 m=1
XMN_e2_vcm CE2_T P2A VRX VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
XMP_e2_vcm CE2_T P2AB VRX VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
XMN_e2_x CE2_T P1A X2 VSS sg13_hv_nmos w=30u l=0.45u ng=1 m=1
XMP_e2_x CE2_T P1AB X2 VDD sg13_hv_pmos w=40u l=0.45u ng=1 m=1
XMN_d_vh VH P2 CD_T VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
XMP_d_vh VH P2B CD_T VDD sg13_hv_pmos w=16u l=0.45u ng=1 m=1
XMN_d_vcm CD_B P2A VRY2 VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
XMP_d_vcm CD_B P2AB VRY2 VDD sg13_hv_pmos w=16u l=0.45u ng=1 m=1
XMN_d_x CD_T P1A X2 VSS sg13_hv_nmos w=12u l=0.45u ng=1 m=1
XMP_d_x CD_T P1AB X2 VDD sg13_hv_pmos w=16u l=0.45u ng=1 m=1
XMN_d_y CD_B P1 OUT VSS sg13_hv_nmos w=24u l=0.45u ng=3 m=1
XMP_d_y CD_B P1B OUT VDD sg13_hv_pmos w=48u l=0.45u ng=6 m=1
XMN_pre X2 PRST VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMP_pre X2 PRSTB VCM VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
**.ends
