"""settle's post script: each integrator's settling error at the nominal end of a stretched p1."""

import numpy as np
from post_common import env, load, measure, rawfile, run


EARLY = 0.3e-9     # the X-side switches open at p1a's fall; values are read this much before it
TREL = 80e-9        # reset release in benches/settle.sp: p1 is held through reset, so earlier spans don't count


def main():
    table = load("settle.raw")
    t = rawfile.vector(table, "time")
    vdd = float(env("vdd"))
    fs = float(env("fclk")) / 2
    p1, p1a = rawfile.vector(table, "xdut.xcore.xhp.p1"), rawfile.vector(table, "xdut.xcore.xhp.p1a")
    rises, falls = measure.rising_edges(t, p1, vdd / 2), measure.falling_edges(t, p1a, vdd / 2)
    # the stretched p1: the longest interval from a p1 rise to the next p1a fall
    spans = [(r, falls[falls > r][0]) for r in rises if r > TREL and np.any(falls > r)]
    if len(spans) < 3:
        raise measure.MeasureError("fewer than three whole p1 phases")
    start, end = max(spans, key=lambda s: s[1] - s[0])
    if end - start < 1.5 / fs:
        raise measure.MeasureError(f"no p1 was stretched: the longest lasted {(end - start) * 1e9:.1f} ns")
    before = falls[falls < start]
    if not len(before):
        raise measure.MeasureError("no p1 before the stretched one")
    nominal = before[-1] + 1 / fs
    out = {}
    for name, v in (("int1", rawfile.vector(table, "xdut.xcore.xhp.v1") - rawfile.vector(table, "xdut.xcore.xhn.v1")),
                    ("int2", rawfile.vector(table, "outp") - rawfile.vector(table, "outn"))):
        # each value just before its p1a falls (the fall itself kicks the output)
        v0, vn, vf = measure.sample_at(t, v, [start - 0.2e-9, nominal - EARLY, end - EARLY])
        out[f"{name}_err_pct"] = measure.settling_error_pct(v0, vn, vf)
        out[f"{name}_step_mv"] = (vf - v0) * 1e3
    out["window_ns"] = (nominal - start) * 1e9
    return out


run(main)
