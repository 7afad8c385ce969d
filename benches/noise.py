"""noise: the output noise estimate of cunbiq, differential, over the Nyquist band at 50 MS/s."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cunbiq import charge  # noqa: E402
from cunbiq.capacitors import CU_F, DRAWN, REFIT_FROM  # noqa: E402

K = 1.380649e-23


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SystemExit(f"noise: SIGNOFF_{name} is not set; run this through signoff")
    return value


DECK = """cunbiq noise: one loaded buffer
.include "{header}"
.include "{netlist}"
* .noise runs only on ngspice's Sparse solver, and the configuration's options select KLU
.option sparse
vavdd avdd 0 {{vdd}}
vvcm vcm 0 1.8
iiref iref 0 20u
rrefp iref 0 10meg
vspdq spdq 0 0
vspdqb spdqb 0 {{vdd}}
vin in_s 0 dc 1.8 ac 1
rin in_s in 1
xbias avdd 0 iref spdq spdqb ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xd2 ib2 ib2 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd3 ib3 ib3 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd4 ib4 ib4 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd5 ib5 ib5 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd6 ib6 ib6 0 0 sg13_hv_nmos w=16u l=2u ng=4
xbuf avdd 0 in out ib1 {cell}
xload out 0 cap_cmim w=12.9e-6 l=12.9e-6 m={load_units:.4f}
.nodeset v(xbuf.ns)={ns_guess}
.control
op
let ns_in = v(xbuf.ns) - v(in)
let supply_ma = -i(vavdd) * 1e3
print ns_in supply_ma
ac lin 1 1e6 1e6
let gain = mag(v(out))
print gain
noise v(out) vin dec 20 1e3 1e10
setplot noise2
print onoise_total
.endc
.end
"""


# The biased state of the buffers: NS about a threshold below IN. The kit's isolbox diode
# model also has a false DC solution with NS near 0.5 V and several mA circulating through MNF and
# the box, invisible at the supply; the nodeset steers .op to the biased state and the guard fails
# the run if it was not reached.
NS_GUESS = 0.8
NS_IN_RANGE = (-1.05, -0.45)


def buffer_noise(cell, load_units, folder, tag):
    """Gain, open-loop output noise variance (V^2, to 10 GHz) and the guard figures of one buffer
    into a load of `load_units` units of Cu, biased by the bias block."""
    deck = folder / f"noise_{tag}.sp"
    deck.write_text(DECK.format(header=env("HEADER"), netlist=env("NETLIST"), cell=cell,
                                load_units=load_units, ns_guess=NS_GUESS))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / f"noise_{tag}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", text):
        raise SystemExit(f"noise: ngspice failed on {tag}; see {folder}/noise_{tag}.log")
    found = {m[0].lower(): float(m[1]) for m in re.findall(r"(?m)^(gain|onoise_total|ns_in|supply_ma) = (\S+)", text)}
    if set(found) != {"gain", "onoise_total", "ns_in", "supply_ma"}:
        raise SystemExit(f"noise: a figure is missing from {folder}/noise_{tag}.log")
    if not NS_IN_RANGE[0] <= found["ns_in"] <= NS_IN_RANGE[1]:
        raise SystemExit(f"noise: {tag} is not in its biased state (NS - IN = {found['ns_in']:.3f} V)")
    if not found["onoise_total"] > 0:
        raise SystemExit(f"noise: {tag}'s integrated noise reads {found['onoise_total']} (the kit can give negative densities)")
    return found


def held_on_x(integ, a):
    """Charge (model units, squared) at X per unit variance of the buffer's open-loop output noise
    in the transfer phase: the loop leaves beta^2/(1 - a.beta) of it on X, a being the buffer's
    small-signal gain, and the model's X carries its charge over cx plus what the caps add."""
    cs = sum(c.c for c in integ.caps)
    cp = sum(c.cp for c in integ.caps)
    beta = cs / (integ.cx + cs + cp)
    total = integ.cx + cs * (1 - integ.a) + cp
    return beta ** 2 / (1 - a * beta) * total ** 2


def series(c1, c2):
    return c1 * c2 / (c1 + c2)


def main():
    folder = Path(env("DIR"))
    kt = K * (float(env("TEMP")) + 273.15)

    # the filter as fitted to the transistors: capacitor units, strays at X and at the plates
    u = {k: v for k, v in DRAWN.items() if k != "ch"}
    fit = {k: v for k, v in REFIT_FROM.items() if k != "run"}
    biq = charge.Biquad(**u, **fit)
    int_a, int_b = biq.integrators()
    cx1, cx2 = int_a.cx, int_b.cx
    cs1 = sum(c.c + c.cp for c in int_a.caps)
    cs2 = sum(c.c + c.cp for c in int_b.caps)
    plate = fit["plate"]

    # loads of each buffer (units of Cu) when its noise is frozen; wires from spice/wl
    wire = lambda f: f / CU_F
    adc = 2.0
    loads = {
        "th": u["ca"] + u["cd"] + series(u["cc"], u["ci2"] + fit["stray2"]) + wire(40e-15),
        "int_a_p1": series(cs1, cx1) + wire(35e-15),
        "int_a_p2": u["ce1"] + plate["Ce1"] + wire(35e-15),
        "int_b_p1": series(cs2, cx2) + adc + wire(40e-15),
        "int_b_p2": u["cb"] + u["ce2"] + adc + wire(40e-15),
    }
    cells = {"th": "ugb_buf", "int_a_p1": "ugb_buf", "int_a_p2": "ugb_buf", "int_b_p1": "ugb_bufb", "int_b_p2": "ugb_bufb"}
    buf = {tag: buffer_noise(cells[tag], loads[tag], folder, tag) for tag in loads}
    var = {tag: b["onoise_total"] ** 2 for tag, b in buf.items()}
    a1, a2 = buf["int_a_p1"]["gain"], buf["int_b_p1"]["gain"]

    # ngspice has no periodic noise analysis, so each source is a white sequence, one value a sample,
    # frozen where a switch opens, and reaches OUT through the charge model (sum of h^2):
    #   kT/C of each switched capacitor (sampled in p2), of C_H, and of X1, X2 at p1's end;
    #   each buffer's open-loop output noise (.noise to 10 GHz, into what it drives then):
    #     th's, held on Vh with the signal;
    #     int_a's and int_b's in p1, inside their loops: beta^2/(1 - A.beta) of it stays on X;
    #     int_a's in p2, sampled onto Ce1; int_b's in p2, onto Cb and Ce2 at once;
    #     int_b's at CKOUT's fall, straight into the ADC.
    # The halves are independent, so the differential variance is twice a half's.
    g = lambda where: biq.noise_gain(where)
    ktq = lambda units: kt * units / CU_F               # variance of q (units.V) for kT/C on that capacitor
    parts = {
        "ktc_ca": ktq(u["ca"]) * g("q1"), "ktc_cb": ktq(u["cb"]) * g("q1"),
        "ktc_ce1": ktq(u["ce1"]) * g("q2"), "ktc_ce2": ktq(u["ce2"]) * g("q2"), "ktc_cd": ktq(u["cd"]) * g("q2"),
        "ktc_ch": kt / (DRAWN["ch"] * CU_F) * g("vh"), "ktc_x1": ktq(cx1) * g("q1"), "ktc_x2": ktq(cx2) * g("q2"),
        "buf_th": var["th"] * g("vh"),
        "buf_int_a_p1": var["int_a_p1"] * held_on_x(int_a, a1) * g("q1"),
        "buf_int_a_p2": var["int_a_p2"] * g({"q2": u["ce1"] + plate["Ce1"]}),
        "buf_int_b_p1": var["int_b_p1"] * held_on_x(int_b, a2) * g("q2"),
        "buf_int_b_out": var["int_b_p1"] * g("y"),
        "buf_int_b_p2": var["int_b_p2"] * g({"q1": -u["cb"], "q2": -u["ce2"]}),
    }
    half = sum(parts.values())

    print("noise: an ESTIMATE from .noise of each loaded buffer and sampled kT/C through the charge model, not a periodic noise analysis")
    for cell, tag in (("ugb_buf", "th"), ("ugb_bufb", "int_b_p1")):
        print(f"{cell}_ns_in_v = {buf[tag]['ns_in']:.4g}")
        print(f"{cell}_gain = {buf[tag]['gain']:.4g}")
        print(f"{cell}_supply_ma = {buf[tag]['supply_ma']:.4g}")
    for tag in loads:
        print(f"load_{tag}_units = {loads[tag]:.4g}")
    for name, v in parts.items():
        print(f"vn_{name}_uv = {v ** 0.5 * 1e6:.4g}")
    print(f"loop_factor_int_a = {1 / (1 - a1 * cs1 / (cx1 + cs1)):.4g}")
    print(f"loop_factor_int_b = {1 / (1 - a2 * cs2 / (cx2 + cs2)):.4g}")
    print(f"vn_half_uvrms = {half ** 0.5 * 1e6:.4g}")
    print(f"vn_uvrms = {(2 * half) ** 0.5 * 1e6:.4g}")


main()
