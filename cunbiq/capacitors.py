"""Capacitor units of cunbiq, and the refit that absorbs the buffers' gains and the strays.

Units of Cu = 251.7 fF (cap_cmim, 12.9 um square). NOMINAL are the coefficient-matching values of
"High-Speed Switched-Capacitor Filters Based On Unity-Gain Buffers" (ch. 3.3, eqs. 3.44-3.49)
scaled for dynamic range (ch. 6, Table 6.4): Cc = 1 unit, and V1's peak gain equal to OUT's, which
makes Ci1 and Ce1 0.730 of Ci2 and Ce2. UNITS are NOMINAL refitted by
`refit` at the buffer gain and strays found at typical (ch. 4, eqs. 4.1-4.4; ch. 5), keeping Ci1,
the ratio Ce1/Ci1 and the sum Ci2 + Cc. The figures that made UNITS are in REFIT_FROM. DRAWN are
what the schematics draw, refitted to the built filter (below). C_H (ch) is
4 units, 1 pF, chosen by the noise estimate.
"""

import numpy as np
from scipy import optimize

from . import charge

CU_W = 12.9          # um, the unit's side
CU_F = 251.7e-15     # F, typical: 1.5 fF/um^2 x 166.4 um^2 + 40 aF/um x 51.6 um
C_AREA, C_PERIMETER = 1.5e-15, 40e-18    # F/um^2, F/um
MIN_SIDE = 1.14      # um, the kit's smallest cap_cmim side

NOMINAL = dict(ca=2.139, cb=2.266, cc=1.0, cd=2.435, ce1=4.375, ce2=5.994, ci1=3.843, ci2=5.264)

# The buffer gain and strays (units of Cu) that UNITS absorb, and the run that gave them. They are
# the charge model's parameters fitted (least squares, 40 samples, largest residual 1.8e-4) to the
# impulse response of the whole filter on transistors at tt, 50 MS/s (`signoff sim
# signoff/cunbiq.toml resp --corner tt`, schematic, drawn with NOMINAL units), starting from
# the block figures: buffer gain 0.983 (bench buf), X1 and X2 strays 66 fF and 127 fF (bench
# strays), and plate strays of 0.55 fF per um of transmission-gate width (two gates a plate),
# scaled together by the fit (x1.84). The fitted gain is the gain that the charge steps see, which
# need not equal the buffer's small-signal gain.
REFIT_FROM = dict(a_th=0.99906, a1=0.99906, a2=0.99906, stray1=0.3412, stray2=0.6538,
                  plate=dict(Ca=0.2625, Cb=0.2625, Ce1=0.5984, Ce2=0.5984, Cd=0.2625),
                  run="resp at tt, schematic, NOMINAL units (first whole-filter run with the right capacitors)")

# refit(**REFIT_FROM without run), rounded to 1e-3 unit (tests/test_charge.py checks it).
UNITS = dict(ca=2.505, cb=2.526, cc=1.341, cd=2.854, ce1=4.375, ce2=5.620, ci1=3.843, ci2=4.923, ch=4.0)

# What the schematics and int_a's drawing hold. Ci1 gives up the wiring that the extraction finds at
# X1 and the junctions of int_a's wider X-side switches (3.843 to 3.667). The rest come from
# `refit` with the gains and strays that
# scripts/refit.py fitted to the whole filter's impulse response at tt, 50 MS/s, with int_a
# extracted, the switches sized for 3.0 V and the buffers' own cascode bias (largest residual 1.1e-4
# of the peak), keeping Ci1, Ce1/Ci1 and Ci2 + Cc, after CKOUT moved ahead of P1A (the ADC takes
# OUT at its settled p1 value). Design notes 34 and 42 give the runs.
DRAWN = dict(ca=2.506, cb=2.208, cc=1.439, cd=2.911, ce1=4.375, ce2=4.881, ci1=3.667, ci2=4.544, ch=4.0)


def refit(a_th=1.0, a1=1.0, a2=1.0, stray1=0.0, stray2=0.0, plate=None, start=NOMINAL):
    """Capacitor units that give the target H(z) with these buffer gains, strays at X1, X2 and
    strays of the switched capacitors' X-side plates (a dict by name, units of Cu)."""
    plate = plate or {}
    ci1, ratio, total2 = start["ci1"], start["ce1"] / start["ci1"], start["ci2"] + start["cc"]
    names = ("ca", "cb", "cc", "cd", "ce2")

    def caps(p):
        d = dict(zip(names, p), ci1=ci1, ce1=ci1 * ratio)
        d["ci2"] = total2 - d["cc"]
        return d

    def error(p):
        num, den = charge.Biquad(**caps(p), a_th=a_th, a1=a1, a2=a2, stray1=stray1, stray2=stray2, plate=plate).coefficients()
        return np.r_[num - charge.TARGET_NUM, den[1:] - charge.TARGET_DEN[1:]]

    fit = optimize.least_squares(error, [start[n] for n in names], xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(fit.fun)) > 1e-6:
        raise ValueError(f"no capacitor set meets the target at these gains: residual {np.max(np.abs(fit.fun)):.3g}")
    return caps(fit.x)


# The shape of the X-side plate strays (two gates a plate, Ce1 and Ce2 behind the wider gates);
# fit_parameters scales int_a's plates (Ca, Cb) and int_b's (Ce1, Ce2, Cd) apart.
PLATE_SHAPE = dict(REFIT_FROM["plate"])
PLATE_GROUPS = (("Ca", "Cb"), ("Ce1", "Ce2", "Cd"))


def effective(caps, h, shape=None):
    """The buffer gains and strays that make the charge equations with these capacitor units give
    the impulse response h (samples of OUT per unit input from a whole-filter run): a gain for each
    of the three buffers, fixed strays at X1 and X2, and a scale on each integrator's plate strays
    (of PLATE_SHAPE). The gains are those the charge steps see, and may differ from each buffer's
    small-signal gain. Returns (parameters for refit, largest residual against h's peak)."""
    h = np.asarray(h, float)
    if len(h) < 12 or not np.all(np.isfinite(h)) or np.max(np.abs(h)) == 0:
        raise ValueError("the impulse response is too short, zero or not finite")
    shape = shape or PLATE_SHAPE
    caps = {k: v for k, v in caps.items() if k != "ch"}

    def params(p):
        a_th, a1, a2, stray1, stray2, *scales = p
        plate = {n: k * shape[n] for k, group in zip(scales, PLATE_GROUPS) for n in group}
        return dict(a_th=a_th, a1=a1, a2=a2, stray1=stray1, stray2=stray2, plate=plate)

    def error(p):
        model = charge.Biquad(**caps, **params(p)).run(np.r_[1.0, np.zeros(len(h) - 1)])
        return (model - h) / np.max(np.abs(h))

    fit = optimize.least_squares(error, [0.99, 0.99, 0.99, 0.3, 0.6, 1.0, 1.0],
                                 bounds=([0.8] * 3 + [-2, -2, 0, 0], [1.1] * 3 + [3, 3, 5, 5]), xtol=1e-12, ftol=1e-12)
    return params(fit.x), float(np.max(np.abs(fit.fun)))


def unit_shape(units):
    """(m, l): m whole 12.9 um units and one fractional unit of length l um, for a capacitor of
    `units` Cu (area and edge capacitance as CU_F). A fraction shorter than the kit allows takes
    one whole unit with it."""
    if units < 1:
        raise ValueError(f"{units} units is less than one whole unit")
    whole = int(np.floor(units))
    for m in (whole, whole - 1):
        rest = (units - m) * CU_F
        length = (rest - 2 * C_PERIMETER * CU_W) / (C_AREA * CU_W + 2 * C_PERIMETER)
        if length >= MIN_SIDE and m >= 1:
            return m, round(length, 2)
    raise ValueError(f"{units} units leaves no fractional unit of {MIN_SIDE} um or more")
