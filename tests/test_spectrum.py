import math

import numpy as np
import pytest

from deltank import spectrum

CARRIER = 1e9


def modulated(beta, offset, rate=1e11, length=2e-6):
    t = np.arange(0, length, 1 / rate)
    return t, np.sin(2 * np.pi * CARRIER * t + beta * np.sin(2 * np.pi * offset * t))


# SPURS

@pytest.mark.parametrize("level", [-30.0, -46.0])
def test_spur_of_known_level_in_a_waveform(level):
    beta = 2 * 10 ** (level / 20)
    t, v = modulated(beta, 10e6)
    assert spectrum.spur_dbc(t, v, CARRIER, CARRIER + 10e6) == pytest.approx(level, abs=0.2)


def test_spur_in_a_waveform_with_an_uneven_step():
    t, v = modulated(0.02, 10e6)
    keep = np.sort(np.random.default_rng(3).choice(t.size, t.size // 2, replace=False))
    assert spectrum.spur_dbc(t[keep], v[keep], CARRIER, CARRIER - 10e6) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_known_level_from_edges():
    count = np.arange(8000)
    beta = 0.01
    edges = count / CARRIER + beta / (2 * np.pi * CARRIER) * np.sin(2 * np.pi * 20e6 * count / CARRIER)
    assert spectrum.spur_dbc_from_edges(edges, 20e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    # a factor of two in the deviation is 6 dB
    edges2 = count / CARRIER + 2 * beta / (2 * np.pi * CARRIER) * np.sin(2 * np.pi * 20e6 * count / CARRIER)
    assert spectrum.spur_dbc_from_edges(edges2, 20e6) - spectrum.spur_dbc_from_edges(edges, 20e6) == pytest.approx(6.02, abs=0.1)


def test_spur_inputs_that_must_raise():
    t, v = modulated(0.02, 10e6)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(t, v[:-1], CARRIER, CARRIER + 10e6)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        spectrum.spur_dbc(t, bad, CARRIER, CARRIER + 10e6)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(t[:100], v[:100], CARRIER, CARRIER + 10e6)
    with pytest.raises(ValueError):
        spectrum.spur_dbc_from_edges(["a"] * 20, 1e6)
    with pytest.raises(ValueError):
        spectrum.spur_dbc_from_edges(np.arange(20)[::-1] * 1e-9, 1e6)


# JITTER

def test_flat_profile_integrates_to_known_jitter():
    # -120 dBc/Hz over 10 kHz to 60 MHz: sqrt(2e-12 * 59.99e6) rad at 3.84 GHz
    expected = math.sqrt(2e-12 * (60e6 - 10e3)) / (2 * math.pi * 3.84e9)
    assert spectrum.integrate_jitter([1e3, 1e9], [-120, -120], 3.84e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.454e-12, abs=0.001e-12)


def test_sloped_profile_matches_the_closed_form():
    # 1/f^2 from -100 dBc/Hz at 1 MHz: 2 * 1e-10 * 1e12 * (1/10e3 - 1/60e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 60e6)) / (2 * math.pi * 3.84e9)
    assert spectrum.integrate_jitter([1e3, 1e6, 1e9], [-40, -100, -160], 3.84e9) == pytest.approx(expected, rel=1e-6)


def test_psd_of_white_time_error_integrates_back():
    rate = 120e6
    sigma = 1e-12
    samples = sigma * np.random.default_rng(5).standard_normal(2**17)
    f, psd = spectrum.time_error_psd(samples, rate, 2**14)
    # white noise: the band's share of the whole Nyquist range
    share = math.sqrt((60e6 - 10e3) / 60e6)
    assert spectrum.integrate_psd(f, psd) == pytest.approx(sigma * share, rel=0.03)


def test_jitter_inputs_that_must_raise():
    with pytest.raises(ValueError):
        spectrum.integrate_jitter([1e3], [-120], 3.84e9)
    with pytest.raises(ValueError):
        spectrum.integrate_jitter([1e3, 1e9], [-120, float("inf")], 3.84e9)
    with pytest.raises(ValueError):
        spectrum.integrate_jitter([1e9, 1e3], [-120, -120], 3.84e9)
    with pytest.raises(ValueError):
        spectrum.integrate_jitter([1e3, 1e9], [-120, "x"], 3.84e9)
    with pytest.raises(ValueError):
        spectrum.time_error_psd([0.0] * 100, 120e6, 2**10)
    with pytest.raises(ValueError):
        spectrum.integrate_psd([0.0, 1.0], [1.0, float("nan")])


# SUPPLY

def test_pushing_slope_and_sign():
    vdd = [1.70, 1.80, 1.90]
    assert spectrum.pushing_hz_per_v(vdd, [3.841e9, 3.840e9, 3.839e9]) == pytest.approx(-10e6)
    assert spectrum.pushing_hz_per_v(vdd, [3.839e9, 3.840e9, 3.841e9]) == pytest.approx(10e6)
    assert spectrum.pushing_hz_per_v([1.9, 1.7], [3.839e9, 3.841e9]) == pytest.approx(-10e6)


def test_pushing_inputs_that_must_raise():
    with pytest.raises(ValueError):
        spectrum.pushing_hz_per_v([1.8], [3.84e9])
    with pytest.raises(ValueError):
        spectrum.pushing_hz_per_v([1.8, 1.8], [3.84e9, 3.85e9])
    with pytest.raises(ValueError):
        spectrum.pushing_hz_per_v([1.7, 1.9], [3.84e9, float("nan")])
    with pytest.raises(ValueError):
        spectrum.pushing_hz_per_v([1.7, 1.9], [3.84e9])


def test_peak_to_peak_and_worst_in_both_orders():
    assert spectrum.peak_to_peak([1.0, -2.0, 4.0]) == 6.0
    assert spectrum.peak_to_peak([4.0, -2.0, 1.0]) == 6.0
    assert spectrum.worst_over([1e5, 1e6, 1e7], [2.0, 5.0, 3.0]) == (5.0, 1e6)
    assert spectrum.worst_over([1e7, 1e6, 1e5], [3.0, 2.0, 5.0]) == (5.0, 1e5)
    assert spectrum.worst_over([1e5, 1e6], [7.0, 1.0]) == (7.0, 1e5)
    assert spectrum.worst_over([1e5, 1e6], [1.0, 7.0]) == (7.0, 1e6)


def test_pickers_that_must_raise():
    with pytest.raises(ValueError):
        spectrum.peak_to_peak([])
    with pytest.raises(ValueError):
        spectrum.peak_to_peak([1.0, float("nan")])
    with pytest.raises(ValueError):
        spectrum.worst_over([1e5, 1e6], [1.0])
    with pytest.raises(ValueError):
        spectrum.worst_over([1e5, None], [1.0, 2.0])


def test_folded_peak_to_peak_keeps_the_locked_part():
    rng = np.random.default_rng(7)
    t = np.arange(200000) * 1e-9
    period = 1 / 1.3e6
    locked = 3e-12 * np.sin(2 * np.pi * t / period)
    values = locked + 5e-12 * rng.standard_normal(t.size)
    assert spectrum.folded_peak_to_peak(t, values, period) == pytest.approx(6e-12, rel=0.05)
    with pytest.raises(ValueError):
        spectrum.folded_peak_to_peak(t[:10], values[:10], period)
