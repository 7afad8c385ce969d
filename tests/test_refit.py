"""The capacitor refit from a whole-filter impulse response (cunbiq.capacitors, scripts/refit.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from cunbiq import capacitors, charge  # noqa: E402
import refit  # noqa: E402

DRAWN = {k: v for k, v in capacitors.DRAWN.items() if k != "ch"}


def response(caps, a_th, a1, a2, stray1, stray2, scale_a, scale_b, n=24):
    plate = {k: (scale_a if k in ("Ca", "Cb") else scale_b) * v for k, v in capacitors.PLATE_SHAPE.items()}
    return charge.Biquad(**caps, a_th=a_th, a1=a1, a2=a2, stray1=stray1, stray2=stray2, plate=plate).run(np.r_[1.0, np.zeros(n - 1)])


START = dict(capacitors.NOMINAL, ci1=DRAWN["ci1"], ce1=DRAWN["ce1"], ci2=DRAWN["ci2"], cc=DRAWN["cc"])


@pytest.mark.parametrize("truth", [(1.012, 0.980, 0.995, 0.40, 0.80, 1.3, 1.0), (0.990, 0.999, 0.970, 0.10, 0.30, 0.6, 1.6)])
def test_effective_reproduces_the_response_and_its_refit(truth):
    """The gains and strays trade against each other (several sets give the same response), so the
    test holds what the refit uses: the fitted equations give h, and the units they refit to lie
    within 1 % of those of the true parameters (the larger the move, the larger the spread, so a
    refit is checked by a new run)."""
    h = response(DRAWN, *truth)
    fitted, residual = capacitors.effective(DRAWN, h)
    assert residual < 1e-5
    assert (fitted["a_th"], fitted["a1"], fitted["a2"]) == pytest.approx(truth[:3], abs=0.03)
    a_th, a1, a2, stray1, stray2, scale_a, scale_b = truth
    plate = {k: (scale_a if k in ("Ca", "Cb") else scale_b) * v for k, v in capacitors.PLATE_SHAPE.items()}
    exact = capacitors.refit(a_th=a_th, a1=a1, a2=a2, stray1=stray1, stray2=stray2, plate=plate, start=START)
    units = capacitors.refit(**fitted, start=START)
    assert all(units[k] == pytest.approx(exact[k], rel=0.01) for k in exact)


def test_a_wrong_gain_moves_the_fit():
    """Unequal responses in both orders: a 2 % lower int_a gain must show in the fitted int_a gain."""
    high, _ = capacitors.effective(DRAWN, response(DRAWN, 1.0, 0.99, 0.99, 0.3, 0.6, 1.0, 1.0))
    low, _ = capacitors.effective(DRAWN, response(DRAWN, 1.0, 0.97, 0.99, 0.3, 0.6, 1.0, 1.0))
    assert high["a1"] - low["a1"] == pytest.approx(0.02, abs=0.01)


def test_refit_from_the_fit_meets_every_coefficient():
    fitted, _ = capacitors.effective(DRAWN, response(DRAWN, 1.01, 0.98, 0.99, 0.5, 0.9, 1.5, 1.1))
    units = capacitors.refit(**fitted, start=START)
    num, den = charge.Biquad(**units, **fitted).coefficients()
    assert np.allclose(num, charge.TARGET_NUM, atol=1e-5) and np.allclose(den, charge.TARGET_DEN, atol=1e-5)
    assert units["ci1"] == DRAWN["ci1"] and units["ci2"] + units["cc"] == pytest.approx(DRAWN["ci2"] + DRAWN["cc"])


@pytest.mark.parametrize("h", [np.zeros(24), np.r_[0.16, 0.3, np.nan, np.zeros(21)], np.ones(5)])
def test_effective_refuses_a_useless_response(h):
    with pytest.raises(ValueError):
        capacitors.effective(DRAWN, h)


def test_unit_shape():
    assert capacitors.unit_shape(2.562) == (2, 7.23)
    assert capacitors.unit_shape(5.5) == (5, 6.42)           # (125.9 fF - 1.0 fF of edge) / 19.43 fF per um
    m, length = capacitors.unit_shape(2.02)         # a 0.02 unit fraction is below the kit's side
    assert m == 1 and 12.9 < length < 13.5
    with pytest.raises(ValueError):
        capacitors.unit_shape(0.7)


def test_refit_of_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "resp.raw").write_bytes(b"Title: resp\nPlotname: Transient\nNo. Variables: 3\n")
    with pytest.raises(SystemExit) as stop:
        refit.main([str(tmp_path)])
    assert "refit:" in str(stop.value)


def test_refit_of_a_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        refit.main([str(tmp_path / "none")])
    assert "refit:" in str(stop.value)
