"""thd's post script: 64 samples at CKOUT (one whole period of the fs/64 tone) after 40 of settling."""

import numpy as np
from post_common import load, measure, rawfile, run, sampled


def main():
    table = load("thd.raw")
    t = rawfile.vector(table, "time")
    edges, s = sampled(table, "outp-outn")
    vin = rawfile.vector(table, "inp") - rawfile.vector(table, "inn")
    start = t[np.argmax(np.abs(vin) > 1e-3)]
    after = np.where(edges > start)[0]
    if len(after) < 40 + 64:
        raise measure.MeasureError(f"only {len(after)} samples after the tone began, not 104")
    y = s["outp-outn"][after[40:104]]
    return {"thd_dbc": measure.thd(y, 1), "vout_pp": float(np.ptp(y))}


run(main)
