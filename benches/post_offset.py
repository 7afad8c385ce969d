"""offset's post script: mean differential output over 8 samples after 16, in mV, signed."""

import numpy as np
from post_common import load, measure, run, sampled


def main():
    edges, s = sampled(load("offset.raw"), "outp-outn")
    y = s["outp-outn"]
    if len(y) < 24:
        raise measure.MeasureError(f"only {len(y)} samples, not 24")
    tail = y[16:24]
    return {"vos_mv": float(np.mean(tail)) * 1e3, "vos_ripple_mv": float(np.ptp(tail)) * 1e3}


run(main)
