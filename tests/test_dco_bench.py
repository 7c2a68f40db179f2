import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_TANK = 3.84e9


def trapezoidal_tank(frequency, steps):
    """An ideal LC tank integrated by the trapezoidal rule over the given steps."""
    omega = 2.0 * np.pi * frequency
    system = np.array([[0.0, omega], [-omega, 0.0]])
    state = np.array([np.cos(0.3), np.sin(0.3)])
    times, values = [0.0], [state[0]]
    for step in steps:
        state = np.linalg.solve(np.eye(2) - 0.5 * step * system, (np.eye(2) + 0.5 * step * system) @ state)
        times.append(times[-1] + step)
        values.append(state[0])
    return np.array(times), np.array(values)


# TRAPEZOIDAL WARPING

def test_warping_taken_out_at_fifty_steps_a_cycle():
    step = 1.0 / (F_TANK * 50)
    tank = trapezoidal_tank(F_TANK, [step] * 500)
    stop_ns = tank[0][-1] * 1e9

    simulated = dco.segment_frequencies(tank, [0.0], stop_ns)[0]
    assert simulated / 1e6 == pytest.approx(math.atan(math.pi * F_TANK * step) / (math.pi * step) / 1e6, abs=0.01)
    assert simulated / 1e6 == pytest.approx(3834.95, abs=0.05)
    assert dco.tank_frequencies(tank, [0.0], stop_ns)[0] / 1e6 == pytest.approx(3840.0, abs=0.01)


def test_warping_follows_uneven_steps():
    base = 1.0 / (F_TANK * 50)
    tank = trapezoidal_tank(F_TANK, [0.4 * base, 1.6 * base, 1.0 * base] * 200)
    stop_ns = tank[0][-1] * 1e9

    assert dco.segment_frequencies(tank, [0.0], stop_ns)[0] / 1e6 < 3834.0
    assert dco.tank_frequencies(tank, [0.0], stop_ns)[0] / 1e6 == pytest.approx(3840.0, abs=0.01)


def test_warping_window_without_steps_raises():
    with pytest.raises(RuntimeError):
        dco.unwarped_frequency(F_TANK, [0.0, 1e-12], 5e-12, 6e-12)


# ZERO CROSSINGS

def test_cubic_crossings_of_a_distorted_tank():
    period = 1.0 / F_TANK
    times = np.arange(501) * period / 50

    def wave(t):
        return np.sin(2 * np.pi * F_TANK * t) + 0.3 * np.sin(4 * np.pi * F_TANK * t + 1.0)

    crossings = np.array(dco.cubic_crossings(times, wave(times)))
    assert len(crossings) == 20
    assert np.all(np.abs(wave(crossings)) < 1e-4)
    exact = []
    for guess in crossings:
        low, high = guess - 1e-13, guess + 1e-13
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if np.sign(wave(middle)) == np.sign(wave(low)) else (low, middle)
        exact.append(0.5 * (low + high))
    assert np.max(np.abs(crossings - np.array(exact))) * 1e12 < 0.005


def test_segment_with_one_period_raises():
    tank = trapezoidal_tank(F_TANK, [1.0 / (F_TANK * 50)] * 500)
    stop_ns = tank[0][-1] * 1e9
    with pytest.raises(RuntimeError, match="under two periods"):
        dco.tank_frequencies(tank, [0.0, stop_ns - 0.35], stop_ns)


def test_two_periods_inside_the_settling_raise():
    tank = trapezoidal_tank(F_TANK, [1.0 / (F_TANK * 50)] * 500)
    stop_ns = tank[0][-1] * 1e9
    assert len(dco.segment_frequencies(tank, [0.0, stop_ns - 0.8], stop_ns)) == 2
    with pytest.raises(RuntimeError, match="under two periods"):
        dco.tank_frequencies(tank, [0.0, stop_ns - 0.8], stop_ns)


def test_each_segment_reads_its_own_code():
    step = 1.0 / (F_TANK * 50)
    tank = trapezoidal_tank(3800e6, [step] * 300)
    later = trapezoidal_tank(F_TANK, [step] * 400)
    switch = tank[0][-1]
    times = np.concatenate([tank[0], switch + later[0][1:]])
    values = np.concatenate([tank[1], later[1][1:] * np.sign(tank[1][-1] * later[1][0])])
    stop_ns = times[-1] * 1e9
    first, second = dco.tank_frequencies((times, values), [0.0, switch * 1e9 - 0.1], stop_ns)
    assert first / 1e6 == pytest.approx(3800.0, abs=0.01)
    assert second / 1e6 == pytest.approx(3840.0, abs=0.01)


# TANK FILES

def test_tank_is_the_positive_side_less_the_negative():
    times, values = dco.read_tank(CASES / "wrdata_two_vectors.txt")
    assert times[-1] * 1e12 == pytest.approx(400.0)
    assert list(values) == pytest.approx([-1.8, -1.55, -1.3, -1.05, -0.8])


@pytest.mark.parametrize("name", ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_short_row.txt",
                                  "wrdata_garbled.txt", "wrdata_backwards.txt"])
def test_bad_tank_file_raises(name):
    with pytest.raises(RuntimeError):
        dco.read_tank(CASES / name)


# FIGURES

def test_band_figures_known_answer():
    tops = [4000e6, 3985e6, 3972e6]
    bottoms = [3980e6, 3965e6, 3950e6]
    fine = [3980.0e6, 3980.4e6, 3981.1e6, 3981.3e6]
    figures = dco.band_figures(tops, bottoms, fine)
    assert figures["f_low_ghz"] * 1e3 == pytest.approx(3950.0)
    assert figures["f_high_ghz"] * 1e3 == pytest.approx(4000.0)
    assert figures["overlap_pct"] == pytest.approx(25.0)
    assert figures["fine_step_mhz"] == pytest.approx(0.7)


def test_band_without_fine_range_raises():
    with pytest.raises(RuntimeError, match="no fine range"):
        dco.end_figures([4000e6, 3990e6], [4001e6, 3970e6])


def test_fine_sweep_of_one_code_raises():
    with pytest.raises(RuntimeError):
        dco.band_figures([4000e6, 3990e6], [3980e6, 3970e6], [3985e6])


def test_lock_band_nearest_centre_and_none():
    tops = [3860e6, 3850e6, 3845e6]
    bottoms = [3838e6, 3828e6, 3822e6]
    assert dco.lock_band(tops, bottoms) == 1
    with pytest.raises(RuntimeError, match="3.84 GHz"):
        dco.lock_band([3900e6, 3880e6], [3870e6, 3850e6])


def test_every_band_end_swept_once():
    codes = dco.end_codes()
    assert len(codes) == 2 * dco.COARSE_CODES
    assert sorted(codes) == [(band, fine) for band in range(dco.COARSE_CODES) for fine in (0, dco.FINE_UNITS)]


def test_missing_lock_band_prints_the_ends_and_fails(tmp_path, monkeypatch, capsys):
    tops = [4000e6, 3985e6, 3972e6]
    bottoms = [3980e6, 3965e6, 3950e6]

    def sweep(*arguments):
        raise dco.NoLockBand(tops, bottoms)

    monkeypatch.setattr(dco, "run_sweep", sweep)
    monkeypatch.setattr(sys, "argv", ["dco.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert dco.main() == 1
    printed = capsys.readouterr()
    assert "overlap_pct = 25.0000" in printed.out
    assert "fine_step_mhz" not in printed.out
    assert "not measured" in printed.err
