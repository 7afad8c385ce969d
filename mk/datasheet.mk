# doc/datasheet.md and its plots (doc/datasheet_*.png) from recorded runs only: the last whole
# `signoff run` of each configuration and the pages of doc/results/. Included by the top Makefile.
# It simulates nothing and fails when a record that it needs is missing.

DATASHEET_RUN   ?= build/signoff/cunbiq
DATASHEET_INT_A ?= build/signoff/int_a

.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --int-a $(DATASHEET_INT_A) --write doc/datasheet.md
