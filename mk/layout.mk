# int_a drawn in Magic Tcl (layout/), checked, extracted and resimulated. Included by the top Makefile.
#   make layout-files   draw build/layout/int_a.gds and write the netlist that signoff simulates,
#                       build/layout/int_a_extracted.spice (Magic's extraction, isolbox added)
#   make layout         the same, then `signoff run signoff/int_a.toml`: DRC, LVS, extraction and
#                       int_a's settling bench on the extracted netlist at every corner, and
#                       its summary doc/results/layout.md (scripts/layout_results.py)
#   make layout-png     doc/int_a_layout.png from the drawing (scripts/layout_png.py, KLayout)
# signoff's own LVS of int_a stops at the isolbox (signoff/pending, int_a:lvs:int_a); the match that
# stands in is `signoff extract` of the same drawing against the schematic without it, which
# compares wiring, device kinds and sizes.

MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TCL  := $(wildcard layout/*.tcl)
PYTHON_EXE  ?= python3

.PHONY: layout layout-files layout-png
layout-files: build/layout/int_a_extracted.spice

build/layout/int_a.gds: $(LAYOUT_TCL)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/int_a.tcl > magic.log 2>&1 < /dev/null
	@if grep -n -i -E '^error|error parsing|invalid command|can.t read' build/layout/magic.log; then \
	  echo "layout: Magic reported errors (build/layout/magic.log)" >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "layout: Magic wrote no $@ (build/layout/magic.log)" >&2; exit 1; }

build/layout/int_a_mos.spice: build/xschem/int_a.spice
	@mkdir -p build/layout
	grep -v -i -E '^X\S*\s.*\bisolbox\b' $< > $@

build/layout/int_a_extracted.spice: build/layout/int_a.gds build/layout/int_a_mos.spice scripts/extracted_netlist.py
	rm -rf build/layout/magic
	signoff extract layout/int_a_magic.toml int_a --to build/layout/magic | tee build/layout/extract.log
	@grep -q '^wrote build/layout/magic/int_a.spice' build/layout/extract.log
	$(PYTHON) scripts/extracted_netlist.py build/layout/magic/int_a.spice build/xschem/int_a.spice $@

# The run's summary goes to doc/results/layout.md whatever its verdict, and the target keeps the
# run's exit status.
layout: layout-files
	@mkdir -p build/results
	@git describe --always --dirty > build/results/layout.commit 2>/dev/null \
	  || echo "unknown (not a git work tree)" > build/results/layout.commit
	signoff run signoff/int_a.toml 2>&1 | tee build/results/layout.log; status=$${PIPESTATUS[0]}; \
	  $(PYTHON) scripts/layout_results.py --out build/signoff/int_a --log build/results/layout.log \
	    --commit build/results/layout.commit --write doc/results/layout.md && exit $$status

layout-png: build/layout/int_a.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/int_a.gds doc/int_a_layout.png
