import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 1.0 / 3.84e9


# DCO BANDS

def test_bands_interpolate_in_inverse_square():
    codes = [0, 8]
    f_low = [4.0e9, 3.9e9]
    every, fine0, fine63 = fit.interpolate_bands(codes, f_low, [3.97e9, 3.87e9])
    assert list(every) == list(range(9))
    middle = 1.0 / math.sqrt(0.5 * (1 / 4.0e9**2 + 1 / 3.9e9**2))
    assert fine0[4] == pytest.approx(middle, rel=1e-12)
    assert fine0[0] == pytest.approx(4.0e9) and fine63[8] == pytest.approx(3.87e9)


@pytest.mark.parametrize("bad", [[4.0e9, float("nan")], [4.0e9], [4.0e9, -1.0]])
def test_bands_refuse_missing_or_non_finite(bad):
    with pytest.raises(fit.FitError):
        fit.interpolate_bands([0, 8], bad, [3.9e9, 3.8e9])


def test_band_choice_takes_the_centre_nearest_the_target_in_either_order():
    every = np.array([10, 11])
    near = (3.846e9, 3.836e9)       # centre 3.841 GHz
    far = (3.858e9, 3.838e9)        # centre 3.848 GHz
    fine0 = np.array([near[0], far[0]])
    fine63 = np.array([near[1], far[1]])
    assert fit.choose_band(every, fine0, fine63) == (10, True)
    assert fit.choose_band(every, fine0[::-1], fine63[::-1]) == (11, True)


def test_band_choice_reports_the_nearest_end_when_no_band_holds_the_target():
    every = np.array([0, 1, 2])
    fine0 = np.array([4.30e9, 4.20e9, 4.10e9])
    fine63 = np.array([4.25e9, 4.15e9, 3.87e9])
    assert fit.choose_band(every, fine0, fine63) == (2, False)
    assert fit.choose_band(every, fine0[::-1], fine63[::-1]) == (0, False)


def test_fine_estimate_known_answer():
    f0, f63 = 3.85e9, 3.83e9
    target = 1.0 / math.sqrt(0.5 * (1 / f0**2 + 1 / f63**2))
    assert fit.fine_estimate(f0, f63, target) == pytest.approx(31.5, abs=1e-9)


def test_fine_estimate_refuses_a_bank_that_raises_the_frequency():
    with pytest.raises(fit.FitError):
        fit.fine_estimate(3.83e9, 3.85e9)


def test_fine_step_known_answer_and_sign():
    codes = [14, 15, 16, 17, 18]
    frequencies = [3.8420e9 - 0.34e6 * (c - 14) for c in codes]
    assert fit.mean_fine_step(codes, frequencies) == pytest.approx(0.34e6, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.mean_fine_step(codes, frequencies[::-1])


@pytest.mark.parametrize("frequencies", [[3.84e9], [3.84e9, float("inf")]])
def test_fine_step_refuses_short_or_non_finite(frequencies):
    with pytest.raises(fit.FitError):
        fit.mean_fine_step(list(range(len(frequencies))) if len(frequencies) > 1 else [1], frequencies)


def test_nearest_code_in_either_order():
    assert fit.nearest_code([20, 21], [3.8402e9, 3.8397e9]) == 20
    assert fit.nearest_code([21, 20], [3.8397e9, 3.8402e9]) == 20


def test_window_frequency_takes_the_last_periods():
    t = np.arange(0, 6e-9, PERIOD / 200)
    # 3.8 GHz first, 3.84 GHz from 3 ns
    phase = np.where(t < 3e-9, 3.8e9 * t, 3.8e9 * 3e-9 + 3.84e9 * (t - 3e-9))
    frequency = fit.window_frequency(list(t), list(np.sin(2 * np.pi * phase)), 0.0, 6e-9, 4)
    assert frequency == pytest.approx(3.84e9, rel=1e-5)
    with pytest.raises(fit.FitError):
        fit.window_frequency(list(t), list(np.sin(2 * np.pi * phase)), 5.5e-9, 6e-9, 4)



def test_band_ends_switch_the_fine_lines_once_a_band():
    assert fit.band_ends([0, 16, 32]) == [(0, 0), (0, 63), (16, 63), (16, 0), (32, 0), (32, 63)]


def test_end_wait_waits_for_the_plates_only_where_a_bit_turns_off():
    assert fit.end_wait((16, 0), (32, 0)) == fit.PLATE_NS
    assert fit.end_wait((48, 63), (32, 63)) == fit.PLATE_NS
    assert fit.end_wait((0, 63), (16, 63)) == fit.dco.CARRY_NS
    assert fit.end_wait((0, 0), (0, 63)) == fit.JUMP_NS + fit.CARRY_NS
    assert fit.PLATE_NS > fit.dco.CARRY_NS


def test_settled_frequency_takes_the_warping_out():
    step = PERIOD / 50
    t = np.arange(0, 6e-9, step)
    values = np.sin(2 * np.pi * 3.84e9 * t)
    # a trapezoidal tank that turns by 2 atan(pi f h) a step runs at f
    expected = math.tan(np.pi * 3.84e9 * step) / (np.pi * step)
    found = fit.settled_frequency(t, values, 0.0, 6e-9, 6)
    assert found / 1e6 == pytest.approx(expected / 1e6, abs=0.01)
    assert (found - 3.84e9) / 1e6 == pytest.approx(5.05, abs=0.05)


def test_settled_frequency_refuses_a_short_window():
    t = np.arange(0, 6e-9, PERIOD / 50)
    with pytest.raises(fit.FitError):
        fit.settled_frequency(t, np.sin(2 * np.pi * 3.84e9 * t), 5.0e-9, 6e-9, 6)


def test_unwarped_segments_read_each_segment_and_take_the_warping_out():
    step = PERIOD / 50
    t = np.arange(0, 4e-9, step)
    # 3.85 GHz to 2 ns, 3.83 GHz after
    phase = np.where(t < 2e-9, 3.85e9 * t, 3.85e9 * 2e-9 + 3.83e9 * (t - 2e-9))
    found = fit.unwarped_segments(t, np.sin(2 * np.pi * phase), [0.0, 2.0], 4.0, 0.1)
    expected = [math.tan(np.pi * f * step) / (np.pi * step) for f in (3.85e9, 3.83e9)]
    assert np.array(found) / 1e6 == pytest.approx(np.array(expected) / 1e6, abs=0.01)
    assert (found[0] - found[1]) / 1e6 == pytest.approx(20.05, abs=0.05)


def test_unwarped_segments_refuse_a_segment_without_two_periods():
    t = np.arange(0, 4e-9, PERIOD / 50)
    with pytest.raises(RuntimeError):
        fit.unwarped_segments(t, np.sin(2 * np.pi * 3.84e9 * t), [0.0, 3.7], 4.0, 0.1)


def test_sweep_order_is_blind_to_linear_and_quadratic_drift():
    time = np.arange(len(fit.SWEEP_ORDER)) - 4.0
    code = np.array(fit.SWEEP_ORDER) - 4.0
    assert sorted(fit.SWEEP_ORDER) == list(range(fit.SWEEP_LINES + 1))
    assert time @ code == 0 and (time**2 - np.mean(time**2)) @ code == 0
    # a 0.1 MHz a segment drift leaves a 0.46 MHz step as it is
    frequencies = [3842e6 - 0.46e6 * j + 0.1e6 * k for k, j in enumerate(fit.SWEEP_ORDER)]
    step = fit.mean_fine_step(range(9), fit.in_code_order(fit.SWEEP_ORDER, frequencies))
    assert step / 1e6 == pytest.approx(0.46, abs=1e-6)


def test_in_code_order_sorts_and_refuses_a_mismatch():
    assert fit.in_code_order((2, 0, 1), [3.0, 1.0, 2.0]) == [1.0, 2.0, 3.0]
    with pytest.raises(fit.FitError):
        fit.in_code_order((2, 0, 1), [3.0, 1.0])
    with pytest.raises(fit.FitError):
        fit.in_code_order((2, 2, 1), [3.0, 1.0, 2.0])


def test_drift_removed_refers_every_code_to_the_last_run():
    run = np.arange(9) - 8.0
    line = [3842e6 - 0.46e6 * j for j in fit.SWEEP_ORDER]
    drifting = np.array(line) + 0.08e6 * run - 0.004e6 * run**2
    found = fit.drift_removed(fit.SWEEP_ORDER, drifting)
    assert np.array(found) / 1e6 == pytest.approx(np.array(line) / 1e6, abs=1e-6)
    step = fit.mean_fine_step(range(9), fit.in_code_order(fit.SWEEP_ORDER, found))
    assert step / 1e6 == pytest.approx(0.46, abs=1e-6)


def test_drift_removed_refuses_short_or_non_finite_sweeps():
    with pytest.raises(fit.FitError):
        fit.drift_removed((1, 0, 2), [3.0e9, 3.1e9, 2.9e9])
    with pytest.raises(fit.FitError):
        fit.drift_removed(fit.SWEEP_ORDER, [3.84e9] * 8 + [float("nan")])

# IMPULSE SENSITIVITY

def synthetic_crossings(kicks, delays, count=120, drift=0.0, signs=None):
    index = np.arange(count)
    crossings = index * PERIOD / 2 + 0.1e-9 + drift * index**2
    signs = np.ones(len(kicks)) if signs is None else signs
    for kick, delay, sign in zip(kicks, delays, signs):
        crossings = crossings + np.where(crossings > kick, sign * delay, 0.0)
    return crossings


def test_phase_steps_known_answer():
    kicks = 0.1e-9 + PERIOD * (4.3 + 3.05 * np.arange(12))
    delays = 50e-15 * np.cos(2 * np.pi * np.arange(12) / 12) + 10e-15
    found = fit.phase_steps(synthetic_crossings(kicks, delays), kicks, PERIOD)
    assert np.allclose(found, delays, rtol=0, atol=1e-18)


def test_phase_steps_of_alternating_kicks_survive_a_drifting_period():
    kicks = 0.1e-9 + PERIOD * (4.3 + 3.05 * np.arange(20))
    delays = 50e-15 * np.cos(2 * np.pi * np.arange(20) / 20) + 10e-15
    signs = np.array(fit.kick_signs(20))
    # the period lengthens by 0.1 fs every half period, 1 ps over the record
    crossings = synthetic_crossings(kicks, delays, count=160, drift=0.05e-15, signs=signs)
    found = fit.phase_steps(crossings, kicks, PERIOD, signs)
    assert np.allclose(found, delays, rtol=0, atol=1e-18)
    assert np.mean(found) == pytest.approx(10e-15, abs=1e-17)


def test_phase_steps_refuse_a_bad_sign():
    kicks = 0.1e-9 + PERIOD * (4.3 + 3.05 * np.arange(4))
    with pytest.raises(fit.FitError):
        fit.phase_steps(synthetic_crossings(kicks, np.zeros(4)), kicks, PERIOD, [1, -1, 0, 1])


def test_phase_steps_follow_the_sign_of_the_delay():
    kicks = 0.1e-9 + PERIOD * (4.3 + 3.05 * np.arange(6))
    delays = np.full(6, -30e-15)
    found = fit.phase_steps(synthetic_crossings(kicks, delays), kicks, PERIOD)
    assert np.all(found < 0)
    assert found == pytest.approx(delays, abs=1e-18)


def test_phase_steps_refuse_a_missing_crossing_and_non_finite_input():
    kicks = 0.1e-9 + PERIOD * (4.3 + 3.05 * np.arange(6))
    crossings = synthetic_crossings(kicks, np.zeros(6))
    with pytest.raises(fit.FitError):
        fit.phase_steps(np.delete(crossings, 40), kicks, PERIOD)
    crossings[30] = float("nan")
    with pytest.raises(fit.FitError):
        fit.phase_steps(crossings, kicks, PERIOD)


def test_phase_steps_need_quiet_periods_at_both_ends():
    kicks = 0.1e-9 + PERIOD * np.array([1.0, 10.0])
    with pytest.raises(fit.FitError):
        fit.phase_steps(synthetic_crossings(kicks, [0, 0]), kicks, PERIOD)


def test_isf_sign_rms_and_dc():
    # a later crossing is a phase lag, so a negative phase shift
    rms, dc = fit.isf_summary([1e-15, 1e-15], PERIOD, 1e-15)
    expected = 2 * math.pi * 1e-15 / PERIOD / 1e-15
    assert dc == pytest.approx(-expected)
    assert rms == pytest.approx(expected)
    rms, dc = fit.isf_summary([1e-15, -1e-15], PERIOD, 1e-15)
    assert dc == pytest.approx(0.0, abs=1e-3) and rms == pytest.approx(expected)


def test_isf_over_the_cycle_ignores_a_wrapped_kick():
    # delays of 100 fs cos(2 pi phase) at 21 phases 0.05 apart, the last wrapping onto the first
    phases = (0.05 * np.arange(21)) % 1.0
    delays = 100e-15 * np.cos(2 * np.pi * phases)
    scale = 2 * math.pi / PERIOD / 1e-15 * 1e-15
    rms, dc = fit.isf_summary(delays, PERIOD, 1e-15, phases)
    assert abs(dc) / scale < 0.1
    assert rms / scale == pytest.approx(100 / math.sqrt(2), rel=0.02)
    # the plain mean counts phase 0 twice and reads about 100/21 fs
    _, plain = fit.isf_summary(delays, PERIOD, 1e-15)
    assert -plain / scale == pytest.approx(100 / 21, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.isf_summary(delays, PERIOD, 1e-15, phases[:-1])
    with pytest.raises(fit.FitError):
        fit.isf_summary(delays, PERIOD, 1e-15, phases + 1.0)


@pytest.mark.parametrize("delays", [[1e-15], [1e-15, float("nan")]])
def test_isf_refuses_short_or_non_finite(delays):
    with pytest.raises(fit.FitError):
        fit.isf_summary(delays, PERIOD, 1e-15)


def test_kick_phase_known_answer():
    rises = np.arange(10) * PERIOD
    phases = fit.kick_phases(rises, [3.25 * PERIOD, 5.75 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.75])


# TDC

def tdc_gaps(bin_zero=10e-12, bin_period=12e-12):
    stages = np.arange(40)
    gap_zero = 82e-12 - bin_zero * stages
    gap_period = 342e-12 - bin_period * stages
    threshold = 4e-12
    zero_code = int(np.sum(gap_zero > threshold))
    period_code = int(np.sum(gap_period > threshold))
    return gap_zero, gap_period, zero_code, period_code


def test_tdc_edges_known_answer():
    gap_zero, gap_period, zero_code, period_code = tdc_gaps()
    assert (zero_code, period_code) == (8, 29)
    reduced = fit.tdc_reduce(gap_zero, gap_period, zero_code, period_code)
    # bracket (2, 6) ps, so the threshold is 4 ps
    assert reduced["threshold"] == pytest.approx(4e-12)
    assert reduced["edges"][0] == pytest.approx(-78e-12)
    assert reduced["edges"][8] == pytest.approx(2e-12)
    # bins below the zero-skew code come from that cycle, the rest from mode 1
    assert reduced["bins"][7] == pytest.approx(10e-12) and reduced["bins"][8] == pytest.approx(12e-12)
    assert reduced["lock"] == pytest.approx(-3e-12)
    assert len(reduced["edges"]) == 40 and np.all(np.diff(reduced["edges"]) > 0)


def test_tdc_refuses_diverging_lines():
    gap_zero, gap_period, zero_code, period_code = tdc_gaps()
    with pytest.raises(fit.FitError):
        fit.tdc_reduce(gap_zero[::-1], gap_period[::-1], zero_code, period_code)


@pytest.mark.parametrize("change", ["nan", "short", "code"])
def test_tdc_refuses_bad_input(change):
    gap_zero, gap_period, zero_code, period_code = tdc_gaps()
    if change == "nan":
        gap_zero[3] = float("nan")
    elif change == "short":
        gap_period = gap_period[:-1]
    else:
        zero_code = 0
    with pytest.raises(fit.FitError):
        fit.tdc_reduce(gap_zero, gap_period, zero_code, period_code)


def test_tdc_lock_point_shift_sign():
    gap = np.linspace(80e-12, -300e-12, 40)
    # gaps 1 ps wider at the higher supply (the start line gains on the stop
    # line) move the code-8 centre 1 ps towards ckr leading
    assert fit.lock_point_shift(gap, gap + 1e-12) == pytest.approx(-1e-12)
    assert fit.lock_point_shift(gap + 1e-12, gap) == pytest.approx(1e-12)
    with pytest.raises(fit.FitError):
        fit.lock_point_shift(gap, gap[:5])


# NOISE

def test_noise_density_and_flicker_corner_known_answer():
    f, amplitude = fit.read_spectrum(CASES / "fit_spectrum.txt")
    assert fit.noise_density(f, amplitude, 1e6) == pytest.approx(1e-20 + 1e-22, rel=1e-3)
    # flicker 1e-14/f meets twice a floor of 1.01e-22 near 99 MHz
    assert fit.flicker_corner(f, amplitude) == pytest.approx(1e-14 / 1.02e-22, rel=0.05)


@pytest.mark.parametrize("name", ["fit_spectrum_garbled.txt", "fit_spectrum_nan.txt",
                                  "fit_spectrum_extra_column.txt", "fit_spectrum_missing.txt"])
def test_spectrum_refuses_bad_files(name):
    with pytest.raises((fit.FitError, ValueError, OSError)):
        fit.read_spectrum(CASES / name)


def test_flicker_corner_needs_the_floor_inside_the_sweep():
    f = np.logspace(3, 6, 10)
    with pytest.raises(fit.FitError):
        fit.flicker_corner(f, np.sqrt(1e-14 / f))


def test_bias_floor_lies_below_the_sweep_top():
    # a white floor of 1.7e-23 that rolls off above 10 GHz, as the bias path does
    sweep = 10 ** np.arange(3, 10.05, 0.1)
    power = 1e-15 / sweep + 1.7e-23 / (1 + (sweep / 1e10) ** 2)
    with pytest.raises(fit.FitError):
        fit.flicker_corner(sweep, np.sqrt(power))
    kept = sweep <= fit.NOISE_TOP_HZ
    floor = power[kept].min()
    assert floor * 1e24 == pytest.approx(14.9, abs=0.1)
    corner = fit.flicker_corner(sweep[kept], np.sqrt(power[kept]))
    assert corner / 1e6 == pytest.approx(1e-15 / (2 * floor - 1.7e-23) / 1e6, rel=0.05)


def test_noise_density_outside_the_sweep_raises():
    f, amplitude = fit.read_spectrum(CASES / "fit_spectrum.txt")
    with pytest.raises(fit.FitError):
        fit.noise_density(f, amplitude, 1e2)


# DIVIDER

def test_ckr_latency_known_answer():
    t = np.arange(0, 20e-9, PERIOD / 100)
    tank = np.sin(2 * np.pi * t / PERIOD)
    # the retimer's early stage rises 0.3 period after a falling tank crossing,
    # and ckr follows that falling crossing by 95 ps
    falls = (np.arange(80) + 0.5) * PERIOD
    launch = falls[[10, 42]]
    early = np.where((t > launch[0] + 0.3 * PERIOD) & (t < launch[0] + 8 * PERIOD), 1.0, -1.0)
    early = np.where((t > launch[1] + 0.3 * PERIOD) & (t < launch[1] + 8 * PERIOD), 1.0, early)
    ckr = np.zeros_like(t)
    for edge in launch + 95e-12:
        ckr = np.where((t >= edge) & (t < edge + 2e-9), 1.8, ckr)
    latencies = fit.ckr_latencies(t, tank, early, ckr, 1.8, 0.0, 20e-9, PERIOD)
    assert latencies == pytest.approx([95e-12, 95e-12], abs=0.5e-12)


def test_flicker_corner_ignores_a_rising_tail():
    f = np.logspace(3, 10, 36)
    power = 1e-14 / f + 1e-22 + 3e-42 * f**2
    # the tail lifts the top of the sweep above twice the floor, which lies near 1 GHz
    expected = 1e-14 / (2 * power.min() - 1e-22)
    assert power[-1] > 2 * power.min()
    assert fit.flicker_corner(f, np.sqrt(power)) == pytest.approx(expected, rel=0.05)


def line_waves(stages=4, cycles=3):
    """Start and stop nodes with known arrivals, ref period 8 ns, stop 12 ps behind at stage 0."""
    t = np.arange(0, cycles * 8e-9, 1e-12)
    waves = {"time": t, "vtdc": np.full(t.size, 1.8)}

    def pulses(first):
        level = np.zeros(t.size)
        for cycle in range(cycles):
            rise = cycle * 8e-9 + first
            ramp = np.clip((t - rise) / 20e-12, 0.0, 1.0) * np.clip((rise + 3e-9 - t) / 20e-12, 0.0, 1.0)
            level = np.maximum(level, 1.8 * ramp)
        return level

    for k in range(stages):
        waves[f"s{k}"] = pulses(1e-9 + 30e-12 * k)
        waves[f"f{k}"] = pulses(1e-9 + 12e-12 + 19e-12 * k)
        waves[f"therm{k}"] = np.full(t.size, 1.8 if k < 2 else 0.0)
    waves["done"] = pulses(4e-9)
    return waves


def test_tdc_cycles_read_gaps_and_codes(monkeypatch):
    monkeypatch.setattr(fit, "TDC_STAGES", 4)
    cycles = fit.tdc_cycles(line_waves(), (2, 3))
    code, gaps = cycles[3]
    assert code == 2
    assert gaps == pytest.approx(12e-12 - 11e-12 * np.arange(4), abs=0.01e-12)


def test_tdc_cycles_refuse_a_missing_cycle(monkeypatch):
    monkeypatch.setattr(fit, "TDC_STAGES", 4)
    with pytest.raises(fit.FitError):
        fit.tdc_cycles(line_waves(cycles=2), (3,))


# ENVIRONMENT AND LOGS

def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1.8")
    assert fit.corner_environment()["vdd"] == 1.8
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(fit.FitError):
        fit.corner_environment()


@pytest.mark.parametrize("text", ["delay_ps = nan\n", "delay_ps = 1.2x\n", "other = 3\n"])
def test_log_value_refuses_garbled_or_missing(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(fit.FitError):
        fit.log_value(tmp_path, "run", "delay_ps")


def test_log_value_reads_its_own_name_only(tmp_path):
    (tmp_path / "run.log").write_text("delay_ps_per_mv = -0.18\ndelay_ps = 58.8\n")
    assert fit.log_value(tmp_path, "run", "delay_ps") == 58.8
    assert fit.log_value(tmp_path, "run", "delay_ps_per_mv") == -0.18


def test_measure_corner_refuses_an_unknown_step_or_a_loop_without_preset(tmp_path):
    with pytest.raises(fit.FitError):
        fit.measure_corner(tmp_path, step="coarse")
    with pytest.raises(fit.FitError):
        fit.measure_corner(tmp_path, step="loop")


def test_cycle_spread_sees_amplitude_and_period_modulation():
    t = np.arange(0, 20e-9, PERIOD / 200)
    steady = np.sin(2 * np.pi * t / PERIOD)
    period_pp, peak_pp = fit.cycle_spread(t, steady, 1e-9, 19e-9)
    assert period_pp < 1e-15 and peak_pp < 1e-3
    envelope = 1.0 + 0.2 * np.sin(2 * np.pi * 200e6 * t)
    period_pp, peak_pp = fit.cycle_spread(t, envelope * steady, 1e-9, 19e-9)
    assert peak_pp == pytest.approx(0.4, abs=0.02)


def test_dco_deck_presets_the_amplitude_loop():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    text, saved = fit.dco_deck(env, [(0.0, 25, fit.thermometer(34))], amplitude=0.65)
    assert ".ic v(xdco.xcore.amp_out)=0.6500" in text
    assert len(saved) == len(fit.DCO_VECTORS) and saved[-1] == "v(xdco.xcore.amp_out)"
    text, _ = fit.dco_deck(env, [(0.0, 25, fit.thermometer(34))])
    assert ".ic v(xdco.xcore.amp_out)=0.7200" in text


def test_window_mean_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    level = 0.70 + 0.02 * (t > 5e-9)
    assert fit.window_mean(t, level, 6e-9, 9e-9) * 1e3 == pytest.approx(720.0, abs=0.1)
    assert fit.window_mean(t, level, 0.0, 10e-9) * 1e3 == pytest.approx(710.0, abs=0.2)
    with pytest.raises(fit.FitError):
        fit.window_mean(t, level, 11e-9, 12e-9)
    with pytest.raises(fit.FitError):
        fit.window_mean(t, np.where(t > 5e-9, np.nan, level), 4e-9, 6e-9)


def test_line_residual_known_answer():
    codes = np.arange(6)
    frequencies = 3.84e9 - 0.33e6 * codes + 0.1e6 * np.array([1, -1, 1, -1, 1, -1])
    assert fit.line_residual(codes, frequencies) == pytest.approx(0.1e6, rel=0.1)
    assert fit.line_residual(codes, 3.84e9 - 0.33e6 * codes) < 1.0


# SUPPLY PUSHING

def synthetic_tank(t, f):
    dt = t[1] - t[0]
    return np.sin(2 * math.pi * np.cumsum(f) * dt)


def synthetic_push(settled, fast, tau, rail, step_at=10e-9, stop=80e-9, step_v=0.05):
    """A tank that follows vdd through one pole and a rail that creeps up after the step."""
    t = np.arange(0.0, stop, PERIOD / 200)
    since = np.clip(t - step_at, 0.0, None)
    after = t > step_at
    rail_wave = 1.35 + np.where(after, 0.2 * since * 1e6, 0.0)
    direct = settled + (fast - settled) * np.exp(-since / tau)
    f = 3.84e9 + step_v * direct * after + rail * (rail_wave - 1.35)
    return t, synthetic_tank(t, f), rail_wave, step_at, step_v


def test_supply_pushing_reads_the_direct_share_with_the_rail_known():
    t, tank, rail_wave, step_at, step_v = synthetic_push(settled=16e6, fast=-10e6, tau=12e-9, rail=30e6)
    windows = fit.frequency_windows(t, tank, rail_wave, 1e-9, t[-1], 4)
    pushing = fit.supply_pushing(windows, step_at, step_v, 30e6)
    assert pushing["direct_hz_per_v"] / 1e6 == pytest.approx(16.0, abs=0.3)
    assert pushing["direct_fast_hz_per_v"] / 1e6 == pytest.approx(-10.0, abs=1.0)
    assert pushing["direct_tau_s"] * 1e9 == pytest.approx(12.0, rel=0.15)
    assert pushing["unsettled_share"] < 0.01


def test_supply_pushing_takes_the_rail_share_out():
    t, tank, rail_wave, step_at, step_v = synthetic_push(settled=16e6, fast=16e6, tau=12e-9, rail=30e6)
    windows = fit.frequency_windows(t, tank, rail_wave, 1e-9, t[-1], 4)
    pushing = fit.supply_pushing(windows, step_at, step_v, 30e6)
    assert pushing["direct_hz_per_v"] / 1e6 == pytest.approx(16.0, abs=0.3)
    assert pushing["direct_fast_hz_per_v"] == pushing["direct_hz_per_v"]
    # left in, the rail's creep reads as a share on vdd that never settles
    with pytest.raises(fit.FitError):
        fit.supply_pushing(windows, step_at, step_v, 0.0)


def test_supply_pushing_refuses_a_share_that_does_not_settle_or_short_windows():
    t, tank, rail_wave, step_at, step_v = synthetic_push(settled=60e6, fast=-10e6, tau=2e-6, rail=0.0)
    windows = fit.frequency_windows(t, tank, rail_wave, 1e-9, t[-1], 4)
    with pytest.raises(fit.FitError):
        fit.supply_pushing(windows, step_at, step_v, 0.0)
    with pytest.raises(fit.FitError):
        fit.supply_pushing([w for w in windows if w[1] < step_at + 5e-9], step_at, step_v, 0.0)


def synthetic_pulse(rail, drift, pulse_at=5e-9, width=15e-9, stop=35e-9):
    """A rail pulled down through an RC while a current pulse lasts, and a drifting tank."""
    t = np.arange(0.0, stop, PERIOD / 200)
    droop = np.zeros_like(t)
    on = (t > pulse_at) & (t <= pulse_at + width)
    droop[on] = -15e-3 * (1 - np.exp(-(t[on] - pulse_at) / 6e-9))
    off = t > pulse_at + width
    droop[off] = -15e-3 * (1 - math.exp(-width / 6e-9)) * np.exp(-(t[off] - pulse_at - width) / 6e-9)
    rail_wave = 1.35 + droop
    f = 3.84e9 + drift * t + rail * droop
    return t, synthetic_tank(t, f), rail_wave, pulse_at


def test_rail_pushing_reads_the_rail_through_a_drift():
    t, tank, rail_wave, pulse_at = synthetic_pulse(rail=30e6, drift=-20e6 / 1e-6)
    pushing = fit.rail_pushing(fit.frequency_windows(t, tank, rail_wave, 1e-9, t[-1], 4), pulse_at)
    assert pushing["rail_hz_per_v"] / 1e6 == pytest.approx(30.0, abs=1.5)
    assert pushing["drift_hz_per_s"] * 1e-12 == pytest.approx(-20.0, abs=1.0)


def test_rail_pushing_refuses_a_rail_that_does_not_move():
    t, tank, rail_wave, pulse_at = synthetic_pulse(rail=30e6, drift=0.0)
    windows = fit.frequency_windows(t, tank, np.full_like(t, 1.35), 1e-9, t[-1], 4)
    with pytest.raises(fit.FitError):
        fit.rail_pushing(windows, pulse_at)
    with pytest.raises(fit.FitError):
        fit.rail_pushing([w for w in windows if w[1] < pulse_at + 3e-9], pulse_at)


def test_rail_transfer_file_is_read_and_checked(tmp_path):
    good = tmp_path / "rail.txt"
    good.write_text("1e4 0.01 1e4 -1.0 1e4 0.1\n1e5 0.02 1e5 -10.0 1e5 0.3\n")
    f, gain, phase, vref = fit.read_rail_transfer(good)
    assert list(f) == [1e4, 1e5] and gain[1] == pytest.approx(0.02, abs=0) and phase[1] == pytest.approx(-10.0, abs=0)
    assert vref[1] == pytest.approx(0.3, abs=0)
    for text in ("1e4 0.01 1e4 -1.0 1e4 0.1\n", "1e4 0.0 1e4 -1.0 1e4 0.1\n1e5 0.02 1e5 -10.0 1e5 0.3\n",
                 "1e4 0.01 1e4 -1.0\n1e5 0.02 1e5 -10.0\n"):
        good.write_text(text)
        with pytest.raises(fit.FitError):
            fit.read_rail_transfer(good)
