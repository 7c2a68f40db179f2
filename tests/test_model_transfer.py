import math

import numpy as np
import pytest

from model import noise, transfer

F_REF = 120e6


def test_continuous_type2_with_unit_damping_peaks_at_1_25_db():
    f = np.geomspace(1e3, 1e9, 200000)
    peak = 20 * np.log10(np.abs(transfer.continuous_type2(f, 1e6, 1.0)).max())
    assert peak == pytest.approx(1.25, abs=0.01)


def test_tracking_gains_give_the_stated_loop():
    bandwidth, peaking = transfer.bandwidth_and_peaking(0.095, 0.0009, F_REF)
    assert bandwidth == pytest.approx(3.24e6, rel=0.01)
    low, peak_low = transfer.bandwidth_and_peaking(0.095 * 0.85, 0.0009 * 0.85, F_REF)
    high, peak_high = transfer.bandwidth_and_peaking(0.095 * 1.15, 0.0009 * 1.15, F_REF)
    assert low == pytest.approx(2.54e6, rel=0.01)
    assert high == pytest.approx(4.07e6, rel=0.01)
    assert max(peaking, peak_low, peak_high) == pytest.approx(0.80, abs=0.02)


def test_latency_raises_the_peaking():
    _, two = transfer.bandwidth_and_peaking(0.10, 0.0011, F_REF, latency=2)
    _, three = transfer.bandwidth_and_peaking(0.10, 0.0011, F_REF, latency=3)
    assert three > two


def test_register_gains_give_alpha_and_rho():
    alpha, rho = transfer.gains(2731, (138, 10), (168, 9), 0.34e6, 11.2e-12, 3.84e9, F_REF)
    assert alpha == pytest.approx(0.0947, abs=0.0005)
    assert rho == pytest.approx(0.0009, abs=0.00002)
    # a TDC step twice as wide halves both
    wide = transfer.gains(2731, (138, 10), (168, 9), 0.34e6, 22.4e-12, 3.84e9, F_REF)
    assert wide == pytest.approx((alpha / 2, rho / 2))


def test_unstable_or_empty_loops_raise():
    assert transfer.stable(0.095, 0.0009)
    assert not transfer.stable(0.6, 0.01)
    with pytest.raises(ValueError):
        transfer.bandwidth_and_peaking(0.6, 0.01, F_REF)
    with pytest.raises(ValueError):
        transfer.bandwidth_and_peaking(float("nan"), 0.001, F_REF)
    with pytest.raises(ValueError):
        transfer.bandwidth_and_peaking(0.0, 0.001, F_REF)


# NOISE

NOISE = {
    "isf_rms_rad_per_c": 1e11, "isf_dc_rad_per_c": 0.0,
    "pair_a2_per_hz_1mhz": 1e-22, "pair_white_a2_per_hz": 1e-22,
    "bias_a2_per_hz_1mhz": 0.0, "bias_white_a2_per_hz": 0.0, "bias_mirror_ratio": 4.0,
    "tdc_jitter_rms_s": 0.3e-12, "ref_buffer_jitter_rms_s": 0.4e-12,
}


def test_hajimiri_known_answer():
    # two devices of 1e-22 A^2/Hz at 1e11 rad/C: 1e22 * 2e-22 / (2 (2 pi 1e6)^2)
    expected = 10 * math.log10(1e22 * 2e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    total, shares = noise.dco_phase_noise_dbc(NOISE)
    assert total == pytest.approx(expected, abs=1e-9)
    assert shares["pair"] == pytest.approx(expected, abs=1e-9)
    louder = dict(NOISE, pair_a2_per_hz_1mhz=2e-22, pair_white_a2_per_hz=2e-22)
    assert noise.dco_phase_noise_dbc(louder)[0] - total == pytest.approx(3.01, abs=0.01)


def test_flicker_meets_the_dc_isf():
    flicker = dict(NOISE, pair_a2_per_hz_1mhz=3e-22)
    assert noise.dco_phase_noise_dbc(flicker)[0] == pytest.approx(noise.dco_phase_noise_dbc(NOISE)[0])
    with_dc = dict(flicker, isf_dc_rad_per_c=1e11)
    assert noise.dco_phase_noise_dbc(with_dc)[0] - noise.dco_phase_noise_dbc(NOISE)[0] == pytest.approx(10 * math.log10(3), abs=0.01)


def test_bias_noise_meets_the_dc_isf_of_both_sides():
    quiet_bias = noise.dco_phase_noise_dbc(NOISE)[0]
    biased = dict(NOISE, isf_dc_rad_per_c=1e10, bias_a2_per_hz_1mhz=1e-24, bias_white_a2_per_hz=1e-24)
    total, shares = noise.dco_phase_noise_dbc(biased)
    # 16 x 1e-24 A^2/Hz through (2 x 1e10)^2 rad^2/C^2
    assert shares["bias"] == pytest.approx(10 * math.log10(4e20 * 16e-24 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-9)
    assert total > quiet_bias


def test_noise_entries_that_must_raise():
    for key in ("isf_rms_rad_per_c", "pair_white_a2_per_hz", "bias_mirror_ratio"):
        broken = dict(NOISE)
        del broken[key]
        with pytest.raises(ValueError):
            noise.dco_phase_noise_dbc(broken)
    with pytest.raises(ValueError):
        noise.dco_phase_noise_dbc(dict(NOISE, pair_a2_per_hz_1mhz=float("nan")))
    with pytest.raises(ValueError):
        noise.timing_noise_s({"isf_rms_rad_per_c": 1.0})
    with pytest.raises(ValueError):
        noise.timing_noise_s({"tdc_jitter_rms_s": -1e-12})


def test_timing_sources_add_in_rss():
    sigma, names = noise.timing_noise_s(NOISE)
    assert sigma == pytest.approx(0.5e-12)
    assert names == ["ref_buffer_jitter_rms_s", "tdc_jitter_rms_s"]


def test_white_fm_step_matches_the_accumulated_jitter():
    # sigma_t^2 = (df/f0)^2 L tau for a 1/f^2 profile
    cycles = noise.white_fm_cycles(-118.0, 1e6, F_REF)
    seconds = cycles / 3.84e9
    expected = math.sqrt((1e6 / 3.84e9) ** 2 * 10 ** (-11.8) / F_REF)
    assert seconds == pytest.approx(expected, rel=1e-9)


def test_sigma_delta_share_scales_with_the_fine_step():
    one = noise.sigma_delta_jitter_s(0.095, 0.0009, 0.34e6, 3.84e9, F_REF)
    two = noise.sigma_delta_jitter_s(0.095, 0.0009, 0.68e6, 3.84e9, F_REF)
    assert two == pytest.approx(2 * one)
    # the open-loop white error is 0.213 ps, and the loop's error transfer keeps most of it
    assert 0.15e-12 < one < 0.3e-12


def linear_loop_grows(alpha, rho, latency, integral_delay, cycles=4000):
    """Time-domain run of the same loop from one phase kick."""
    phase = np.zeros(cycles)
    frequency = np.zeros(cycles)
    integral = 0.0
    phase[0] = 1.0
    for n in range(cycles - 1):
        if n - latency - integral_delay >= 0:
            integral += rho * phase[n - latency - integral_delay]
        proportional = alpha * phase[n - latency] if n >= latency else 0.0
        frequency[n] = proportional + integral
        phase[n + 1] = phase[n] - frequency[n]
    return abs(phase[-200:]).max() > 1.0


@pytest.mark.parametrize("alpha, latency, delay", [(0.095, 3, 0), (0.095, 5, 1), (0.3, 5, 1), (0.4, 3, 0), (0.5, 3, 0)])
def test_stability_agrees_with_a_time_domain_run(alpha, latency, delay):
    assert transfer.stable(alpha, 0.0009, latency, delay) == (not linear_loop_grows(alpha, 0.0009, latency, delay))
