"""Charge and phase equations of the two unity-gain-buffer integrators, written once.

Source: "High-Speed Switched-Capacitor Filters Based On Unity-Gain Buffers", M.S. thesis, Oregon
State University, 2002: the UGB integrator (ch. 3.1), the low-Q biquad and its coefficient matching
(ch. 3.3, eqs. 3.42-3.49), strays (ch. 4, eqs. 4.1-4.4) and non-unity gain (ch. 5).

All voltages are taken from VCM. Timing (the project's architecture, Timing): the track-and-hold
tracks in p1 and holds Vh in p2; every switched capacitor samples its source in p2 (one plate on the
source, the other on VCM); in p1 it is put across its buffer, from the integrating node X to the
buffer's output Y. Sample n is taken at the fall of p1.

Charge at X over one p1 (X is DC-floating: its fixed capacitance Cx to VCM and the switched caps):
  before: Cx.x[n] + sum_k sign_k.C_k.s_k[n]   (sign +1 where the plate that held s_k meets X)
  after:  Cx.x[n+1] + sum_k C_k.(x[n+1] - y[n+1]),  y = A.x + vos
and an unswitched capacitor Cu from a node v to X adds Cu.(v[n+1] - v[n]) to the charge before.
"""

from dataclasses import dataclass, field

import numpy as np

# Target transfer function of the specification: H(z) = (a2 z^2 + a1 z + a0)/(b2 z^2 + b1 z + b0).
TARGET_NUM = (0.1596, 0.0695, 0.1596)
TARGET_DEN = (1.0, -1.043, 0.455)


@dataclass(frozen=True)
class Switched:
    """A capacitor that samples `source` in p2 and is put across the buffer in p1."""

    name: str
    c: float
    source: str       # 'vh', 'v1' or 'y'
    sign: int         # +1: the plate that held the source meets X; -1: the VCM plate meets X
    cp: float = 0.0   # stray to ground of the plate that meets X (switch junctions, wiring)


@dataclass
class Integrator:
    """One UGB damped integrator: X node, its buffer (gain a, offset vos) and its capacitors."""

    cx: float                       # fixed capacitance from X to VCM: Ci plus strays at X
    caps: tuple                     # Switched capacitors
    a: float = 1.0                  # buffer gain
    vos: float = 0.0                # buffer output offset (output minus gain times input), from VCM
    unswitched: tuple = ()          # (node, C) pairs: capacitors from a node straight to X

    def step(self, x, sampled, now, before, extra=0.0):
        """x[n+1] from x[n]; `sampled` holds each source as sampled in p2, `now`/`before` the
        unswitched nodes at the end of this p1 and of the last one; `extra` is a charge added at X
        (noise left by a switch or the buffer)."""
        q = self.cx * x + extra + sum(c.sign * c.c * sampled[c.source] for c in self.caps)
        # a plate's stray held the plate's p2 voltage (the source, or VCM) and now sits at X
        q += sum(c.cp * (sampled[c.source] if c.sign > 0 else 0.0) for c in self.caps)
        q += sum(cu * (now[node] - before[node]) for node, cu in self.unswitched)
        q += sum(c.c for c in self.caps) * self.vos          # the caps' X plates end at x - y = (1-a)x - vos
        across = sum(c.c for c in self.caps) * (1.0 - self.a) + sum(c.cp for c in self.caps)
        return q / (self.cx + across)

    def out(self, x):
        return self.a * x + self.vos


@dataclass
class Biquad:
    """The low-Q UGB biquad of ch. 3.3: th -> int_a -> int_b, in capacitor units."""

    ca: float
    cb: float
    cc: float
    cd: float
    ce1: float
    ce2: float
    ci1: float
    ci2: float
    a_th: float = 1.0
    a1: float = 1.0
    a2: float = 1.0
    vos_th: float = 0.0
    vos1: float = 0.0
    vos2: float = 0.0
    stray1: float = 0.0   # extra fixed capacitance at X1 (strays), same unit
    stray2: float = 0.0
    plate: dict = field(default_factory=dict)   # stray of each switched cap's X-side plate, by name

    def integrators(self):
        p = self.plate
        int_a = Integrator(self.ci1 + self.stray1,
                           (Switched("Ca", self.ca, "vh", +1, p.get("Ca", 0.0)), Switched("Cb", self.cb, "y", -1, p.get("Cb", 0.0))),
                           self.a1, self.vos1)
        int_b = Integrator(self.ci2 + self.stray2 + self.cc,
                           (Switched("Ce1", self.ce1, "v1", +1, p.get("Ce1", 0.0)), Switched("Ce2", self.ce2, "y", -1, p.get("Ce2", 0.0)),
                            Switched("Cd", self.cd, "vh", +1, p.get("Cd", 0.0))),
                           self.a2, self.vos2, unswitched=(("vh", self.cc),))
        return int_a, int_b

    def run(self, vin, inject=None):
        """Output samples y[n] for input samples vin[n] (each taken at a p1 fall), from rest at VCM.

        inject, if given, is a list (one dict a sample) of disturbances: 'q1', 'q2' charges added at
        X1, X2 in that transfer; 'vh' added to the held Vh; 'y' added to the output as sampled."""
        int_a, int_b = self.integrators()
        x1 = x2 = 0.0
        vh_prev = self.vos_th          # Vh before the first sample: the input was 0
        v1, y = int_a.out(x1), int_b.out(x2)
        out = []
        for n, u in enumerate(vin):
            d = inject[n] if inject is not None else {}
            vh = self.a_th * u + self.vos_th + d.get("vh", 0.0)
            sampled = {"vh": vh_prev, "v1": v1, "y": y}
            x1 = int_a.step(x1, sampled, {}, {}, d.get("q1", 0.0))
            x2 = int_b.step(x2, sampled, {"vh": vh}, {"vh": vh_prev}, d.get("q2", 0.0))
            v1, y, vh_prev = int_a.out(x1), int_b.out(x2), vh
            out.append(y + d.get("y", 0.0))
        return np.array(out)

    def noise_gain(self, where, n=200):
        """Sum of h[k]^2 from a unit disturbance at `where` ('q1', 'q2', 'vh' or 'y') to the output:
        the output variance per unit variance of a white (sample-to-sample independent) source.
        `where` may also be a dict of weights, for one source that lands in several places at once
        (a buffer's output sampled onto two capacitors)."""
        weights = where if isinstance(where, dict) else {where: 1.0}
        inject = [dict(weights)] + [{}] * (n - 1)
        h = self.run(np.zeros(n), inject) - self.run(np.zeros(n))
        return float(np.sum(h ** 2))

    def loop_factors(self):
        """1/(1 - A.beta) of each integrator in its transfer phase: beta = sum(Cs)/(Cx + sum(Cs))."""
        factors = []
        for integ in self.integrators():
            cs = sum(c.c for c in integ.caps)
            factors.append(1.0 / (1.0 - integ.a * cs / (integ.cx + cs)))
        return factors

    def coefficients(self, n=60):
        """(num, den) of H(z), den[0] = 1, fitted exactly to the impulse response of the charge equations."""
        h = self.run(np.r_[1.0, np.zeros(n - 1)])
        return fit_biquad(h)


def fit_biquad(h):
    """Second-order (num, den) with den[0] = 1 from an impulse response h[0..], by least squares on
    y[n] = -d1 y[n-1] - d2 y[n-2] for n >= 3, then the numerator from the first three samples."""
    h = np.asarray(h, float)
    if len(h) < 8:
        raise ValueError(f"an impulse response of {len(h)} samples is too short to fit a biquad")
    rows = np.array([[-h[k - 1], -h[k - 2]] for k in range(3, len(h))])
    d1, d2 = np.linalg.lstsq(rows, h[3:], rcond=None)[0]
    n0 = h[0]
    n1 = h[1] + d1 * h[0]
    n2 = h[2] + d1 * h[1] + d2 * h[0]
    return np.array([n0, n1, n2]), np.array([1.0, d1, d2])


def thesis_coefficients(ca, cb, cc, cd, ce1, ce2, ci1, ci2):
    """Eq. (3.42) of the thesis, with Ce split into Ce1 (the V1 path) and Ce2 (the damping path) and
    Ci into Ci1 and Ci2, as the charge equations place them. Normalised to den[0] = 1."""
    num = np.array([cc, cd - 2 * cc, cc - cd + ca * ce1 / ci1])
    den = np.array([ci2 + cc, ce2 - 2 * ci2 - 2 * cc, ci2 + cc - ce2 + ce1 * cb / ci1])
    return num / den[0], den / den[0]


def matched_capacitors(num=TARGET_NUM, den=TARGET_DEN):
    """Eqs. (3.44)-(3.49): normalised capacitor values for H(z), with Ci1 = Ci2 and Ce1 = Ce2."""
    a2, a1, a0 = np.array(num) / den[0]
    b2, b1, b0 = np.array(den) / den[0]
    ce = b1 + 2 * b2
    ci = b2 - a2
    return dict(ca=(a2 + a1 + a0) * (b2 - a2) / (b1 + 2 * b2), cb=(b2 + b1 + b0) * (b2 - a2) / (b1 + 2 * b2),
                cc=a2, cd=a1 + 2 * a2, ce1=ce, ce2=ce, ci1=ci, ci2=ci)


def response(num, den, f_rel):
    """H at frequencies f/fs."""
    z = np.exp(2j * np.pi * np.asarray(f_rel, float))
    return np.polyval(num, z) / np.polyval(den, z)
