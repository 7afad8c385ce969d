"""int_a_settle's post script: V1's settling error at the nominal end of each stretched p1, the worse of the two."""

import numpy as np
from post_common import load, measure, rawfile, run
from post_settle import DRIFT_MAX, DRIFT_SPAN, EARLY, STRETCHED, phases_in, settling


def main():
    table = load("int_a_settle.raw")
    t, phases = phases_in(table, "p1", "p1a", STRETCHED)
    v1 = rawfile.vector(table, "v1p") - rawfile.vector(table, "v1n")
    errors, steps, drifts = zip(*(settling(t, v1, phase) for phase in phases))
    if max(drifts) > DRIFT_MAX:
        raise measure.MeasureError(f"V1's reference still moves {max(drifts):.3g} % of its step in the last "
                                   f"{DRIFT_SPAN * 1e9:.0f} ns of a stretched phase")
    worst = int(np.argmax(errors))
    start, nominal, _ = phases[0]
    return {"settle_err_pct": errors[worst], "step_mv": steps[worst], "drift_pct": max(drifts),
            "window_ns": (nominal - EARLY - start) * 1e9}


if __name__ == "__main__":
    run(main)
