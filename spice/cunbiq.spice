* cunbiq: the whole filter (hand-written SPICE, the top level)
* clkctl is the Yosys netlist of rtl/clkctl.sv on the kit's standard cells (build/clkctl/clkctl.spice).
.include cunbiq_core.spice
.include ../build/clkctl/clkctl.spice

.subckt cunbiq AVDD DVDD VSS INP INN OUTP OUTN VCM IREF CLK SPD RST_N CKOUT
xlogic DVDD VSS CLK RST_N SPD CKS CKS_N SPDB SPDB_N PRST PRST_N clkctl
xcore  AVDD DVDD VSS INP INN OUTP OUTN VCM IREF CKS CKS_N SPDB SPDB_N PRST PRST_N CKOUT cunbiq_core
.ends cunbiq
