from pathlib import Path

import numpy as np
import pytest

from deltank import measure

CASES = Path(__file__).parent / "cases"
F_DCO = 3.84e9


def sine(frequency, cycles, points_per_cycle=200, delay=0.0):
    t = np.arange(cycles * points_per_cycle + 1) / (frequency * points_per_cycle)
    return t, np.sin(2 * np.pi * frequency * (t - delay))


# READ_WRDATA

def test_wrdata_pairs_map_to_names_in_order():
    data = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(a)", "v(b)"])
    assert np.allclose(data["time"], [0, 1e-10, 2e-10, 3e-10, 4e-10], rtol=0, atol=1e-22)
    assert np.allclose(data["v(a)"], [0, 0.25, 0.5, 0.75, 1.0])
    assert np.allclose(data["v(b)"], 1.8)


def test_wrdata_swapped_names_swap_columns():
    data = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(b)", "v(a)"])
    assert data["v(b)"][-1] == pytest.approx(1.0)
    assert data["v(a)"][-1] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_short_row.txt",
                                  "wrdata_garbled.txt", "wrdata_backwards.txt"])
def test_wrdata_bad_file_raises(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_wrdata_wrong_vector_count_raises():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(a)"])


# CROSSINGS

def test_sine_crossings_rise_and_fall_at_known_times():
    t, v = sine(F_DCO, 4)
    period = 1 / F_DCO
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    # The first point sits exactly on zero and is not counted as a crossing.
    assert np.allclose(rises, period * np.arange(1, 4), rtol=0, atol=1e-16)
    assert np.allclose(falls, period * (np.arange(4) + 0.5), rtol=0, atol=1e-16)


def test_ramp_crossing_is_interpolated():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.4, 1.2])
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([1.625e-9], rel=1e-12)
    assert measure.crossings(t, v, 0.9, "fall").size == 0
    assert measure.crossings(t[::-1] * -1, v[::-1], 0.9, "fall") == pytest.approx([-1.625e-9], rel=1e-12)


def test_crossings_bad_edge_or_shape_raises():
    t, v = sine(F_DCO, 2)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "both")
    with pytest.raises(ValueError):
        measure.crossings(t, v[:-1], 0.0)


# FREQUENCY

def test_dco_sine_frequency():
    t, v = sine(F_DCO, 40, delay=13e-12)
    assert measure.frequency_hz(t, v, 0.0, 0.0, t[-1]) == pytest.approx(F_DCO, rel=1e-6)


def test_frequency_uses_the_window_only():
    t1, v1 = sine(F_DCO, 20)
    t2, v2 = sine(F_DCO / 2, 20)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    assert measure.frequency_hz(t, v, 0.0, 0.0, t1[-1]) == pytest.approx(F_DCO, rel=1e-6)
    assert measure.frequency_hz(t, v, 0.0, t1[-1] + 1e-15, t[-1]) == pytest.approx(F_DCO / 2, rel=1e-6)


def test_frequency_with_too_few_cycles_raises():
    t, v = sine(F_DCO, 10)
    with pytest.raises(ValueError):
        measure.frequency_hz(t, v, 0.0, 0.0, 2.5 / F_DCO)


# PHASE ERRORS

def test_late_ckr_reads_positive():
    ref = np.arange(5) / 120e6
    assert np.allclose(measure.phase_errors_ps(ref, ref + 100e-12), 100.0)


def test_early_ckr_reads_negative():
    ref = np.arange(5) / 120e6
    assert np.allclose(measure.phase_errors_ps(ref, ref - 100e-12), -100.0)


def test_nearest_ckr_edge_is_taken_per_reference_edge():
    ref = np.array([10e-9, 20e-9, 30e-9])
    ckr = np.array([9.95e-9, 10.3e-9, 20.02e-9, 29.7e-9, 30.4e-9])
    assert measure.phase_errors_ps(ref, ckr) == pytest.approx([-50.0, 20.0, -300.0], abs=1e-6)
    assert measure.phase_errors_ps(ref, ckr[::-1]) == pytest.approx([-50.0, 20.0, -300.0], abs=1e-6)


def test_phase_errors_without_edges_raise():
    with pytest.raises(ValueError):
        measure.phase_errors_ps([1e-9], [])
    with pytest.raises(ValueError):
        measure.phase_errors_ps([], [1e-9])


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_phase_errors_with_non_finite_edges_raise(bad):
    ref = np.arange(5) / 120e6
    with pytest.raises(ValueError):
        measure.phase_errors_ps(np.append(ref, bad), ref + 100e-12)
    with pytest.raises(ValueError):
        measure.phase_errors_ps(ref, np.append(ref + 100e-12, bad))


# THERMOMETER CODE AND SAMPLING

def test_thermometer_code_counts_ones():
    assert measure.thermometer_code([1, 1, 1, 0, 0, 0]) == 3
    assert measure.thermometer_code([0] * 40) == 0
    words = np.array([[1] * 8 + [0] * 32, [1] * 20 + [0] * 20])
    assert list(measure.thermometer_code(words)) == [8, 20]


def test_thermometer_code_rejects_non_bits():
    with pytest.raises(ValueError):
        measure.thermometer_code([1, 2, 0])
    with pytest.raises(ValueError):
        measure.thermometer_code([])


def test_sample_bits_reads_each_node_at_each_time():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    nodes = {
        "therm0": np.array([0.0, 1.8, 1.8, 1.8]),
        "therm1": np.array([0.0, 0.0, 1.8, 1.8]),
        "therm2": np.array([1.8, 0.0, 0.0, 0.0]),
    }
    bits = measure.sample_bits(t, nodes, [0.9e-9, 2.5e-9], 0.9)
    assert bits.tolist() == [[1, 0, 0], [1, 1, 0]]
    assert list(measure.thermometer_code(bits)) == [1, 2]


def test_sample_bits_outside_the_waveform_raises():
    t = np.array([0.0, 1e-9])
    with pytest.raises(ValueError):
        measure.sample_bits(t, {"therm0": np.array([0.0, 1.8])}, [2e-9], 0.9)
    with pytest.raises(ValueError):
        measure.sample_bits(t, {"therm0": np.array([0.0, 1.8, 1.8])}, [0.5e-9], 0.9)


# RESIDUAL

def test_residual_takes_the_largest_error_of_the_last_codes():
    early_worst = [8, 10, 8, 7, 8, 8, 8, 8, 8, 8]
    late_worst = [8, 8, 8, 8, 8, 8, 8, 8, 7, 10]
    assert measure.residual_lsb(early_worst, 8) == 2
    assert measure.residual_lsb(late_worst, 8) == 2
    assert measure.residual_lsb([8, 8, 8, 8, 8, 8, 8, 8, 5, 9], 8) == 3
    assert measure.residual_lsb([9, 8, 8, 8, 8, 8, 8, 8, 8, 5], 8) == 3


def test_residual_ignores_codes_before_the_last():
    codes = [40, 30] + [8] * 9 + [9]
    assert measure.residual_lsb(codes, 8) == 1
    assert measure.residual_lsb(codes, 8, last=12) == 32


def test_residual_with_too_few_codes_raises():
    with pytest.raises(ValueError):
        measure.residual_lsb([8] * 9, 8)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_residual_with_non_finite_input_raises(bad):
    with pytest.raises(ValueError):
        measure.residual_lsb([8] * 9 + [bad], 8)
    with pytest.raises(ValueError):
        measure.residual_lsb([bad] + [8] * 10, 8)
    with pytest.raises(ValueError):
        measure.residual_lsb([8] * 10, bad)


# HOLD RULE

def test_hold_entry_is_the_first_comparison_of_the_held_run():
    phase = [100.0, 40.0, 12.0, -11.0, 4.0, 12.0, 2.0, 3.0, 1.0, 0.5]
    assert measure.hold_entry(phase, 0.0, 11.5, hold=4) == 6
    assert measure.hold_entry(phase, 0.0, 12.0, hold=4) == 2


def test_hold_entry_reads_the_band_about_the_lock_phase():
    phase = [80.0, 30.0, 21.0, 19.0, 22.0, 20.0]
    assert measure.hold_entry(phase, 20.0, 2.0, hold=4) == 2
    assert measure.hold_entry(phase, -20.0, 2.0, hold=4) is None


def test_hold_entry_needs_the_whole_hold():
    phase = [50.0] + [0.0] * 11
    assert measure.hold_entry(phase, 0.0, 10.0, hold=12) is None
    assert measure.hold_entry(phase + [0.0], 0.0, 10.0, hold=12) == 1


def test_hold_entry_restarts_after_an_excursion():
    phase = [0.0] * 5 + [30.0] + [0.0] * 5
    assert measure.hold_entry(phase, 0.0, 10.0, hold=5) == 0
    assert measure.hold_entry(phase, 0.0, 10.0, hold=6) is None
    assert measure.hold_entry(phase[1:] + [0.0], 0.0, 10.0, hold=5) == 5


@pytest.mark.parametrize("phase, lock, band", [
    ([0.0, np.nan, 0.0], 0.0, 10.0),
    ([0.0, 0.0, 0.0], np.inf, 10.0),
    ([0.0, 0.0, 0.0], 0.0, 0.0),
    ([[0.0, 0.0]], 0.0, 10.0),
])
def test_hold_entry_with_bad_input_raises(phase, lock, band):
    with pytest.raises(ValueError):
        measure.hold_entry(phase, lock, band, hold=2)


# STEP AGREEMENT

def test_agreement_reads_the_largest_difference_in_percent_of_the_step():
    transistor = [100.0, 60.0, 20.0] + [0.0] * 25
    model = [100.0, 45.0, 20.0] + [0.0] * 25
    found = measure.step_agreement(model, transistor, 0.0, 10.0, 100.0)
    assert found["error_pct"] == pytest.approx(15.0, abs=1e-9)
    assert found["cycle"] == 1
    assert found["compared"] == 20
    found = measure.step_agreement(transistor, model, 0.0, 10.0, 50.0)
    assert found["error_pct"] == pytest.approx(30.0, abs=1e-9)


def test_agreement_runs_until_both_phases_hold():
    transistor = [100.0] * 15 + [0.0] * 15
    model = [100.0] * 10 + [0.0] * 20
    found = measure.step_agreement(model, transistor, 0.0, 10.0, 100.0, hold=12)
    assert found["entry_transistor"] == 15 and found["entry_model"] == 10
    assert found["compared"] == 27
    assert found["error_pct"] == pytest.approx(100.0, abs=1e-9)
    assert found["cycle"] == 10


def test_agreement_is_not_cut_where_the_difference_is_small():
    transistor = [100.0] * 3 + [0.0] * 12 + [0.0] * 2 + [8.0] * 13
    model = [100.0] * 3 + [0.0] * 27
    found = measure.step_agreement(model, transistor, 0.0, 10.0, 100.0, hold=12)
    assert found["compared"] == 20
    assert found["error_pct"] == pytest.approx(8.0, abs=1e-9)
    assert found["cycle"] == 17


def test_agreement_with_a_run_too_short_or_never_held_raises():
    held = [100.0] * 10 + [0.0] * 12
    with pytest.raises(ValueError):
        measure.step_agreement(held, held[:21], 0.0, 10.0, 100.0)
    with pytest.raises(ValueError):
        measure.step_agreement(held, [100.0] * 40, 0.0, 10.0, 100.0)
    with pytest.raises(ValueError):
        measure.step_agreement(held, held, 0.0, 10.0, 0.0)
    with pytest.raises(ValueError):
        measure.step_agreement(held, [np.nan] + held[1:], 0.0, 10.0, 100.0)


def test_agreement_holds_each_phase_about_its_own_lock_phase():
    transistor = [100.0] * 3 + [-6.0] * 20
    model = [100.0] * 5 + [4.0] * 18
    found = measure.step_agreement(model, transistor, (4.0, -6.0), 2.0, 100.0, hold=12)
    assert found["entry_model"] == 5 and found["entry_transistor"] == 3
    assert found["compared"] == 20
    assert found["error_pct"] == pytest.approx(106.0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.step_agreement(model, transistor, (-6.0, 4.0), 2.0, 100.0, hold=12)


# CODE TRANSITION

def test_transition_lies_between_the_two_codes():
    phase = [40.0, 25.0, 12.0, 6.0, -1.0, 3.0, 9.0, 5.0]
    codes = [11, 10, 9, 8, 8, 8, 9, 8]
    assert measure.code_transition_ps(phase, codes, 8) == pytest.approx(7.5, abs=1e-9)
    assert measure.code_transition_ps(phase, codes, 9) == pytest.approx(18.5, abs=1e-9)


@pytest.mark.parametrize("phase, codes", [
    ([10.0, 5.0, 0.0], [9, 9, 9]),
    ([10.0, 5.0, 0.0], [8, 8, 7]),
    ([10.0, 5.0, 12.0], [9, 8, 8]),
    ([10.0, np.nan, 0.0], [9, 8, 8]),
    ([10.0, 5.0], [9, 8, 8]),
])
def test_transition_without_both_sides_or_out_of_order_raises(phase, codes):
    with pytest.raises(ValueError):
        measure.code_transition_ps(phase, codes, 8)
