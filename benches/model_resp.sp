* model: the whole filter's impulse response on transistors, for the model's comparison at fs/10
* benches/model.py writes the title and the corner's header and netlist ahead of this text, and
* gives each .include its path from benches/. The deck follows benches/resp.sp at 50 MS/s on the
* analog core, clocked by bench sources at its level shifters (core_env.spice): a 0.4 V
* differential pulse over exactly one sample instant, its edges half way between two, and the
* output taken at CKOUT's falls over 24 samples after it.
.include ../spice/cunbiq_core.spice
.param trel = {spd > 0.5 ? 160n : 80n}
.param timp = {trel + 6*ts + tclk/4 + 0.5*ts + 1n}
.param nimp = 24
.param tend = {timp + (nimp + 3)*ts}
.include core_env.spice
vrun cks_run 0 1
vinp inp_s cmi pwl(0 0 {timp} 0 {timp+100p} 0.2 {timp+ts} 0.2 {timp+ts+100p} 0)
vinn inn_s cmi pwl(0 0 {timp} 0 {timp+100p} -0.2 {timp+ts} -0.2 {timp+ts+100p} 0)
rinp inp_s inp 50
rinn inn_s inn 50
.tran 1n {tend}
.control
save v(inp) v(inn) v(inp_s) v(inn_s) v(outp) v(outn) v(ckout)
run
write model_resp.raw v(inp) v(inn) v(inp_s) v(inn_s) v(outp) v(outn) v(ckout)
.endc
.end
