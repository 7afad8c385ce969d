"""int_a_settle's post script: V1's settling error at the nominal end of the stretched p1."""

from post_common import load, measure, rawfile, run
from post_settle import DRIFT_MAX, DRIFT_SPAN, EARLY, phases_in, settling


def main():
    table = load("int_a_settle.raw")
    t, phases = phases_in(table, "p1", "p1a", 1)
    error, step, drift = settling(t, rawfile.vector(table, "v1p") - rawfile.vector(table, "v1n"), phases[0])
    if drift > DRIFT_MAX:
        raise measure.MeasureError(f"V1's reference still moves {drift:.3g} % of its step in the last "
                                   f"{DRIFT_SPAN * 1e9:.0f} ns of the stretched phase")
    start, nominal, _ = phases[0]
    return {"settle_err_pct": error, "step_mv": step, "drift_pct": drift, "window_ns": (nominal - EARLY - start) * 1e9}


if __name__ == "__main__":
    run(main)
