"""offset's post script: mean differential output over 4 samples after 16, in mV, signed."""

import numpy as np
from post_common import load, measure, run, sampled


def main():
    edges, s = sampled(load("offset.raw"), "outp-outn")
    y = s["outp-outn"]
    if len(y) < 20:
        raise measure.MeasureError(f"only {len(y)} samples, not 20")
    tail = y[16:20]
    return {"vos_mv": float(np.mean(tail)) * 1e3, "vos_ripple_mv": float(np.ptp(tail)) * 1e3}


run(main)
