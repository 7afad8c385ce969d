"""model: the real-number model with this corner's block parameters, against the transistors at fs/10."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from cunbiq import measure, model, rawfile  # noqa: E402
from cunbiq.capacitors import DRAWN  # noqa: E402

# what model_blocks.sp prints, each once
BLOCK_FIGURES = ("vos_th_mv", "vos_a_mv", "vos_b_mv", "gain_th", "gain_a", "gain_b", "cu_ff",
                 "cx1_p2_ff", "cx2_p2_ff", "cx1_p1_ff", "cx2_p1_ff", "sin1_in", "cos1_in",
                 "sin1_th", "sin3_th", "cos3_th", "sin1_a", "sin3_a", "cos3_a", "sin1_b", "sin3_b", "cos3_b")

INT_A = ("xia", "xap", "xan")      # int_a's instances in the decks
STEP_AT = 2e-9          # the charge pulse in model_blocks.sp
FINAL_FROM = {"model_step.raw": 26e-9, "model_step_q.raw": 56e-9}
SAMPLES = 24            # after the impulse, as model_resp.sp runs them
F_REL = 0.1

# model_loops.sp: its timing at 50 MS/s, and the stimuli's periods and levels
LOOP_TREL, LOOP_TS, LOOP_P1A_FALL, LOOP_CHANGE = 40e-9, 20e-9, 10e-9 + 2.76e-9, 1.3e-9
LOOP_PERIODS = 40
LOOP_LEVEL = 0.3        # V differential, uniform in +-LOOP_LEVEL
LOOP_SEED = 2026


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SystemExit(f"model: SIGNOFF_{name} is not set; run this through signoff")
    return value


def ngspice(folder, name, title, body, lead=""):
    """Run one deck (title, the corner's header and netlist, `lead`, then the body file) and
    return its log."""
    deck = folder / f"{name}.sp"
    text = re.sub(r"(?m)^\.include (\S+)$", lambda m: f'.include "{(ROOT / "benches" / m[1]).resolve()}"',
                  (ROOT / "benches" / body).read_text())
    # int_a's extracted netlist flattens its buffer, whose follower source is then xbuf_ns
    cells = Path(env("NETLIST")).read_text()
    int_a = re.search(r"(?ims)^\.subckt int_a .*?^\.ends", cells)
    if int_a is None:
        raise SystemExit("model: the netlist holds no int_a")
    if re.search(r"(?m)\bxbuf_ns\b", int_a[0]):
        for instance in INT_A:
            text = text.replace(f"{instance}.xbuf.ns", f"{instance}.xbuf_ns")
    deck.write_text(f"cunbiq model: {title}\n.include \"{env('HEADER')}\"\n.include \"{env('NETLIST')}\"\n{lead}{text}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|error:)|Timestep too small|aborted", text):
        raise SystemExit(f"model: ngspice failed on {name}; see {folder}/{name}.log")
    return text


def loop_taus(folder, raw):
    table = rawfile.read(folder / raw)
    t = rawfile.vector(table, "time")
    return [model.settling_tau(t, rawfile.vector(table, node), STEP_AT, FINAL_FROM[raw]) for node in ("v1", "out")]


def stimuli():
    """The three random differential level sequences of model_loops.sp, and their PWL sources."""
    rng = np.random.default_rng(LOOP_SEED)
    levels = {name: rng.uniform(-LOOP_LEVEL, LOOP_LEVEL, LOOP_PERIODS) for name in ("vh", "out", "v1")}
    lines = [f".param nper={LOOP_PERIODS}"]
    for name, values in levels.items():
        points, before = ["0 0"], 0.0
        for k, value in enumerate(values):
            t = LOOP_TREL + k * LOOP_TS + LOOP_CHANGE
            points.append(f"{t:.4e} {before:.6f} {t + 0.3e-9:.4e} {value:.6f}")
            before = value
        lines.append(f"vstim_{name} {name}_f 0 pwl({' '.join(points)})")
    return levels, "\n".join(lines) + "\n"


def integrator_charges(folder, levels, a1, a2, caps):
    """Each integrator's strays and the hold factors from the clocked run: V1, OUT and th's output
    read 0.3 ns before each fall of p1a (the end of the transfer, and of tracking) and 6 ns after it."""
    table = rawfile.read(folder / "model_loops.raw")
    t = rawfile.vector(table, "time")
    falls = measure.falling_edges(t, rawfile.vector(table, "p1a"), float(env("VDD")) / 2)
    due = LOOP_TREL + np.arange(LOOP_PERIODS - 1) * LOOP_TS + LOOP_P1A_FALL
    falls = falls[falls > LOOP_TREL]
    if len(falls) < len(due) or np.max(np.abs(falls[:len(due)] - due)) > 0.2e-9:
        raise measure.MeasureError("p1a does not fall where model_loops.sp times it")
    end, held = due - 0.3e-9, due + 6e-9
    wave = lambda a, b: rawfile.vector(table, a) - rawfile.vector(table, b)
    # The false operating point of the isolbox model puts a buffer's output some 0.6 V low. With
    # OUT held at VCM nothing steers int_a's common mode, which drifts by up to about 0.25 V with
    # the switches' constant charge at ss_hot, so the guard allows 0.4 V.
    common = measure.sample_at(t, (rawfile.vector(table, "v1ap") + rawfile.vector(table, "v1an")) / 2, end) - 1.8
    if np.max(np.abs(common)) > 0.4:
        raise measure.MeasureError(f"int_a's output common mode reaches {np.max(np.abs(common)) * 1e3:.0f} mV from VCM: "
                                   "a buffer is outside its biased state")
    samples = {name: (measure.sample_at(t, wave(p, n), end), measure.sample_at(t, wave(p, n), held))
               for name, p, n in (("v1", "v1ap", "v1an"), ("out", "obp", "obn"), ("th", "thp", "thn"))}
    free = slice(3, None)       # after the presets
    holds = {"hold1": model.hold_factor(samples["v1"][0][free], samples["v1"][1][free]),
             "hold2": model.hold_factor(samples["out"][0][free], samples["out"][1][free]),
             "hold_th": model.hold_factor(samples["th"][0][free], samples["th"][1][free])}
    n = len(end)
    charge_a, residual_a = model.int_a_charge(samples["v1"][0], levels["vh"][:n], levels["out"][:n], a1, holds["hold1"], caps)
    charge_b, residual_b = model.int_b_charge(samples["out"][0], levels["v1"][:n], levels["vh"][:n], a2, holds["hold2"], caps)
    for name, residual in (("int_a", residual_a), ("int_b", residual_b)):
        if residual > 0.01:
            raise measure.MeasureError(f"the charge balance misses {name}'s clocked run by {residual * 100:.2g} % of its swing")
    return charge_a, charge_b, holds, {"int_a_fit_residual": residual_a, "int_b_fit_residual": residual_b,
                                       "int_a_common_mv": float(np.mean(common)) * 1e3}


def transistor_response(folder):
    """The differential impulse response sampled at CKOUT's falls, as benches/post_resp.py takes it."""
    table = rawfile.read(folder / "model_resp.raw")
    t = rawfile.vector(table, "time")
    edges = measure.falling_edges(t, rawfile.vector(table, "ckout"), float(env("DVDD")) / 2)
    if len(edges) < 4:
        raise measure.MeasureError(f"CKOUT fell only {len(edges)} times: the clock did not run")
    u = measure.sample_at(t, rawfile.vector(table, "inp") - rawfile.vector(table, "inn"), edges)
    out = measure.sample_at(t, rawfile.vector(table, "outp") - rawfile.vector(table, "outn"), edges)
    amplitude = np.max(np.abs(u))
    hit = np.where(np.abs(u) > amplitude / 2)[0]
    if amplitude < 0.1 or len(hit) != 1 or hit[0] < 3:
        raise measure.MeasureError(f"the input pulse spans {len(hit)} sample instants, not one after three")
    k = hit[0]
    h = (out[k:k + SAMPLES] - np.mean(out[k - 3:k])) / u[k]
    if len(h) < SAMPLES:
        raise measure.MeasureError(f"only {len(h)} samples after the impulse, not {SAMPLES}")
    return h


def main():
    folder = Path(env("DIR"))
    if float(env("SPD")) > 0.5:
        raise SystemExit("model: the comparison is made at 50 MS/s (spd = 0)")

    # block figures
    caps = {k: v for k, v in DRAWN.items() if k != "ch"}
    series = lambda a, b: a * b / (a + b)
    loads = {"load_th": caps["ca"] + caps["cd"] + series(caps["cc"], caps["ci2"]),
             "load_a": series(caps["ca"] + caps["cb"], caps["ci1"]),
             "load_b": series(caps["ce1"] + caps["ce2"] + caps["cd"], caps["ci2"] + caps["cc"]) + 2.0}
    lead = "".join(f".param {name}={value:.4f}\n" for name, value in loads.items())
    text = ngspice(folder, "model_blocks", "block parameters", "model_blocks.sp", lead)
    blocks = model.printed_figures(text, BLOCK_FIGURES)
    tau1, tau2 = loop_taus(folder, "model_step.raw")
    tau1_q, tau2_q = loop_taus(folder, "model_step_q.raw")
    levels, lead = stimuli()
    ngspice(folder, "model_loops", "int_a and int_b clocked", "model_loops.sp", lead)
    charge_a, charge_b, holds, residuals = integrator_charges(folder, levels, blocks["gain_a"], blocks["gain_b"], caps)
    params = model.parameters(blocks, charge_a, charge_b, dict(tau1=tau1, tau2=tau2, tau1_q=tau1_q, tau2_q=tau2_q),
                              holds, caps)
    model.write_parameters(folder / "model.params", params,
                           f"benches/model.py at corner {env('CORNER')}, {env('VDD')} V, {env('TEMP')} C")

    # the model at this corner
    vvp = model.compile_model(folder / "icarus")
    h_model = model.impulse_response(vvp, params, folder / "icarus", spd=0, n=SAMPLES)

    # the transistors
    ngspice(folder, "model_resp", "whole-filter impulse response", "model_resp.sp")
    h_circuit = transistor_response(folder)

    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    for name, value in residuals.items():
        print(f"{name} = {value:.3g}")
    # the strays at X alone, from the AC current in p2, beside those that the clocked runs give
    print(f"stray1_ac = {blocks['cx1_p2_ff'] / blocks['cu_ff'] - caps['ci1']:.6g}")
    print(f"stray2_ac = {blocks['cx2_p2_ff'] / blocks['cu_ff'] - caps['ci2'] - caps['cc']:.6g}")
    for name in model.PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    model_db = float(model.magnitude_db(h_model, F_REL)[0])
    circuit_db = float(model.magnitude_db(h_circuit, F_REL)[0])
    print(f"model_dc_gain = {np.sum(h_model):.6g}")
    print(f"circuit_dc_gain = {np.sum(h_circuit):.6g}")
    print(f"model_fs10_db = {model_db:.6g}")
    print(f"circuit_fs10_db = {circuit_db:.6g}")
    print(f"fs10_err_db = {model_db - circuit_db:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, rawfile.RawError, model.ModelError) as error:
        print(f"Error: {error}")
        raise SystemExit(1)
