"""offset's post script: mean differential output over 4 samples after 14, in mV, signed."""

import numpy as np
from post_common import load, measure, run, sampled


def main():
    edges, s = sampled(load("offset.raw"), "outp-outn")
    y = s["outp-outn"]
    if len(y) < 18:
        raise measure.MeasureError(f"only {len(y)} samples, not 18")
    tail = y[14:18]
    return {"vos_mv": float(np.mean(tail)) * 1e3, "vos_ripple_mv": float(np.ptp(tail)) * 1e3}


run(main)
