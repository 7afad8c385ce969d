# DR-4 test: an hv NMOS in an isolbox (tests/extract/), drawn with IHP's KLayout PCells and put
# through `signoff extract`. Included by the top Makefile (PDK_ROOT comes from there).
#   make extract-iso       draw build/extract/*.gds and extract iso_nmos and iso_nmos_mos
#   make extract-iso-drc   the kit's KLayout DRC on iso_nmos (one thread, no density)
#   make extract-iso-cap   the isolbox junction capacitance on S and NW, from the kit model (tt)
# signoff refuses iso_nmos (its schematic holds an isolbox), as tests/extract/README.md records; the
# target fails only if the same drawing without the isolbox element no longer extracts and matches.

ISO_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
ISO_GDS     := build/extract/iso_nmos.gds build/extract/iso_nmos_mos.gds

.PHONY: extract-iso extract-iso-drc
$(ISO_GDS) &: tests/extract/draw_iso_nmos.py
	KLAYOUT_PATH=$(ISO_KLAYOUT) klayout -zz -r tests/extract/draw_iso_nmos.py

extract-iso: $(ISO_GDS)
	@set -o pipefail; signoff extract tests/extract/iso.toml iso_nmos iso_nmos_mos | tee build/extract/extract.log || true
	@test -s build/extracted/iso_nmos_mos.spice && grep -q '^wrote build/extracted/iso_nmos_mos.spice' build/extract/extract.log

extract-iso-drc: build/extract/iso_nmos.gds
	rm -rf build/extract/drc
	python3 $(ISO_KLAYOUT)/tech/drc/run_drc.py --path=build/extract/iso_nmos.gds --topcell=iso_nmos \
	  --run_dir=build/extract/drc --mp=1 --no_density --run_mode=flat > build/extract/drc.log 2>&1 || true
	@grep -E 'error\(s\)' build/extract/drc.log | grep -v ' 0 error' || echo "drc: no violations"
	@grep -q 'No DRC violations' build/extract/drc.log

# The isolbox junctions' capacitance on S and NW (schematic, kit model): what Magic's netlist lacks.
.PHONY: extract-iso-cap
extract-iso-cap:
	signoff sim tests/extract/iso.toml isocap --corner tt --schematic
