"""resp's post script: the impulse response sampled at CKOUT, and the filter's figures from it."""

import numpy as np
from post_common import env, load, measure, rawfile, run, sampled


def main():
    table = load("resp.raw")
    t = rawfile.vector(table, "time")
    edges, s = sampled(table, "outp-outn", "inp-inn")
    fs = float(env("fclk")) / (8 if float(env("spd")) > 0.5 else 2)
    u = s["inp-inn"]
    amp = np.max(np.abs(u))
    hit = np.where(np.abs(u) > amp / 2)[0]
    if amp < 0.1 or len(hit) != 1:
        raise measure.MeasureError(f"the input pulse spans {len(hit)} sample instants, not one")
    k = hit[0]
    # the pulse's edges must be far from every sample instant: at least a quarter period
    vin = rawfile.vector(table, "inp") - rawfile.vector(table, "inn")
    moving = t[np.where(np.abs(np.diff(vin)) > 1e-3)[0]]
    if len(moving) and np.min(np.abs(moving[:, None] - edges[None, :])) < 0.2 / fs:
        raise measure.MeasureError("the input pulse moves within 0.2 T of a sample instant")
    if k < 3:
        raise measure.MeasureError("fewer than three samples before the impulse for the baseline")
    base = np.mean(s["outp-outn"][k - 3:k])
    h = (s["outp-outn"][k:k + 40] - base) / u[k]
    if len(h) < 40:
        raise measure.MeasureError(f"only {len(h)} samples after the impulse, not 40")
    fig = measure.response_figures(h, fs)
    fig["offset_mv"] = base * 1e3
    return fig


run(main)
