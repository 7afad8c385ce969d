# clkctl's Icarus testbench and reset test, and the stock OpenROAD flow on clkctl. Both are the
# command benches logic and flow of signoff/cunbiq.toml.

.PHONY: logic flow

logic: $(CLKCTL_OUT)/clkctl.v
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py
