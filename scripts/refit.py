#!/usr/bin/env python3
"""Capacitor units for the target H(z) from a whole-filter impulse response (resp at tt, 50 MS/s).

The run folder's resp.raw is sampled at CKOUT as benches/post_resp.py does; the charge equations with
the drawn units are fitted to it (cunbiq.capacitors.effective), and `refit` then gives the units that
meet every coefficient with the fitted gain and strays. Prints both, and each capacitor's shape.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cunbiq import capacitors, charge, measure, rawfile  # noqa: E402


def impulse(raw, dvdd=1.2, n=24):
    table = rawfile.read(raw)
    t = rawfile.vector(table, "time")
    edges = measure.falling_edges(t, rawfile.vector(table, "ckout"), dvdd / 2)
    out = measure.sample_at(t, rawfile.vector(table, "outp") - rawfile.vector(table, "outn"), edges)
    u = measure.sample_at(t, rawfile.vector(table, "inp") - rawfile.vector(table, "inn"), edges)
    hit = np.where(np.abs(u) > np.max(np.abs(u)) / 2)[0]
    if len(hit) != 1 or hit[0] < 3 or hit[0] + n > len(out):
        raise measure.MeasureError(f"{raw}: no single impulse with three samples before it and {n} after")
    k = hit[0]
    return (out[k:k + n] - np.mean(out[k - 3:k])) / u[k]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a resp run folder (holding resp.raw), at tt and 50 MS/s")
    parser.add_argument("--dvdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        h = impulse(Path(args.run) / "resp.raw", args.dvdd)
        drawn = {k: v for k, v in capacitors.DRAWN.items() if k != "ch"}
        fitted, residual = capacitors.effective(drawn, h)
        start = dict(capacitors.NOMINAL, ci1=drawn["ci1"], ce1=drawn["ce1"], ci2=drawn["ci2"], cc=drawn["cc"])
        units = capacitors.refit(**fitted, start=start)
    except (measure.MeasureError, rawfile.RawError, ValueError) as error:
        sys.exit(f"refit: {error}")
    num, den = charge.fit_biquad(h)
    print(f"measured H(z): num {np.round(num, 4)}, den {np.round(den, 4)}; DC gain {np.sum(h):.4f}")
    scales = [fitted["plate"][group[0]] / capacitors.PLATE_SHAPE[group[0]] for group in capacitors.PLATE_GROUPS]
    print(f"fitted: gains {fitted['a_th']:.4f} (th), {fitted['a1']:.4f} (int_a), {fitted['a2']:.4f} (int_b); "
          f"strays {fitted['stray1']:.4f} (X1), {fitted['stray2']:.4f} (X2) units; plate scales {scales[0]:.3f} (int_a), "
          f"{scales[1]:.3f} (int_b); largest residual {residual:.2e} of the peak")
    print("| Capacitor | Drawn (units) | Refit (units) | Whole units | Fraction l (um) |")
    print("|---|---|---|---|---|")
    for name in ("ca", "cb", "cc", "cd", "ce1", "ce2", "ci1", "ci2"):
        m, length = capacitors.unit_shape(units[name])
        print(f"| {name} | {drawn[name]:.3f} | {units[name]:.3f} | {m} | {length:.2f} |")


if __name__ == "__main__":
    main()
