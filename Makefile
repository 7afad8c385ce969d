# cunbiq: build and run. `make test` is the test command that CI calls (.ci/run).
SHELL      := /bin/bash
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
SCH        := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
SPD        ?= 0

.PHONY: all build netlists typ test pytest signoff schematics
all: build

# Everything the benches simulate, built from source: the leaf cells' netlists, the logic, and
# int_a's drawing with its extracted netlist.
build: netlists clkctl layout-files

# Leaf cells: xschem schematics netlisted for ngspice (build/ is never committed).
netlists: $(NETLISTS)
# Every netlist depends on every schematic: xschem writes a child cell (ugb_buf in int_a) into its
# parent's netlist too, so a parent is rebuilt when a child changes.
build/xschem/%.spice: xschem/%.sch $(SCH) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# The schematics drawn by scripts (each .sch says which): redraw them from their tables.
schematics:
	@test ! -f scripts/draw_buf.py || $(PYTHON) scripts/draw_buf.py
	@test ! -f scripts/draw_clk.py || $(PYTHON) scripts/draw_clk.py

# The whole filter at typical: gain at 1 MHz, gain at fs/10, -3 dB frequency (resp) and THD for a
# 1 Vpp differential sine (thd), from the transistors, at SPD=0 (50 MS/s) or SPD=1 (12.5 MS/s).
# signoff sim's own exit status also reports the rows it judges at these conditions (power_12 is a
# 12.5 MS/s row, so SPD=0 "misses" it), so the summary is the check: it fails if a figure is missing.
# resp and thd run side by side, each in its own folder, so the target takes the time of the longer.
typ: build
	signoff sim signoff/cunbiq.toml resp --corner tt --at spd=$(SPD) --at fclk=100e6 --out build/typ/resp > build/typ_resp.log 2>&1 & \
	signoff sim signoff/cunbiq.toml thd --corner tt --at spd=$(SPD) --at fclk=100e6 --out build/typ/thd > build/typ_thd.log 2>&1 & \
	wait
	@$(PYTHON) scripts/typ_summary.py $(SPD) build/typ_resp.log build/typ_thd.log signoff/cunbiq.toml

pytest:
	$(PYTHON) -m pytest

# The test command: the project's own tests, then the sign-off, whole, on each configuration.
signoff: build
	@set -e; for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; done

test: pytest extract-iso signoff

# Block fragments (clkctl synthesis and others) live in mk/.
-include mk/*.mk
