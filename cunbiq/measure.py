"""Measurements of the benches: sampling at CKOUT, the frequency response from an impulse response,
THD of a coherent tone, settling against a stretched phase, and picking the worst of several figures.

Each function raises MeasureError where its input can't give a true figure.
"""

import numpy as np
from scipy import optimize

from . import charge


class MeasureError(ValueError):
    pass


class Unstable(MeasureError):
    """The circuit's own failure: its impulse response did not decay, so it has no frequency response."""


def falling_edges(t, v, level):
    """Times at which v falls through level, interpolated linearly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    idx = np.where((v[:-1] >= level) & (v[1:] < level))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def rising_edges(t, v, level):
    return falling_edges(t, -np.asarray(v, float), -level)


def sample_at(t, v, times):
    t = np.asarray(t, float)
    times = np.asarray(times, float)
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(times, t, np.asarray(v, float))


def average(t, v, t0, t1):
    """Time average of v from t0 to t1 (trapezoids on the simulator's own points)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("the averaging window lies outside the waveform")
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (t1 - t0))


def common_mode_mv(outp, outn, ref):
    """Mean of (OUTP + OUTN) / 2 less the reference over the given samples, in mV."""
    outp, outn, ref = (np.asarray(x, float) for x in (outp, outn, ref))
    if not (len(outp) and len(outp) == len(outn) == len(ref)):
        raise MeasureError("the common mode needs OUTP, OUTN and VCM at the same samples")
    if not np.all(np.isfinite(outp + outn + ref)):
        raise MeasureError("a sample of OUTP, OUTN or VCM is not a number")
    return float(np.mean((outp + outn) / 2 - ref) * 1e3)


def dc_gain(h):
    return float(np.sum(h))


def spectrum(h, f_rel):
    """H(e^{j 2 pi f}) of an impulse response h[n], n = 0, 1, ..."""
    n = np.arange(len(h))
    return np.exp(-2j * np.pi * np.outer(np.atleast_1d(f_rel), n)) @ np.asarray(h, float)


# The figures response_figures gives, by name (benches print them as "name = number").
RESPONSE_FIGURES = ("gain_dc", "f3db_rel", "droop_fs10_db", "stop_fs4_db", "gain_1mhz", "peak_db")


def response_figures(h, fs, tail=1e-3):
    """Figures of the filter from its impulse response h[n] (output per unit input, sampled at fs).

    The response must have decayed: its last five samples below `tail` of its peak, else the sum
    that gives the DC gain would be cut off. Gains are signed by the DC gain, so a filter whose
    output is inverted reads negative.
    """
    h = np.asarray(h, float)
    if len(h) < 16:
        raise MeasureError(f"an impulse response of {len(h)} samples is too short")
    peak = np.max(np.abs(h))
    if peak == 0 or not np.all(np.isfinite(h)):
        raise MeasureError("the impulse response is zero or not finite")
    if np.max(np.abs(h[-5:])) > tail * peak:
        raise Unstable(f"the impulse response has not decayed: its last samples reach {np.max(np.abs(h[-5:])) / peak:.2g} of its peak")
    g0 = dc_gain(h)
    sign = 1.0 if g0 > 0 else -1.0
    mag = lambda f: float(np.abs(spectrum(h, f))[0])
    grid = np.linspace(0, 0.5, 2001)
    m = np.abs(spectrum(h, grid))
    below = np.where(m < abs(g0) / np.sqrt(2))[0]
    if not len(below):
        raise MeasureError("the response never falls 3 dB below its DC gain up to fs/2")
    k = below[0]
    if k == 0:
        raise MeasureError("the response is 3 dB below its DC gain at DC (DC gain near zero)")
    f3 = optimize.brentq(lambda f: mag(f) - abs(g0) / np.sqrt(2), grid[k - 1], grid[k])
    return {
        "gain_dc": g0,
        "f3db_rel": f3,
        "droop_fs10_db": 20 * np.log10(mag(0.1) / abs(g0)),
        "stop_fs4_db": 20 * np.log10(mag(0.25) / abs(g0)),
        "gain_1mhz": sign * mag(1e6 / fs),
        "peak_db": 20 * np.log10(m.max() / abs(g0)),
    }


def thd(x, cycles, harmonics=None):
    """THD in dBc of samples x holding exactly `cycles` periods of a tone.

    A tone that is not coherent with the window (its fitted frequency off the bin by more than
    1/1000 of a bin) raises MeasureError, since its leakage would be read as distortion.
    """
    x = np.asarray(x, float)
    n = len(x)
    if n < 8 or cycles < 1 or 2 * cycles * 2 > n:
        raise MeasureError(f"{n} samples can't hold {cycles} periods and their harmonics")
    x = x - x.mean()
    k = np.arange(n)

    def residual(p):
        f, a, b = p
        return x - a * np.cos(2 * np.pi * f * k / n) - b * np.sin(2 * np.pi * f * k / n)

    spec = np.fft.rfft(x)
    a0, b0 = 2 * spec[cycles].real / n, -2 * spec[cycles].imag / n
    best = min((optimize.least_squares(residual, [cycles + d, a0, b0]) for d in (-0.3, 0.0, 0.3)), key=lambda r: r.cost)
    if abs(best.x[0] - cycles) > 1e-3:
        raise MeasureError(f"the tone is not coherent: {best.x[0]:.4f} periods in the window, not {cycles}")
    power = np.abs(spec) ** 2
    top = n // 2 if harmonics is None else min(n // 2, cycles * harmonics)
    bins = [h * cycles for h in range(2, top // cycles + 1) if h * cycles <= n // 2]
    if not bins:
        raise MeasureError("no harmonic lies below fs/2")
    return 10 * np.log10(sum(power[b] for b in bins) / power[cycles])


def settling_error_pct(v_start, v_nominal, v_final):
    """Error left at the nominal end of a phase, as a percentage of the phase's whole step."""
    step = v_final - v_start
    if abs(step) < 1e-6:
        raise MeasureError(f"the phase took a step of only {step * 1e3:.3g} mV, too small to judge settling")
    return 100.0 * abs(v_nominal - v_final) / abs(step)


def worst(values, kind):
    """The worst of several figures of one row: 'max' rows take the largest, 'min' rows the smallest,
    'abs' rows (two-sided about zero) the one farthest from zero (its sign kept)."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no figure to pick a worst from")
    if any(not np.isfinite(v) for v in values):
        raise MeasureError("a figure is not a number")
    if kind == "max":
        return max(values)
    if kind == "min":
        return min(values)
    if kind == "abs":
        return max(values, key=abs)
    raise MeasureError(f"unknown kind of worst: {kind}")


def ideal_impulse(n=40):
    """The target filter's impulse response, from its coefficients."""
    return charge.Biquad(**charge.matched_capacitors()).run(np.r_[1.0, np.zeros(n - 1)])
