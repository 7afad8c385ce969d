"""int_a_settle's post script: V1's settling error at the nominal end of the stretched p1."""

from post_common import env, load, measure, rawfile, run
from post_settle import DRIFT_MAX, DRIFT_SPAN, EARLY, LATE, stretched_phases


def main():
    table = load("int_a_settle.raw")
    t = rawfile.vector(table, "time")
    vdd = float(env("vdd"))
    fs = float(env("fclk")) / 2
    phases = stretched_phases(t, rawfile.vector(table, "p1"), rawfile.vector(table, "p1a"), vdd, fs)
    if len(phases) != 1:
        raise measure.MeasureError(f"{len(phases)} stretched p1 phases found, 1 expected")

    start, nominal, end = phases[0]
    v = rawfile.vector(table, "v1p") - rawfile.vector(table, "v1n")
    v0, vn, vf, vd = measure.sample_at(t, v, [start - 0.2e-9, nominal - EARLY, end - LATE, end - LATE - DRIFT_SPAN])
    drift = 100 * abs(vf - vd) / abs(vf - v0)
    if drift > DRIFT_MAX:
        raise measure.MeasureError(f"V1's reference still moves {drift:.3g} % of its step in the last "
                                   f"{DRIFT_SPAN * 1e9:.0f} ns of the stretched phase")
    return {"settle_err_pct": measure.settling_error_pct(v0, vn, vf), "step_mv": (vf - v0) * 1e3,
            "drift_pct": drift, "window_ns": (nominal - EARLY - start) * 1e9}


if __name__ == "__main__":
    run(main)
