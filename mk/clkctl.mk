# clkctl: synthesis of rtl/clkctl.sv to the kit's standard cells and its SPICE netlist. Included by
# the top Makefile (PDK_ROOT, PYTHON come from there).

CLKCTL_STD  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CLKCTL_LIB  := $(CLKCTL_STD)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CLKCTL_CSP  := $(CLKCTL_STD)/spice/sg13g2_stdcell.spice
CLKCTL_CV   := $(CLKCTL_STD)/verilog/sg13g2_stdcell.v $(CLKCTL_STD)/verilog/sg13g2_udp.v
CLKCTL_OUT  := build/clkctl
CLKCTL_PORTS := DVDD VSS CLK RST_N SPD CKS CKS_N SPDB SPDB_N PRST PRST_N
CLKCTL_PAIRS := CKS:CKS_N SPDB:SPDB_N PRST:PRST_N
CLKCTL_MAXFF := 12

# The output registers (and their complements) map onto sg13g2_dfrbp_1 so that each pair comes
# from one flip-flop's Q and Q_N; the other registers take the smaller dfrbpq_1 (Q only).
# opt_merge -share_all folds each complement register into its partner: after dfflibmap both
# hold the same D. hilomap gives any constant a tie cell.
CLKCTL_OUTREGS := w:CKS w:CKS_N w:SPDB w:SPDB_N w:PRST w:PRST_N %u %u %u %u %u %ci2 t:\$$_DFF* %i
define CLKCTL_YOSYS
read_liberty -lib $(CLKCTL_LIB); \
read_slang rtl/clkctl.sv; \
synth -top clkctl -flatten -noabc; \
dfflibmap -dont_use sg13g2_dfrbpq* -liberty $(CLKCTL_LIB) $(CLKCTL_OUTREGS); \
dfflibmap -liberty $(CLKCTL_LIB); \
opt; opt_merge -share_all; opt_clean; \
abc -liberty $(CLKCTL_LIB); opt_clean; \
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
check -assert; \
tee -o $(CLKCTL_OUT)/stat.txt stat -liberty $(CLKCTL_LIB); \
write_verilog -noattr -noexpr $(CLKCTL_OUT)/clkctl.v
endef

.PHONY: clkctl clkctl-tb
clkctl: $(CLKCTL_OUT)/clkctl.v $(CLKCTL_OUT)/clkctl.spice

$(CLKCTL_OUT)/clkctl.v: rtl/clkctl.sv mk/clkctl.mk
	@mkdir -p $(CLKCTL_OUT)
	@test -f $(CLKCTL_LIB) || { echo "clkctl: no Liberty file $(CLKCTL_LIB)" >&2; exit 1; }
	@# abc needs TMPDIR under /tmp; Yosys keeps a Liberty cache in TMPDIR, so a private one is removed.
	t=$$(mktemp -d /tmp/clkctl-yosys.XXXXXX) && { TMPDIR=$$t yosys -q -l $(CLKCTL_OUT)/yosys.log \
	  -p "$(CLKCTL_YOSYS)"; rc=$$?; rm -rf $$t; exit $$rc; }
	@n=$$(grep -cE '^\s*sg13g2_dfrbpq?_[0-9]+ ' $@); echo "clkctl: $$n flip-flops (budget $(CLKCTL_MAXFF))"; \
	  test $$n -le $(CLKCTL_MAXFF) || { echo "clkctl: more than $(CLKCTL_MAXFF) flip-flops" >&2; rm -f $@; exit 1; }

$(CLKCTL_OUT)/clkctl.spice: $(CLKCTL_OUT)/clkctl.v scripts/clkctl_spice.py
	$(PYTHON) scripts/clkctl_spice.py --top clkctl --cells $(CLKCTL_CSP) --liberty $(CLKCTL_LIB) \
	  --ports "$(CLKCTL_PORTS)" --power VDD=DVDD,VSS=VSS --pairs "$(CLKCTL_PAIRS)" \
	  -o $@ $<

# The Icarus testbench and reset test (mk/logic.mk)
clkctl-tb: logic
