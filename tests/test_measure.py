"""Known answers for the bench measurements: each test is tight enough to catch a factor of 2 or a
swapped sign or edge."""

import numpy as np
import pytest

from cunbiq import charge, measure


def ideal():
    return measure.ideal_impulse(40)


def test_impulse_figures_of_the_target():
    fig = measure.response_figures(ideal(), 50e6)
    assert fig["f3db_rel"] == pytest.approx(0.1357, abs=5e-4)
    assert fig["droop_fs10_db"] == pytest.approx(0.0024, abs=5e-3)
    assert fig["stop_fs4_db"] == pytest.approx(-24.07, abs=0.05)
    assert fig["gain_1mhz"] == pytest.approx(0.9505, abs=1e-3)
    assert fig["gain_dc"] == pytest.approx(0.9434, abs=1e-3)
    assert set(measure.RESPONSE_FIGURES) == set(fig)


def test_gain_at_1mhz_follows_fs():
    """At 12.5 MS/s, 1 MHz is 0.08 fs: a factor of 4 in fs must move the figure."""
    slow = measure.response_figures(ideal(), 12.5e6)["gain_1mhz"]
    h = ideal()
    assert slow == pytest.approx(abs(measure.spectrum(h, 0.08)[0]), rel=1e-9)
    assert abs(slow - 0.9505) > 0.01


def test_factor_of_two_in_frequency_is_caught():
    """An impulse response read at every other sample (fs taken twice too high) moves f3db far off."""
    h = ideal()
    doubled = np.repeat(h, 2) / 2   # the same response, sampled twice as fast
    fig = measure.response_figures(doubled, 100e6)
    assert abs(fig["f3db_rel"] - 0.1357) > 0.05


def test_swapped_sign_is_caught():
    h = ideal()
    inverted = measure.response_figures(-h, 50e6)
    assert inverted["gain_1mhz"] < 0 and inverted["gain_dc"] < 0
    alternating = measure.response_figures(h * (-1.0) ** np.arange(len(h)), 50e6)   # z -> -z: a high-pass
    assert abs(alternating["gain_1mhz"] - 0.9505) > 0.3 and alternating["stop_fs4_db"] > -20


def test_an_undecayed_response_fails():
    with pytest.raises(measure.MeasureError):
        measure.response_figures(ideal()[:12], 50e6)
    with pytest.raises(measure.Unstable):
        measure.response_figures(np.ones(40), 50e6)
    with pytest.raises(measure.Unstable):
        measure.response_figures(1.1 ** np.arange(40), 50e6)     # a growing response: unstable


def tone(n, cycles, hd3_dbc, amp=0.5, phase=0.3):
    k = np.arange(n)
    a3 = amp * 10 ** (hd3_dbc / 20)
    return amp * np.sin(2 * np.pi * cycles * k / n + phase) + a3 * np.sin(3 * (2 * np.pi * cycles * k / n + phase) + 1.0)


def test_thd_reads_a_minus_50_dbc_third_harmonic():
    assert measure.thd(tone(64, 1, -50.0), 1) == pytest.approx(-50.0, abs=0.5)


def test_thd_reads_a_second_tone_level_too():
    assert measure.thd(tone(64, 1, -62.0), 1) == pytest.approx(-62.0, abs=0.5)


def test_off_bin_tone_fails():
    k = np.arange(64)
    with pytest.raises(measure.MeasureError):
        measure.thd(0.5 * np.sin(2 * np.pi * 1.05 * k / 64), 1)


def test_settling_error():
    assert measure.settling_error_pct(0.0, 0.999, 1.0) == pytest.approx(0.1)
    assert measure.settling_error_pct(1.0, 0.0005, 0.0) == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        measure.settling_error_pct(0.3, 0.3, 0.3)


@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_of_a_max_row_in_both_orders(order):
    assert measure.worst(order, "max") == 0.7
    assert measure.worst(order, "min") == 0.2


@pytest.mark.parametrize("order", [(-9.0, 4.0), (4.0, -9.0)])
def test_worst_of_a_two_sided_row_in_both_orders(order):
    assert measure.worst(order, "abs") == -9.0


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


def test_sampling_at_falling_edges():
    t = np.linspace(0, 100e-9, 10001)
    clk = 1.2 * ((t % 20e-9) < 10e-9)           # falls at 10, 30, 50, 70, 90 ns
    edges = measure.falling_edges(t, clk, 0.6)
    assert np.allclose(edges, [10e-9, 30e-9, 50e-9, 70e-9, 90e-9], atol=2e-11)
    rises = measure.rising_edges(t, clk, 0.6)
    assert np.allclose(rises, [20e-9, 40e-9, 60e-9, 80e-9], atol=2e-11)
    with pytest.raises(measure.MeasureError):
        measure.sample_at(t, t, [200e-9])


def test_average_over_whole_periods():
    t = np.linspace(0, 40e-9, 4001)
    v = 2.0 + np.sin(2 * np.pi * t / 20e-9)      # mean 2 over whole periods
    assert measure.average(t, v, 0.0, 40e-9) == pytest.approx(2.0, abs=1e-6)
    assert measure.average(t, v, 5e-9, 25e-9) == pytest.approx(2.0, abs=1e-6)
    assert measure.average(t, v, 0.0, 10e-9) == pytest.approx(2.0 + 2 / np.pi, abs=1e-4)   # half a period: not 2
    with pytest.raises(measure.MeasureError):
        measure.average(t, v, 0.0, 50e-9)


def test_common_mode_is_the_mean_less_vcm():
    p = np.array([2.05, 1.60, 1.90])
    n = np.array([1.49, 1.94, 1.64])
    assert measure.common_mode_mv(p, n, [1.8] * 3) == pytest.approx(-30.0, abs=1e-9)
    assert measure.common_mode_mv(n, p, [1.8] * 3) == pytest.approx(-30.0, abs=1e-9)
    assert measure.common_mode_mv(p + 0.06, n + 0.06, [1.8] * 3) == pytest.approx(+30.0, abs=1e-9)
    assert measure.common_mode_mv(p, n, [1.77] * 3) == pytest.approx(0.0, abs=1e-9)


def test_common_mode_refuses_missing_or_uneven_samples():
    with pytest.raises(measure.MeasureError):
        measure.common_mode_mv([], [], [])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_mv([1.8, 1.8], [1.8], [1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_mv([1.8, np.nan], [1.8, 1.8], [1.8, 1.8])
