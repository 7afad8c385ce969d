"""DR-1: the charge/phase equations of the two integrators reproduce eq. (3.42) of "High-Speed
Switched-Capacitor Filters Based On Unity-Gain Buffers" (ch. 3.3) and the specification's H(z)."""

import numpy as np
import pytest

from cunbiq import charge

UNITS = dict(ca=2.139, cb=2.266, cc=1.0, cd=2.435, ce1=4.375, ce2=5.994, ci1=3.843, ci2=5.264)


def test_matched_capacitors_give_the_target():
    num, den = charge.Biquad(**charge.matched_capacitors()).coefficients()
    assert np.allclose(num, charge.TARGET_NUM, atol=1e-3)
    assert np.allclose(den, charge.TARGET_DEN, atol=1e-3)


@pytest.mark.parametrize("caps", [UNITS, dict(UNITS, ca=2.5, cd=1.7, ce1=3.9, ci2=6.1)])
def test_charge_equations_reproduce_eq_3_42(caps):
    """Any capacitor set, not only the matched one: the equations and eq. (3.42) agree."""
    num, den = charge.Biquad(**caps).coefficients()
    tnum, tden = charge.thesis_coefficients(**caps)
    assert np.allclose(num, tnum, atol=1e-3)
    assert np.allclose(den, tden, atol=1e-3)


def test_scaled_units_keep_the_response():
    """The project's capacitor units (dynamic-range scaled) realise the same H(z) to 1e-3."""
    num, den = charge.Biquad(**UNITS).coefficients()
    assert np.allclose(num, charge.TARGET_NUM, atol=1e-3)
    assert np.allclose(den, charge.TARGET_DEN, atol=1e-3)


def test_dc_gain_is_positive_ca_over_cb():
    """DR-1's failing plan had both Ca and Cb negative: DC gain -0.943. The built signs give +Ca/Cb."""
    b = charge.Biquad(**UNITS)
    y = b.run(np.ones(400))
    assert y[-1] == pytest.approx(UNITS["ca"] / UNITS["cb"], rel=1e-6)


def test_swapped_cb_sign_is_caught():
    """Cb with the wrong plate on X1 (the DR-1 slip) moves the coefficients far from eq. (3.42)."""
    b = charge.Biquad(**UNITS)
    int_a, int_b = b.integrators()
    bad = charge.Integrator(int_a.cx, (int_a.caps[0], charge.Switched("Cb", UNITS["cb"], "y", +1)))
    x1 = x2 = 0.0
    vh_prev, v1, y, out = 0.0, 0.0, 0.0, []
    for u in np.r_[1.0, np.zeros(59)]:
        s = {"vh": vh_prev, "v1": v1, "y": y}
        x1 = bad.step(x1, s, {}, {})
        x2 = int_b.step(x2, s, {"vh": u}, {"vh": vh_prev})
        v1, y, vh_prev = bad.out(x1), int_b.out(x2), u
        out.append(y)
    num, den = charge.fit_biquad(out)
    assert not np.allclose(den, charge.TARGET_DEN, atol=1e-2)


def test_gain_below_one_moves_the_response():
    """Buffer gain 0.97 with unchanged capacitors is a visible error (ch. 5), which the ratios absorb."""
    ideal = charge.response(*charge.Biquad(**UNITS).coefficients(), [0.0, 0.1])
    lossy = charge.response(*charge.Biquad(**UNITS, a1=0.97, a2=0.97).coefficients(), [0.0, 0.1])
    assert abs(abs(lossy[0]) - abs(ideal[0])) > 0.005


def test_drawn_units_are_the_refit():
    """The units the schematics draw are the refit of REFIT_FROM, and give the target with them."""
    from cunbiq import capacitors

    given = {k: v for k, v in capacitors.REFIT_FROM.items() if k != "run"}
    fit = capacitors.refit(**given)
    for name, value in fit.items():
        assert capacitors.UNITS[name] == pytest.approx(value, abs=1e-3), name
    caps = {k: v for k, v in capacitors.UNITS.items() if k != "ch"}
    num, den = charge.Biquad(**caps, **given).coefficients()
    assert np.allclose(num, charge.TARGET_NUM, atol=2e-3)
    assert np.allclose(den, charge.TARGET_DEN, atol=2e-3)
