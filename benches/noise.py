"""noise: the output noise estimate of cunbiq, differential, over the Nyquist band at 50 MS/s.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
ESTIMATE, made of two parts, each printed:
1. kT/C: each switched capacitor (Ca, Cb, Ce1, Ce2, Cd) keeps kT/C of noise voltage when it is
   sampled in p2, which enters X as a charge C.v; the hold capacitor C_H keeps kT/C_H on Vh; each
   integrating node keeps kT/Cx when its switches open at the end of p1. Each is white from sample
   to sample and reaches OUT through the filter's own transfer (the charge model, cunbiq.charge,
   gives the sum of h^2 from each place).
2. Buffers: .noise of each loaded buffer, biased by the bias block, integrated to 10 GHz: its
   open-loop output variance s2. In its integrating loop (transfer phase), X carries
   x = (Q + Cs.vn)/(Cx + Cs(1 - A)), so the buffer's noise reaches X as beta/(1 - A.beta) times vn,
   over the loop's bandwidth, which is (1 - A.beta) times the buffer's own: the variance frozen on
   X when p1a opens is s2.beta^2/(1 - A.beta) (the loop factor of DR-11). int_b's buffer noise also
   reaches the ADC directly, open loop, at CKOUT's fall (after p1a has opened); th's buffer noise is
   held on Vh with the signal.
Each half is independent, so the differential variance is twice a half's.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cunbiq import charge  # noqa: E402
from cunbiq.capacitors import CU_F, UNITS  # noqa: E402

K = 1.380649e-23


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SystemExit(f"noise: SIGNOFF_{name} is not set; run this through signoff")
    return value


DECK = """cunbiq noise: one loaded buffer
.include "{header}"
.include "{netlist}"
vavdd avdd 0 {{vdd}}
vvcm vcm 0 1.8
iiref iref 0 20u
rrefp iref 0 10meg
vspdq spdq 0 0
vspdqb spdqb 0 {{vdd}}
vin in_s 0 dc 1.8 ac 1
rin in_s in 1
xbias avdd 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 bias
xd2 ib2 ib2 0 0 sg13_hv_nmos w=8u l=1u ng=2
xd3 ib3 ib3 0 0 sg13_hv_nmos w=8u l=1u ng=2
xd4 ib4 ib4 0 0 sg13_hv_nmos w=8u l=1u ng=2
xd5 ib5 ib5 0 0 sg13_hv_nmos w=8u l=1u ng=2
xd6 ib6 ib6 0 0 sg13_hv_nmos w=8u l=1u ng=2
xbuf avdd 0 in out ib1 {cell}
xload out 0 cap_cmim w=12.9e-6 l=12.9e-6 m={load_units}
.control
ac lin 1 1e6 1e6
let gain = mag(v(out))
print gain
noise v(out) vin dec 20 1e3 1e10
setplot noise2
print onoise_total
.endc
.end
"""


def buffer_noise(cell, load_units, folder):
    deck = folder / f"noise_{cell}.sp"
    deck.write_text(DECK.format(header=env("HEADER"), netlist=env("NETLIST"), cell=cell, load_units=load_units))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / f"noise_{cell}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", text):
        raise SystemExit(f"noise: ngspice failed on {cell}; see {folder}/noise_{cell}.log")
    found = {m[0].lower(): float(m[1]) for m in re.findall(r"(?m)^(gain|onoise_total) = (\S+)", text)}
    if set(found) != {"gain", "onoise_total"}:
        raise SystemExit(f"noise: no gain or onoise_total in {folder}/noise_{cell}.log")
    if not found["onoise_total"] > 0:
        raise SystemExit(f"noise: {cell}'s integrated noise reads {found['onoise_total']} (the kit can give negative densities)")
    return found["gain"], found["onoise_total"] ** 2


def frozen(integ):
    """Charge variance (model units) at X per unit variance of the buffer's open-loop noise: the
    voltage variance beta^2/(1 - A.beta) frozen on X, times the square of X's capacitance in p1."""
    cs = sum(c.c for c in integ.caps)
    beta = cs / (integ.cx + cs)
    den = integ.cx + cs * (1 - integ.a)
    return beta ** 2 / (1 - integ.a * beta) * den ** 2


def main():
    folder = Path(env("DIR"))
    temp = float(env("TEMP")) + 273.15
    kt = K * temp
    # loads (units of Cu): th's buffer drives Ca + Cc + Cd; int_a's in p1 the plates of Ca, Cb;
    # int_b's the ADC (2 units) and the plates of Ce1, Cd
    a_th, var_th = buffer_noise("ugb_buf", 6, folder)
    a_1, var_1 = buffer_noise("ugb_buf", 4, folder)
    a_2, var_2 = buffer_noise("ugb_bufb", 6, folder)
    u = {k: v for k, v in UNITS.items() if k != "ch"}
    biq = charge.Biquad(**u, a_th=a_th, a1=a_1, a2=a_2)
    f1, f2 = biq.loop_factors()
    g_q1, g_q2, g_vh, g_y = (biq.noise_gain(w) for w in ("q1", "q2", "vh", "y"))
    # the model counts charge in units of Cu.V: a charge Q is q = Q/Cu
    q = lambda units: units * CU_F                      # a capacitor of this many units, in F
    int_a, int_b = biq.integrators()
    cx1, cx2 = u["ci1"], u["ci2"] + u["cc"]
    cs1, cs2 = u["ca"] + u["cb"], u["ce1"] + u["ce2"] + u["cd"]
    ktq = lambda units: kt * q(units) / CU_F ** 2       # variance of q for kT/C on that capacitor
    parts = {
        "ktc_ca": ktq(u["ca"]) * g_q1, "ktc_cb": ktq(u["cb"]) * g_q1,
        "ktc_ce1": ktq(u["ce1"]) * g_q2, "ktc_ce2": ktq(u["ce2"]) * g_q2, "ktc_cd": ktq(u["cd"]) * g_q2,
        "ktc_ch": kt / q(UNITS["ch"]) * g_vh, "ktc_x1": ktq(cx1) * g_q1, "ktc_x2": ktq(cx2) * g_q2,
        "buf_th": var_th * g_vh,
        "buf_int_a": var_1 * frozen(int_a) * g_q1,
        "buf_int_b": var_2 * (frozen(int_b) * g_q2 + g_y),
    }
    half = sum(parts.values())
    print("noise: an ESTIMATE from .noise of each loaded buffer and sampled kT/C through the charge model, not a periodic noise analysis")
    for name, var in parts.items():
        print(f"vn_{name}_uv = {var ** 0.5 * 1e6:.4g}")
    print(f"loop_factor_int_a = {f1:.4g}")
    print(f"loop_factor_int_b = {f2:.4g}")
    print(f"vn_half_uvrms = {half ** 0.5 * 1e6:.4g}")
    print(f"vn_uvrms = {(2 * half) ** 0.5 * 1e6:.4g}")


main()
