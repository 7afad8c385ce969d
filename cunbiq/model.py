"""The real-number model (model/cunbiq_model.sv): its parameter file, and runs in Icarus Verilog."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import charge, measure

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = [PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" / name
               for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]

# Voltages from VCM in V, capacitors and strays in units of Cu, times in ns. k3 is each buffer's
# cubic term (V/V^3), cp_* the stray of each switched capacitor's X-side plate, tau*_q_ns the
# settling constants at quarter bias (SPDB high), p1_extra_ns what the clock generator adds to
# CKS's low half to give the settling window, hold_* the factor by which the switches' charge
# steps the held Vh, X1 and X2 as p1 ends.
PARAMETERS = ("vcm", "ca", "cb", "cc", "cd", "ce1", "ce2", "ci1", "ci2",
              "a_th", "a1", "a2", "vos_th", "vos1", "vos2", "k3_th", "k3_1", "k3_2",
              "stray1", "stray2", "cp_ca", "cp_cb", "cp_cd", "cp_ce1", "cp_ce2",
              "tau1_ns", "tau2_ns", "tau1_q_ns", "tau2_q_ns", "p1_extra_ns",
              "hold_th", "hold1", "hold2")


class ModelError(RuntimeError):
    pass


def ideal(caps=None):
    """Unit gains, no offset, no strays, full settling; the matched capacitors unless caps are given."""
    params = dict.fromkeys(PARAMETERS, 0.0)
    params.update(vcm=1.8, a_th=1.0, a1=1.0, a2=1.0, hold_th=1.0, hold1=1.0, hold2=1.0)
    params.update(caps if caps is not None else charge.matched_capacitors())
    return {k: float(v) for k, v in params.items()}


def write_parameters(path, params, comment=None):
    missing = set(PARAMETERS) - set(params)
    unknown = set(params) - set(PARAMETERS)
    if missing or unknown:
        raise ModelError(f"model parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
    bad = [name for name in PARAMETERS if not math.isfinite(float(params[name]))]
    if bad:
        raise ModelError(f"model parameters not finite: {bad}")
    head = f"# {comment}\n" if comment else ""
    Path(path).write_text(head + "".join(f"{name} {float(params[name]):.12g}\n" for name in PARAMETERS))


def read_parameters(path):
    """A parameter file as write_parameters writes it (and as the model reads it)."""
    params = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read the parameter file {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in params:
            raise ModelError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    missing = set(PARAMETERS) - set(params)
    if missing:
        raise ModelError(f"{path}: missing {sorted(missing)}")
    return params


def compile_model(folder, gates=False):
    """The model and its testbench compiled by Icarus, with clkctl as RTL or as its Yosys netlist."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    if gates:
        logic = [ROOT / "build/clkctl/clkctl.v"] + CELL_MODELS
    else:
        logic = [ROOT / "rtl/clkctl.sv"]
    sources = [ROOT / "tb/model_tb.sv", ROOT / "model/cunbiq_model.sv"] + logic
    for source in sources:
        if not source.is_file():
            raise ModelError(f"no such file: {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / ("model_gates.vvp" if gates else "model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def simulate(vvp, params, vin, folder, spd=0, tag="run"):
    """(times in ns, input, output) of the model at each CKOUT fall, one row per input sample.
    Input and output are differential, in V; input sample k is applied as p1 number k begins and
    taken by the track-and-hold at its end, where row k is read."""
    folder = Path(folder)
    vin = np.asarray(vin, float)
    if vin.ndim != 1 or len(vin) == 0 or not np.all(np.isfinite(vin)):
        raise ModelError("the model's input must be a non-empty sequence of finite samples")
    paths = {name: folder / f"{tag}.{name}" for name in ("params", "in", "out", "log")}
    write_parameters(paths["params"], params)
    np.savetxt(paths["in"], vin, fmt="%.15e")
    paths["out"].unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={paths['params']}", f"+model_input={paths['in']}",
                           f"+model_output={paths['out']}", f"+spd={int(spd)}"],
                          capture_output=True, text=True)
    paths["log"].write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model's run failed; see {paths['log']}")
    try:
        rows = np.loadtxt(paths["out"], ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"the model's output {paths['out']} can't be read: {error}") from None
    if rows.shape != (len(vin), 3) or not np.all(np.isfinite(rows)):
        raise ModelError(f"the model wrote {rows.shape[0]} rows for {len(vin)} samples")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def impulse_response(vvp, params, folder, spd=0, amplitude=0.4, lead=8, n=40, tag="impulse"):
    """Differential impulse response per volt, from a pulse of `amplitude` one sample long after
    `lead` samples at rest (the presets hold through the first of them)."""
    vin = np.zeros(lead + n)
    vin[lead] = amplitude
    _, _, out = simulate(vvp, params, vin, folder, spd, tag)
    return (out[lead:] - np.mean(out[lead - 3:lead])) / amplitude


def magnitude_db(h, f_rel):
    """|H| in dB at f/fs from an impulse response."""
    return 20 * np.log10(np.abs(measure.spectrum(h, f_rel)))


def reference(params, vin, t_p1_ns, preset=2):
    """The model's equations in Python, for its tests: differential output samples for
    differential input samples, from rest, with a settling window of t_p1_ns in every p1 and X1,
    X2 held at VCM in the first `preset` transfers."""
    p = params
    buffer = lambda x, a, k3, vos: a * x + k3 * x ** 3 + vos

    def transfer(q, cx, csum, cp, a, k3, vos, y_old, tau):
        x0 = (q + csum * y_old) / (cx + cp + csum)
        x = x0
        for _ in range(20):
            f = (cx + cp) * x + csum * (x - buffer(x, a, k3, vos)) - q
            x -= f / (cx + cp + csum * (1 - a - 3 * k3 * x * x))
        return x if tau <= 0 else x + (x0 - x) * math.exp(-t_p1_ns / tau)

    halves = []
    for sign in (1, -1):
        x1 = x2 = 0.0
        v1, y = buffer(0, p["a1"], p["k3_1"], p["vos1"]), buffer(0, p["a2"], p["k3_2"], p["vos2"])
        vh = buffer(0, p["a_th"], p["k3_th"], p["vos_th"])
        s_vh, s_v1, s_y = vh, v1, y
        ys = []
        for n, u in enumerate(vin):
            vh_track = buffer(sign * u / 2, p["a_th"], p["k3_th"], p["vos_th"])
            q1 = (p["ci1"] + p["stray1"]) * x1 + p["ca"] * s_vh - p["cb"] * s_y + p["cp_ca"] * s_vh
            q2 = ((p["ci2"] + p["cc"] + p["stray2"]) * x2 + p["ce1"] * s_v1 - p["ce2"] * s_y + p["cd"] * s_vh
                  + p["cp_ce1"] * s_v1 + p["cp_cd"] * s_vh + p["cc"] * (vh_track - vh))
            x1 = transfer(q1, p["ci1"] + p["stray1"], p["ca"] + p["cb"], p["cp_ca"] + p["cp_cb"],
                          p["a1"], p["k3_1"], p["vos1"], v1, p["tau1_ns"])
            x2 = transfer(q2, p["ci2"] + p["cc"] + p["stray2"], p["ce1"] + p["ce2"] + p["cd"],
                          p["cp_ce1"] + p["cp_ce2"] + p["cp_cd"], p["a2"], p["k3_2"], p["vos2"], y, p["tau2_ns"])
            if n < preset:
                x1 = x2 = 0.0
            ys.append(buffer(x2, p["a2"], p["k3_2"], p["vos2"]))
            x1, x2 = p["hold1"] * x1, p["hold2"] * x2
            v1, y = buffer(x1, p["a1"], p["k3_1"], p["vos1"]), buffer(x2, p["a2"], p["k3_2"], p["vos2"])
            vh = buffer(p["hold_th"] * sign * u / 2, p["a_th"], p["k3_th"], p["vos_th"])
            s_vh, s_v1, s_y = vh, v1, y
        halves.append(np.array(ys))
    return halves[0] - halves[1]


def printed_figures(text, names):
    """{name: value} of the lines 'name = value' in a log, each of `names` exactly once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in names:
            if name in found:
                raise measure.MeasureError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise measure.MeasureError(f"{name} reads {value!r}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise measure.MeasureError(f"no figure for {', '.join(missing)}")
    return found


def cubic_term(sin1_in, sin3_out):
    """k3 of y = a.x + k3.x^3 from the sine parts of the input's fundamental (its amplitude A) and
    of the output's third harmonic: x^3 holds -A^3/4 of sin(3wt)."""
    if not sin1_in > 0:
        raise measure.MeasureError(f"the input sine's amplitude reads {sin1_in}")
    return -4.0 * sin3_out / sin1_in ** 3


def settling_tau(t, v, t_step, t_final, low=0.3, high=0.003):
    """Time constant (s) of v's approach to its final value after a step at t_step: a straight line
    through log|error| over the part of the tail where the error lies between `low` and `high` of
    the whole step, the final value being v's mean from t_final to the end."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = v[(t > t_step - 0.5e-9) & (t < t_step)]
    after = v[t >= t_final]
    if len(before) < 2 or len(after) < 2:
        raise measure.MeasureError("the step or its final value lies outside the waveform")
    v0, vf = before.mean(), after.mean()
    step = vf - v0
    if abs(step) < 1e-3:
        raise measure.MeasureError(f"the step is only {step * 1e3:.3g} mV")
    error = np.abs(vf - v) / abs(step)
    settling = np.where((t > t_step) & (error <= low))[0]
    if not len(settling):
        raise measure.MeasureError(f"the error never falls to {low} of the step")
    start = settling[0]
    settled = np.where((np.arange(len(t)) > start) & ((error < high) | (t >= t_final)))[0]
    end = settled[0] if len(settled) else len(t)
    if end - start < 5:
        raise measure.MeasureError("too few points in the tail to fit a time constant")
    # A step that overshoots and comes back has no single time constant: its error keeps its sign
    # over the fitted span and, past it, stays within ten times the span's end.
    signed = (vf - v[start:end]) / step
    rebound = np.max(error[end:][t[end:] < t_final], initial=0.0)
    if np.any(signed < 0) or rebound > 10 * high:
        raise measure.MeasureError(f"the step overshoots: its error returns to {rebound * 100:.3g} % of the step")
    span = slice(start, end)
    slope = np.polyfit(t[span], np.log(np.maximum(error[span], 1e-12)), 1)[0]
    if not slope < 0:
        raise measure.MeasureError("the error does not decay")
    return -1.0 / slope


def loop_coefficients(y, regressors, first=3):
    """Least-squares coefficients of y[k] on the regressors (one column each) and a constant, over
    k >= first, with the largest residual as a fraction of y's spread."""
    y = np.asarray(y, float)
    columns = np.column_stack([np.asarray(r, float) for r in regressors] + [np.ones(len(y))])[first:]
    if len(columns) < 3 * columns.shape[1]:
        raise measure.MeasureError(f"{len(columns)} samples are too few for {columns.shape[1]} coefficients")
    coefficients, *_ = np.linalg.lstsq(columns, y[first:], rcond=None)
    residual = np.max(np.abs(columns @ coefficients - y[first:])) / np.ptp(y[first:])
    return coefficients[:-1], float(residual)


def hold_factor(before, after):
    """The factor from a node's values just before its switches open to those in the next phase
    (differential samples, so that the constant part of the charge step drops out)."""
    before, after = np.asarray(before, float), np.asarray(after, float)
    if len(before) < 4 or np.ptp(before) < 1e-3:
        raise measure.MeasureError("too few or too small samples to read a hold step")
    return float(np.polyfit(before, after, 1)[0])


def int_a_charge(v1, vh, out, a1, hold1, caps):
    """stray1, cp_ca and cp_cb (units of Cu) from int_a's output V1 at the end of each transfer,
    with VH and OUT as its capacitors sampled them in the p2 before (differential samples).
    The charge balance gives
    v1[k] = (cx.hold1.v1[k-1] + a1 (Ca + cp_ca) vh[k-1] - a1 Cb out[k-1]) / D,
    D = cx + (Ca + Cb)(1 - a1) + cp_ca + cp_cb and cx = Ci1 + stray1."""
    v1, vh, out = (np.asarray(v, float) for v in (v1, vh, out))
    (alpha, b, g), residual = loop_coefficients(v1, [np.r_[0, v1[:-1]], np.r_[0, vh[:-1]], np.r_[0, out[:-1]]])
    if not (g < 0 and 0 < alpha < 1 and b > 0):
        raise measure.MeasureError(f"int_a's charge coefficients {alpha:.4g}, {b:.4g}, {g:.4g} have the wrong signs")
    d = a1 * caps["cb"] / -g
    cx = alpha * d / hold1
    cp_ca = b * d / a1 - caps["ca"]
    cp_cb = d - cx - (caps["ca"] + caps["cb"]) * (1 - a1) - cp_ca
    return dict(stray1=cx - caps["ci1"], cp_ca=cp_ca, cp_cb=cp_cb), residual


def int_b_charge(y, v1, vh, a2, hold2, caps):
    """stray2, cp_ce1, cp_cd and cp_ce2 (units of Cu) from int_b's output at the end of each
    transfer, with V1 and VH as sampled in the p2 before and VH during the transfer itself
    (differential samples). The charge balance gives
    y[k] = ((cx - a2 Ce2) hold2 y[k-1] + a2 (Ce1 + cp_ce1) v1[k-1] + a2 (Cd + cp_cd - Cc) vh[k-1]
            + a2 Cc vh[k]) / D,
    D = cx + (Ce1 + Ce2 + Cd)(1 - a2) + cp_ce1 + cp_ce2 + cp_cd and cx = Ci2 + Cc + stray2."""
    y, v1, vh = (np.asarray(v, float) for v in (y, v1, vh))
    (alpha, b, c_before, c_now), residual = loop_coefficients(
        y, [np.r_[0, y[:-1]], np.r_[0, v1[:-1]], np.r_[0, vh[:-1]], vh])
    if not (c_now > 0 and b > 0):
        raise measure.MeasureError(f"int_b's charge coefficients {b:.4g} (V1), {c_now:.4g} (Cc) have the wrong signs")
    d = a2 * caps["cc"] / c_now
    cx = alpha * d / hold2 + a2 * caps["ce2"]
    cp_ce1 = b * d / a2 - caps["ce1"]
    cp_cd = c_before * d / a2 - caps["cd"] + caps["cc"]
    cp_ce2 = d - cx - (caps["ce1"] + caps["ce2"] + caps["cd"]) * (1 - a2) - cp_ce1 - cp_cd
    return dict(stray2=cx - caps["ci2"] - caps["cc"], cp_ce1=cp_ce1, cp_cd=cp_cd, cp_ce2=cp_ce2), residual


def parameters(blocks, charge_a, charge_b, taus, holds, caps, p1_extra_ns=0.7):
    """The model's parameters from the buffers' figures (as model_blocks.sp prints them; mV and
    V), the integrators' strays (int_a_charge, int_b_charge), the loops' time constants (s: tau1,
    tau2, tau1_q, tau2_q), the hold factors (hold_th, hold1, hold2) and the drawn capacitor units."""
    p = dict.fromkeys(PARAMETERS, 0.0)
    p.update({name: float(caps[name]) for name in ("ca", "cb", "cc", "cd", "ce1", "ce2", "ci1", "ci2")})
    p["vcm"] = 1.8
    for name, tag in (("th", "th"), ("1", "a"), ("2", "b")):
        p["a_th" if name == "th" else f"a{name}"] = blocks[f"gain_{tag}"]
        p[f"vos_{name}" if name == "th" else f"vos{name}"] = blocks[f"vos_{tag}_mv"] * 1e-3
        p[f"k3_{name}"] = cubic_term(blocks["sin1_in"], blocks[f"sin3_{tag}"])
    p.update(charge_a)
    p.update(charge_b)
    p.update(holds)
    p.update({f"{name}_ns": value * 1e9 for name, value in taus.items()}, p1_extra_ns=p1_extra_ns)
    return p
