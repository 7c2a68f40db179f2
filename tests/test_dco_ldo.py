import math
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import dco_ldo  # noqa: E402


# TONE

def test_tone_amplitude_of_a_known_sine_on_a_drift():
    frequency = 50e6
    times = [k * 0.1e-9 for k in range(801)]
    values = [1.35 + 2e6 * t + 3e-3 * math.sin(2 * math.pi * frequency * t + 0.4) for t in times]
    assert dco_ldo.tone_amplitude(times, values, frequency) == pytest.approx(3e-3, rel=1e-3)


def test_tone_amplitude_needs_a_whole_period():
    times = [k * 0.1e-9 for k in range(50)]
    with pytest.raises(RuntimeError):
        dco_ldo.tone_amplitude(times, [0.0] * len(times), 50e6)


# SETTLING AND DROPOUT

def test_settling_time_is_the_last_exit_from_the_band():
    rows = [[t * 1e-9, 1.35 + (0.1 if t in (3, 7) else 0.0)] for t in range(20)]
    assert dco_ldo.settling_time(rows, 1e-9, 1.35, 0.0135) == pytest.approx(6e-9)


def test_dropout_where_the_rail_first_leaves_regulation():
    # the sweep runs vdd down from 1.9 V: the rail holds 1.35 V until vdd reaches
    # 1.5 V and then follows vdd 0.14 V below it
    rows = [[vdd / 100, min(1.35, vdd / 100 - 0.14)] for vdd in range(190, 140, -1)]
    assert dco_ldo.dropout(rows) == pytest.approx(0.14, abs=1e-9)


def test_dropout_raises_when_the_rail_never_leaves():
    with pytest.raises(RuntimeError):
        dco_ldo.dropout([[1.9, 1.35], [1.7, 1.35]])


# DEVICE VOLTAGES

@pytest.fixture
def two_devices():
    saved = list(dco_ldo.DEVICES)
    dco_ldo.DEVICES[:] = [("xm1", "xldo.a", "xldo.b", "0"), ("xm2", "vdd", "xldo.a", "xldo.b")]
    yield
    dco_ldo.DEVICES[:] = saved


def test_largest_device_voltage_names_the_device(two_devices):
    # nets sort as vdd, xldo.a, xldo.b from column 1
    assert dco_ldo.device_nets() == ["vdd", "xldo.a", "xldo.b"]
    row = [0.0, 1.8, 1.2, 0.3]
    worst, where = dco_ldo.largest_device_voltage([row], 1)
    assert (worst, where) == (pytest.approx(1.5), "xm2")


def test_largest_device_voltage_over_rows_in_both_orders(two_devices):
    low = [0.0, 1.8, 0.5, 0.4]
    high = [0.0, 1.8, 1.9, 0.2]
    for rows in ([low, high], [high, low]):
        assert dco_ldo.largest_device_voltage(rows, 1)[0] == pytest.approx(1.9)


def test_largest_device_voltage_rejects_nan(two_devices):
    with pytest.raises(RuntimeError):
        dco_ldo.largest_device_voltage([[0.0, 1.8, float("nan"), 0.3]], 1)


# RESULT FILES

def test_read_rows_takes_every_second_column(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("0 1.35 0 -0.004\n1e-9 1.34 1e-9 -0.005\n")
    assert dco_ldo.read_rows(path) == [[0.0, 1.35, -0.004], [1e-9, 1.34, -0.005]]


@pytest.mark.parametrize("text", ["", "0 nan 0 1\n", "0 1.35 x 1\n"])
def test_read_rows_rejects_bad_files(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises((RuntimeError, ValueError)):
        dco_ldo.read_rows(path)


def test_read_rows_rejects_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        dco_ldo.read_rows(tmp_path / "none.txt")


# OSCILLATING CURRENT

def start_rows(rail_slope, supply_ma):
    # time, rail, vdd, supply current (negative into the source) over 40 ns
    return [[k * 0.5e-9, 1.30 + rail_slope * k * 0.5e-9, 1.71, -supply_ma * 1e-3] for k in range(81)]


def test_mean_supply_current_in_ma_after_the_start():
    rows = start_rows(0.0, 7.0)
    for row in rows[:56]:
        row[3] = -1e-3
    assert dco_ldo.mean_supply_ma(rows, 28e-9) == pytest.approx(7.0, abs=1e-6)


def test_mean_supply_current_fails_while_the_rail_falls():
    # 0.5 mV/ns moves the rail by 3 mV between the halves of the window
    with pytest.raises(RuntimeError):
        dco_ldo.mean_supply_ma(start_rows(-0.5e6, 7.0), 28e-9)


def test_mean_supply_current_passes_a_settled_rail():
    # 0.05 mV/ns, as in the slowest crossing
    assert dco_ldo.mean_supply_ma(start_rows(0.05e6, 6.5), 28e-9) == pytest.approx(6.5, abs=1e-6)


def test_mean_supply_current_needs_points_after_the_start():
    with pytest.raises(RuntimeError):
        dco_ldo.mean_supply_ma(start_rows(0.0, 7.0), 38e-9)


# RUN KIND

@pytest.mark.parametrize("folder, crossing", [
    ("tt_027C_1v80", False),
    ("tt_027C_1v80_temp_-40_vdd_1.71", True),
    ("ss_125C_1v71_temp_125_vdd_1.71", True),
])
def test_crossing_run_from_the_folder_name(monkeypatch, tmp_path, folder, crossing):
    corner = folder[:12]
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "dco_ldo" / folder))
    assert dco_ldo.crossing_run() is crossing


def test_a_run_outside_signoff_is_a_corner_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_ldo.crossing_run() is False



# RAIL ERROR

def test_rail_error_keeps_the_sign_of_the_largest():
    assert dco_ldo.rail_error_pct([1.3365, 1.2960, 1.3500]) == pytest.approx(-4.0, abs=1e-9)
    assert dco_ldo.rail_error_pct([1.3365, 1.4040]) == pytest.approx(4.0, abs=1e-9)


def test_rail_error_needs_a_rail():
    with pytest.raises(ValueError):
        dco_ldo.rail_error_pct([])
