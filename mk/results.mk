# Long runs outside CI, whose summaries are committed under doc/results/. Included by the top
# Makefile (PYTHON comes from there). Each target fails when a run broke or printed no figure; a
# row that is missed is recorded in its summary.

RESULTS_JOBS ?= 2
RESULTS_DIR  := build/results
# the commit that the runs are made on, kept beside signoff's folders (which it empties)
RESULTS_COMMIT = git describe --always --dirty > $(RESULTS_DIR)/$(1).commit 2>/dev/null \
                 || echo "unknown (not a git work tree)" > $(RESULTS_DIR)/$(1).commit

CROSSINGS_CFG := signoff/crossings/crossings.toml
CORNERS_CMD   := signoff sim signoff/cunbiq.toml resp thd --corner tt,ss_hot,ss_cold,ff_cold --at spd=0 \
                 --at fclk=100e6 -j $(RESULTS_JOBS) --out $(RESULTS_DIR)/corners
MC_CMD        := signoff sim signoff/cunbiq.toml resp thd --corner tt --at spd=0 --at fclk=100e6 \
                 --samples 30 -j $(RESULTS_JOBS) --out $(RESULTS_DIR)/mc

.PHONY: crossings corners mc

# Each block's shortest bench at the crossings of process, supply, temperature and passives
crossings: build
	@mkdir -p $(RESULTS_DIR)
	@$(call RESULTS_COMMIT,crossings)
	signoff run $(CROSSINGS_CFG) -j $(RESULTS_JOBS) > $(RESULTS_DIR)/crossings.log 2>&1 || true
	@tail -1 $(RESULTS_DIR)/crossings.log
	$(PYTHON) scripts/results.py crossings --config $(CROSSINGS_CFG) --out build/signoff/crossings \
	  --log $(RESULTS_DIR)/crossings.log --commit $(RESULTS_DIR)/crossings.commit --write doc/results/crossings.md

# A signoff sim run ($(2)) and its summary, kind $(1), under doc/results/$(1).md
define RESULTS_SIM
	@mkdir -p $(RESULTS_DIR)
	@$(call RESULTS_COMMIT,$(1))
	$(2) > $(RESULTS_DIR)/$(1).log 2>&1 || true
	$(PYTHON) scripts/results.py $(1) --out $(RESULTS_DIR)/$(1) --command "$(2)" \
	  --commit $(RESULTS_DIR)/$(1).commit --write doc/results/$(1).md
endef

# The four figures of `make typ` at tt, ss_hot, ss_cold and ff_cold, SPD=0
corners: build
	$(call RESULTS_SIM,corners,$(CORNERS_CMD))

# The same figures over 30 fixed-seed mismatch samples at tt, SPD=0
mc: build
	$(call RESULTS_SIM,mc,$(MC_CMD))
