"""startup's post script: time from reset release until the output stays within 1% of its final
value; the final value must be the DC gain times the input, within the gain's tolerance."""

import numpy as np
from post_common import load, measure, run, sampled

TREL = 1.1e-6       # reset release in benches/startup.sp (trel)
GAIN = 0.9434        # the specification's DC gain
TOL = 0.03           # the passband gain's tolerance (gain_1mhz: 0.950 +-0.03)


def main():
    edges, s = sampled(load("startup.raw"), "outp-outn", "inp-inn")
    after = edges > TREL
    y, u = s["outp-outn"][after], s["inp-inn"][after]
    t = edges[after]
    if len(y) < 20:
        raise measure.MeasureError(f"only {len(y)} samples after reset release")
    final = float(np.mean(y[-4:]))
    gain = final / float(np.mean(u[-4:]))
    figures = {"final_gain": gain}
    if abs(gain - GAIN) > TOL:
        print(f"startup: the output settled at {final * 1e3:.1f} mV, a gain of {gain:.3f}, outside {GAIN} +-{TOL}: the filter did not start")
        figures["settle_ns"] = (t[-1] - TREL) * 1e9 * 100   # never: a hundred times the run
        return figures
    outside = np.where(np.abs(y - final) > 0.01 * abs(final))[0]
    first = 0 if not len(outside) else outside[-1] + 1
    if first >= len(y) - 4:
        raise measure.MeasureError("the output was still moving at the end of the run")
    figures["settle_ns"] = (t[first] - TREL) * 1e9
    return figures


run(main)
