"""thd's post script: 64 samples at CKOUT (one whole period of the fs/64 tone) after 24 of settling."""

import numpy as np
from post_common import load, measure, rawfile, run, sampled

SETTLE = 24


def main():
    table = load("thd.raw")
    t = rawfile.vector(table, "time")
    edges, s = sampled(table, "outp-outn", "outp", "outn", "vcm")
    vin = rawfile.vector(table, "inp") - rawfile.vector(table, "inn")
    start = t[np.argmax(np.abs(vin) > 1e-3)]
    after = np.where(edges > start)[0]
    if len(after) < SETTLE + 64:
        raise measure.MeasureError(f"only {len(after)} samples after the tone began, not {SETTLE + 64}")
    period = after[SETTLE:SETTLE + 64]
    y = s["outp-outn"][period]
    cm = measure.common_mode_mv(s["outp"][period], s["outn"][period], s["vcm"][period])
    return {"thd_dbc": measure.thd(y, 1), "vout_pp": float(np.ptp(y)), "out_cm_mv": cm}


run(main)
