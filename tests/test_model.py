"""The real-number model in Icarus: the ideal H(z), the charge equations with every term, its clocking,
its parameter file, and the measurements that give it its parameters."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cunbiq import capacitors, charge, measure, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"

# every term away from its ideal value
LOSSY = dict(hold_th=1.05, hold1=1.07, hold2=1.1, a_th=0.99, a1=0.98, a2=0.97, vos_th=0.005, vos1=0.01, vos2=-0.02, k3_th=0.1, k3_1=-0.05, k3_2=0.03,
             stray1=0.1, stray2=0.2, cp_ca=0.02, cp_cb=0.03, cp_cd=0.01, cp_ce1=0.04, cp_ce2=0.05,
             tau1_ns=1.5, tau2_ns=2.0, tau1_q_ns=3.0, tau2_q_ns=4.0, p1_extra_ns=0.7)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.compile_model(folder), folder


@pytest.mark.parametrize("spd", [0, 1])
def test_ideal_model_gives_the_target(vvp, spd):
    program, folder = vvp
    h = model.impulse_response(program, model.ideal(), folder, spd=spd, tag=f"ideal{spd}")
    num, den = charge.fit_biquad(h)
    assert np.allclose(num, charge.TARGET_NUM, atol=1e-3)
    assert np.allclose(den, charge.TARGET_DEN, atol=1e-3)
    assert np.sum(h) == pytest.approx(0.9434, abs=1e-3)


def test_model_follows_the_charge_equations(vvp):
    """The drawn units with the refit's gains and strays: the model and cunbiq/charge.py agree."""
    program, folder = vvp
    caps = {k: v for k, v in capacitors.DRAWN.items() if k != "ch"}
    fit = {k: v for k, v in capacitors.REFIT_FROM.items() if k != "run"}
    params = model.ideal(caps)
    params.update(a_th=fit["a_th"], a1=fit["a1"], a2=fit["a2"], stray1=fit["stray1"], stray2=fit["stray2"],
                  **{f"cp_{name.lower()}": value for name, value in fit["plate"].items()})
    h = model.impulse_response(program, params, folder, tag="refit")
    want = charge.Biquad(**caps, **fit).run(np.r_[1.0, np.zeros(len(h) - 1)])
    assert np.max(np.abs(h - want)) < 1e-9
    assert abs(np.sum(h) - 0.9434) > 0.01        # not the ideal filter


def test_every_term_reaches_the_output(vvp):
    program, folder = vvp
    params = dict(model.ideal(), **LOSSY)
    vin = np.r_[np.zeros(4), np.random.default_rng(7).normal(0, 0.3, 60)]
    _, taken, out = model.simulate(program, params, vin, folder, tag="lossy")
    assert np.allclose(taken, vin, rtol=1e-12, atol=1e-15)
    # CKS low 10 ns plus p1_extra_ns: a window of 10.7 ns, not 10
    assert np.max(np.abs(out - model.reference(params, vin, 10.7))) < 1e-9
    assert np.max(np.abs(out - model.reference(params, vin, 10.0))) > 1e-5
    settled = dict(params, tau1_ns=0.0, tau2_ns=0.0)
    _, _, full = model.simulate(program, settled, vin, folder, tag="settled")
    assert np.max(np.abs(full - out)) > 1e-4


def test_sample_rate_follows_spd(vvp):
    program, folder = vvp
    for spd, period in ((0, 20.0), (1, 80.0)):
        t, _, _ = model.simulate(program, model.ideal(), np.zeros(12), folder, spd=spd, tag=f"rate{spd}")
        assert np.allclose(np.diff(t)[2:], period)


def test_logic_netlist_runs_the_same(vvp, tmp_path):
    program, folder = vvp
    if not (ROOT / "build/clkctl/clkctl.v").is_file():
        subprocess.run(["make", "-s", "build/clkctl/clkctl.v"], cwd=ROOT, check=True)
    gates = model.compile_model(tmp_path, gates=True)
    params = dict(model.ideal(), **LOSSY)
    vin = np.r_[np.zeros(4), np.linspace(-0.5, 0.5, 20)]
    for spd in (0, 1):
        t_rtl, _, rtl = model.simulate(program, params, vin, folder, spd=spd, tag=f"rtl{spd}")
        t_gates, _, net = model.simulate(gates, params, vin, tmp_path, spd=spd, tag=f"gates{spd}")
        assert np.allclose(t_rtl, t_gates) and np.max(np.abs(rtl - net)) < 1e-12


@pytest.mark.parametrize("text", ["", "ca 2.5\n", "ca two\n", "ca 1 2\n"])
def test_a_broken_parameter_file_stops_the_model(vvp, text):
    program, folder = vvp
    params_file = folder / "broken.params"
    model.write_parameters(params_file, model.ideal())
    lines = params_file.read_text().splitlines()
    params_file.write_text("\n".join(lines[1:]) + "\n" + text)    # vcm missing, and the extra text
    done = subprocess.run(["vvp", "-n", str(program), f"+model_params={params_file}",
                           f"+model_input={CASES / 'step.csv'}", f"+model_output={folder / 'broken.out'}"],
                          capture_output=True, text=True)
    assert "FATAL" in done.stdout + done.stderr


def test_parameters_are_checked_in_python(tmp_path, vvp):
    program, folder = vvp
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p", {k: v for k, v in model.ideal().items() if k != "ca"})
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p", dict(model.ideal(), ca=float("nan")))
    with pytest.raises(model.ModelError):
        model.simulate(program, model.ideal(), [], folder, tag="empty")
    model.write_parameters(tmp_path / "p", dict(model.ideal(), ca=2.5))
    assert model.read_parameters(tmp_path / "p")["ca"] == 2.5
    (tmp_path / "q").write_text((tmp_path / "p").read_text().replace("ca 2.5", "ca 2,5"))
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "q")


def test_loop_time_constant_from_a_step():
    rows = np.loadtxt(CASES / "step.csv", delimiter=",", comments="#")
    tau = model.settling_tau(rows[:, 0], rows[:, 1], 2e-9, 26e-9)
    assert tau == pytest.approx(1.2e-9, rel=0.01)
    falling = 2 * rows[0, 1] - rows[:, 1]
    assert model.settling_tau(rows[:, 0], falling, 2e-9, 26e-9) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        model.settling_tau(rows[:, 0], np.full(len(rows), 1.8), 2e-9, 26e-9)
    with pytest.raises(measure.MeasureError):
        model.settling_tau(rows[:50, 0], rows[:50, 1], 2e-9, 26e-9)


def test_cubic_term_from_the_third_harmonic():
    n = np.arange(1024)
    x = 0.2 * np.sin(2 * np.pi * n / 1024)
    for k3 in (0.08, -0.08):
        y = 0.98 * x + k3 * x ** 3
        sin1 = 2 * np.mean(x * np.sin(2 * np.pi * n / 1024))
        sin3 = 2 * np.mean(y * np.sin(6 * np.pi * n / 1024))
        assert model.cubic_term(sin1, sin3) == pytest.approx(k3, rel=1e-6)


def test_parameters_from_the_block_figures():
    blocks = model.printed_figures((CASES / "blocks.log").read_text(), model_bench().BLOCK_FIGURES)
    caps = dict(ca=2.5, cb=2.5, cc=1.0, cd=2.0, ce1=5.0, ce2=5.0, ci1=3.7, ci2=5.0)
    p = model.parameters(blocks, dict(stray1=0.3, cp_ca=0.2, cp_cb=0.25), dict(stray2=0.5, cp_ce1=0.6, cp_cd=0.2, cp_ce2=0.55),
                         dict(tau1=1e-9, tau2=1.2e-9, tau1_q=2e-9, tau2_q=2.4e-9), dict(hold_th=1.05, hold1=1.07, hold2=1.1), caps)
    assert p["a1"] == 0.98 and p["vos1"] == pytest.approx(-0.0075) and p["vos2"] == pytest.approx(0.002)
    assert p["k3_1"] == pytest.approx(0.05) and p["k3_th"] == pytest.approx(-0.1)
    assert p["tau2_ns"] == pytest.approx(1.2) and p["tau2_q_ns"] == pytest.approx(2.4)
    assert p["stray2"] == 0.5 and p["hold2"] == 1.1 and p["ci1"] == 3.7
    assert set(p) == set(model.PARAMETERS)


STRAYS = dict(stray1=0.38, cp_ca=0.3, cp_cb=0.25, stray2=0.5, cp_ce1=0.6, cp_cd=0.2, cp_ce2=0.55)
CAPS = dict(ca=2.562, cb=2.526, cc=1.341, cd=2.854, ce1=4.375, ce2=5.62, ci1=3.704, ci2=4.923)


def clocked_integrators(a1, a2, hold1, hold2, n=40):
    """Each integrator alone with random differential levels at its inputs, by the charge balance,
    read at the end of each transfer (before its hold step), the presets holding through two."""
    rng = np.random.default_rng(3)
    vh, out, v1_in = (rng.uniform(-0.3, 0.3, n) for _ in range(3))
    s, c = STRAYS, CAPS
    cx1 = c["ci1"] + s["stray1"]
    d1 = cx1 + (c["ca"] + c["cb"]) * (1 - a1) + s["cp_ca"] + s["cp_cb"]
    cx2 = c["ci2"] + c["cc"] + s["stray2"]
    d2 = cx2 + (c["ce1"] + c["ce2"] + c["cd"]) * (1 - a2) + s["cp_ce1"] + s["cp_cd"] + s["cp_ce2"]
    x1 = x2 = 0.0
    v1, y = [], []
    for k in range(n):
        if k < 2:
            x1 = x2 = 0.0
        else:
            x1 = (cx1 * hold1 * x1 + (c["ca"] + s["cp_ca"]) * vh[k - 1] - c["cb"] * out[k - 1]) / d1
            x2 = ((cx2 - a2 * c["ce2"]) * hold2 * x2 + (c["ce1"] + s["cp_ce1"]) * v1_in[k - 1]
                  + (c["cd"] + s["cp_cd"]) * vh[k - 1] + c["cc"] * (vh[k] - vh[k - 1])) / d2
        v1.append(a1 * x1)
        y.append(a2 * x2)
    return np.array(v1), np.array(y), vh, out, v1_in


@pytest.mark.parametrize("hold", [1.0, 1.08])
def test_strays_from_the_clocked_integrators(hold):
    v1, y, vh, out, v1_in = clocked_integrators(0.9866, 0.9832, hold, hold + 0.03)
    found_a, residual_a = model.int_a_charge(v1, vh, out, 0.9866, hold, CAPS)
    found_b, residual_b = model.int_b_charge(y, v1_in, vh, 0.9832, hold + 0.03, CAPS)
    for name, value in {**found_a, **found_b}.items():
        assert value == pytest.approx(STRAYS[name], abs=1e-9), name
    assert residual_a < 1e-9 and residual_b < 1e-9
    with pytest.raises(measure.MeasureError):
        model.int_a_charge(v1, vh, -out, 0.9866, hold, CAPS)       # Cb's sign crossed
    with pytest.raises(measure.MeasureError):
        model.int_b_charge(y, -v1_in, -vh, 0.9832, hold + 0.03, CAPS)      # inputs inverted


def test_hold_factor():
    before = np.linspace(-0.3, 0.3, 11)
    assert model.hold_factor(before, 1.07 * before + 0.02) == pytest.approx(1.07)
    with pytest.raises(measure.MeasureError):
        model.hold_factor(before[:3], before[:3])
    with pytest.raises(measure.MeasureError):
        model.hold_factor(np.zeros(10), np.zeros(10))


def test_missing_or_garbled_block_figures_fail():
    text = (CASES / "blocks.log").read_text()
    names = model_bench().BLOCK_FIGURES
    with pytest.raises(measure.MeasureError):
        model.printed_figures(text.replace("cu_ff =", "cu ="), names)
    with pytest.raises(measure.MeasureError):
        model.printed_figures(text + "gain_a = 0.9\n", names)
    with pytest.raises(measure.MeasureError):
        model.printed_figures(text.replace("gain_b = 9.750000000e-01", "gain_b = nan"), names)


def test_magnitude_at_a_frequency():
    assert model.magnitude_db([1.0, 0.0, 0.0], 0.1)[0] == pytest.approx(0.0, abs=1e-12)
    assert model.magnitude_db([0.5, 0.5], 0.25)[0] == pytest.approx(-3.0103, abs=1e-4)
    assert model.magnitude_db([0.5, 0.5], 0.0)[0] == pytest.approx(0.0, abs=1e-12)


def model_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import importlib

    return importlib.import_module("model")


def test_a_comment_line_is_read_past(vvp):
    program, folder = vvp
    params_file = folder / "commented.params"
    model.write_parameters(params_file, model.ideal(), "block benches at tt")
    (folder / "one.in").write_text("0.1\n0.0\n0.0\n0.0\n")
    done = subprocess.run(["vvp", "-n", str(program), f"+model_params={params_file}", f"+model_input={folder / 'one.in'}",
                           f"+model_output={folder / 'one.out'}"], capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout + done.stderr
    assert len(np.loadtxt(folder / "one.out", ndmin=2)) == 4


def test_an_overshooting_step_has_no_time_constant():
    rows = np.loadtxt(CASES / "step.csv", delimiter=",", comments="#")
    t = rows[:, 0]
    tp = np.maximum(t - 2e-9, 0)
    ringing = 0.1 * (1 - np.exp(-tp / 1.5e-9) * np.cos(tp / 0.5e-9)) * (t > 2e-9)
    with pytest.raises(measure.MeasureError):
        model.settling_tau(t, ringing, 2e-9, 26e-9)
