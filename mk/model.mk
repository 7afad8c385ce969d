# model: the real-number model of the whole filter in Icarus Verilog. Included by the top Makefile.
#   make model         the 4096-point spectrum and the magnitude sweep at both speeds, with the
#                      parameters of MODEL_PARAMS (doc/results/model.md, doc/model_*.png)
#   make model-params  the model bench at tt, after make build (block benches, then the model
#                      against the transistors), whose parameters become MODEL_PARAMS

MODEL_PARAMS ?= model/tt.params
MODEL_RUN    := build/signoff/cunbiq.sim.model

.PHONY: model model-params

model:
	@mkdir -p build/model doc/results
	$(PYTHON) -m cunbiq.model_report --params $(MODEL_PARAMS) --work build/model/report \
	  --out doc/results/model.md --png-dir doc --command "make model"

# signoff sim's exit status also judges the row at this corner, so the copy is the check: it fails
# unless the bench wrote exactly one parameter file (signoff empties its folder before each run).
model-params:
	@mkdir -p build/model
	signoff sim signoff/cunbiq.toml model --corner tt > build/model/params_tt.log 2>&1 || true
	@found=$$(find $(MODEL_RUN) -name model.params 2>/dev/null); \
	  test $$(echo "$$found" | grep -c .) -eq 1 || { echo "model-params: no single parameter file from the bench; see build/model/params_tt.log" >&2; exit 1; }; \
	  cp $$found $(MODEL_PARAMS) && echo "model-params: $$found -> $(MODEL_PARAMS)"
