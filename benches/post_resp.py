"""resp's post script: the impulse response sampled at CKOUT, and the filter's figures from it."""

import numpy as np
from post_common import env, load, measure, rawfile, run, sampled


def main():
    table = load("resp.raw")
    t = rawfile.vector(table, "time")
    edges, s = sampled(table, "outp-outn", "inp-inn", "outp", "outn", "vcm")
    fs = float(env("fclk")) / (8 if float(env("spd")) > 0.5 else 2)
    u = s["inp-inn"]
    amp = np.max(np.abs(u))
    hit = np.where(np.abs(u) > amp / 2)[0]
    if amp < 0.1 or len(hit) != 1:
        raise measure.MeasureError(f"the input pulse spans {len(hit)} sample instants, not one")
    k = hit[0]
    # the pulse's edges must stay clear of every sample instant (the deck puts them half way between
    # two): at least a tenth of a period, read at the bench's sources (before their 50 ohm, since
    # the pins also carry the track-and-hold's kickback)
    vin = rawfile.vector(table, "inp_s") - rawfile.vector(table, "inn_s")
    moving = t[np.where(np.abs(np.diff(vin)) > 1e-3)[0]]
    if len(moving) and np.min(np.abs(moving[:, None] - edges[None, :])) < 0.1 / fs:
        raise measure.MeasureError("the input pulse moves within 0.1 T of a sample instant")
    if k < 3:
        raise measure.MeasureError("fewer than three samples before the impulse for the baseline")
    n = 28       # nimp, as benches/resp.sp runs them
    before = slice(k - 3, k)
    base = np.mean(s["outp-outn"][before])
    h = (s["outp-outn"][k:k + n] - base) / u[k]
    if len(h) < n:
        raise measure.MeasureError(f"only {len(h)} samples after the impulse, not {n}")
    try:
        fig = measure.response_figures(h, fs)
    except measure.Unstable as why:
        # the filter itself failed (unstable, or far too slow): it has no -3 dB frequency, so each
        # figure is printed as nan, which fails its row as a measured miss, not a broken bench
        print(f"resp: {why}; the filter has no frequency response, so its figures are nan")
        fig = dict.fromkeys(measure.RESPONSE_FIGURES, float("nan"))
    fig["offset_mv"] = base * 1e3
    # OUT's common mode against VCM at the pin's far side: in steady operation at the record's last
    # three samples (about 48 periods after reset; the differential impulse leaves it alone), and at
    # the three before the impulse (20 periods after reset), while vref's trim may still be moving
    last = slice(k + n - 3, k + n)
    fig["out_cm_mv"] = measure.common_mode_mv(s["outp"][last], s["outn"][last], s["vcm"][last])
    fig["out_cm_start_mv"] = measure.common_mode_mv(s["outp"][before], s["outn"][before], s["vcm"][before])
    # power over the whole periods from the second sample after the impulse to the last
    t0, t1 = edges[k + 2], edges[min(k + n, len(edges) - 1)]
    if t1 - t0 < 10 / fs:
        raise measure.MeasureError("fewer than ten whole periods to average the power over")
    p = -(rawfile.vector(table, "avdd") * rawfile.vector(table, "i(vavdd)")
          + rawfile.vector(table, "dvdd") * rawfile.vector(table, "i(vdvdd)"))
    fig["power_mw"] = measure.average(t, p, t0, t1) * 1e3
    return fig


run(main)
