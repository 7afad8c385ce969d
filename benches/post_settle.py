"""settle's post script: each integrator's settling error at the nominal end of a stretched p1."""

import numpy as np
from post_common import env, load, measure, rawfile, run


STRETCHED = 2       # benches/settle.sp stretches two transfer phases
EARLY = 0.3e-9      # the nominal value is read this much before p1a would fall
LATE = 2e-9         # the reference is read this much before the stretched p1a falls, clear of its kick
DRIFT_SPAN = 10e-9  # the reference must be still over this span before it
DRIFT_MAX = 0.01    # %: a reference still moving more than this has not settled itself


def stretched_phases(t, p1, p1a, vdd, fs):
    """(start, nominal end, stretched end) of each p1 that lasted more than 1.5 periods. The long p1 of
    reset, before the first p1 of normal length, is not one of them."""
    rises, falls = measure.rising_edges(t, p1, vdd / 2), measure.falling_edges(t, p1a, vdd / 2)
    spans = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    normal = [rise for rise, fall in spans if 0.3 / fs < fall - rise < 0.6 / fs]
    if not normal:
        raise measure.MeasureError("the sample clock never ran")
    phases = []
    for rise, fall in spans:
        if rise > normal[0] and fall - rise > 1.5 / fs:
            phases.append((rise, falls[falls < rise][-1] + 1 / fs, fall))
    return phases


def phases_in(table, p1, p1a, count):
    """(time, the stretched phases) of a run, which must hold count of them."""
    t = rawfile.vector(table, "time")
    phases = stretched_phases(t, rawfile.vector(table, p1), rawfile.vector(table, p1a), float(env("vdd")),
                              float(env("fclk")) / 2)
    if len(phases) != count:
        raise measure.MeasureError(f"{len(phases)} stretched p1 phases found, {count} expected")
    return t, phases


def settling(t, v, phase):
    """(error in %, step in mV, drift of the reference in % of the step) of v over one stretched phase."""
    start, nominal, end = phase
    v0, vn, vf, vd = measure.sample_at(t, v, [start - 0.2e-9, nominal - EARLY, end - LATE, end - LATE - DRIFT_SPAN])
    return measure.settling_error_pct(v0, vn, vf), (vf - v0) * 1e3, 100 * abs(vf - vd) / abs(vf - v0)


def main():
    table = load("settle.raw")
    t, phases = phases_in(table, "xdut.xhp.p1", "xdut.xhp.p1a", STRETCHED)

    out = {}
    for name, v in (("int1", rawfile.vector(table, "xdut.xhp.v1") - rawfile.vector(table, "xdut.xhn.v1")),
                    ("int2", rawfile.vector(table, "outp") - rawfile.vector(table, "outn"))):
        errors, steps, drifts = zip(*(settling(t, v, phase) for phase in phases))
        if max(drifts) > DRIFT_MAX:
            raise measure.MeasureError(f"{name}'s reference still moves {max(drifts):.3g} % of its step in the last "
                                       f"{DRIFT_SPAN * 1e9:.0f} ns of a stretched phase")
        worst = int(np.argmax(errors))
        out[f"{name}_err_pct"] = errors[worst]
        out[f"{name}_step_mv"] = steps[worst]
        out[f"{name}_drift_pct"] = max(drifts)
    out["window_ns"] = (phases[0][1] - EARLY - phases[0][0]) * 1e9
    return out


if __name__ == "__main__":
    run(main)
