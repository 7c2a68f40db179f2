import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_REF = 32 / 3.84e9


def edges(count):
    return 1.5e-9 + T_REF * np.arange(count)


# SETTLING TIME

def test_settle_known_answer():
    codes = [17, 17, 15, 12, 10, 9, 8, 7] + [8, 8, 7, 8, 9, 8, 8, 7, 8, 8, 9, 8]
    # comparison 4 (code 10) is the last more than one code from 8
    assert settle.settle_time_ns(edges(len(codes)), codes) == pytest.approx(4 * T_REF * 1e9)


def test_settle_counts_one_code_as_inside_and_two_as_outside():
    inside = [17, 12, 9, 7] + [7] * 12
    outside = [17, 12, 9, 6] + [7] * 12
    assert settle.settle_time_ns(edges(len(inside)), inside) == pytest.approx(1 * T_REF * 1e9)
    assert settle.settle_time_ns(edges(len(outside)), outside) == pytest.approx(3 * T_REF * 1e9)


def test_settle_counts_excursions_of_either_sign_in_either_order():
    quiet = [8, 7, 9, 8, 8, 7, 9, 8, 8, 7, 9, 8]
    late_low = [17, 12, 10, 8, 6, 8] + quiet
    late_high = [17, 12, 6, 8, 10, 8] + quiet
    for codes in (late_low, late_high):
        assert settle.settle_time_ns(edges(len(codes)), codes) == pytest.approx(4 * T_REF * 1e9)


def test_settle_about_another_target():
    codes = [20, 15, 13, 12] + [12, 11, 12, 13, 12, 12, 11, 12, 13, 12, 12, 12]
    # with target 12 comparison 2 (13) is inside, so comparison 1 is the last outside
    assert settle.settle_time_ns(edges(len(codes)), codes, target=12) == pytest.approx(1 * T_REF * 1e9)


def test_settle_never_settling_is_reported_as_such():
    codes = [17, 0, 17, 0, 16, 1, 16, 1, 15, 2, 15, 2, 14, 3, 14, 3, 13, 4]
    with pytest.raises(settle.NotSettled):
        settle.settle_time_ns(edges(len(codes)), codes)


def test_settle_parked_off_the_target_is_reported_as_such():
    # steady, but three codes below the target, as a slow integrator leaves it
    codes = [17, 12, 8, 6, 5] + [5] * 14
    with pytest.raises(settle.NotSettled):
        settle.settle_time_ns(edges(len(codes)), codes)


def test_settle_too_late_to_show_holding_is_reported_as_such():
    codes = [17, 12, 9] + [8] * 10 + [10] + [8] * 6
    with pytest.raises(settle.NotSettled):
        settle.settle_time_ns(edges(len(codes)), codes)


@pytest.mark.parametrize("change", ["nan_code", "inf_edge", "short", "lengths", "fraction", "negative", "backwards"])
def test_settle_rejects_bad_input(change):
    codes = [17.0, 17, 15, 12, 10, 9, 8, 7] + [8.0] * 12
    times = edges(len(codes))
    if change == "nan_code":
        codes[3] = float("nan")
    elif change == "inf_edge":
        times = times.copy()
        times[2] = float("inf")
    elif change == "short":
        codes, times = codes[:5], times[:5]
    elif change == "lengths":
        times = times[:-1]
    elif change == "fraction":
        codes[4] = 9.5
    elif change == "negative":
        codes[4] = -1
    elif change == "backwards":
        times = times[::-1]
    with pytest.raises(ValueError):
        settle.settle_time_ns(times, codes)


def test_settle_on_the_typical_run():
    # comparisons and codes of the settling run at tt_027C_1v80 (schematic), typed in
    rows = np.loadtxt(CASES / "settle_cycles_tt.txt")
    assert settle.settle_time_ns(rows[:, 0] * 1e-9, rows[:, 2]) == pytest.approx(133.3, abs=0.1)


# TDC TRANSFER

def test_tdc_transfer_known_answer():
    codes = np.array([17, 15, 12, 10, 9, 8, 8, 7, 8, 8])
    phase = 11.0 * (codes - 8) - 6.0 + np.array([2, -3, 1, 4, -2, 3, -4, 0, 1, -1])
    step, lock = settle.tdc_transfer(phase, codes)
    assert step == pytest.approx(11.0, abs=0.5)
    assert lock == pytest.approx(-6.0, abs=1.0)


def test_tdc_transfer_ignores_saturated_codes():
    codes = np.array([40, 40, 17, 12, 9, 8, 7, 8])
    phase = np.array([500.0, 450.0, 99.0, 44.0, 11.0, 0.0, -11.0, 0.0])
    step, lock = settle.tdc_transfer(phase, codes)
    assert step == pytest.approx(11.0, abs=0.1)
    assert lock == pytest.approx(0.0, abs=0.5)


def test_tdc_transfer_rejects_a_swapped_sign():
    codes = np.array([17, 12, 9, 8, 7])
    with pytest.raises(ValueError):
        settle.tdc_transfer(-11.0 * (codes - 8), codes)


@pytest.mark.parametrize("codes", [[8, 8, 8, 9, 9], [40, 0, 8, 9, 40]])
def test_tdc_transfer_needs_three_codes(codes):
    with pytest.raises(ValueError):
        settle.tdc_transfer(np.zeros(5), np.array(codes))


def test_tdc_transfer_rejects_nan():
    with pytest.raises(ValueError):
        settle.tdc_transfer([0.0, float("nan"), 22.0], [8, 9, 10])


# FITTED DCO

def test_preset_units_known_answer():
    frequencies = 3.852e9 - 0.4e6 * np.array(settle.FIT_CODES)
    table = settle.unit_table(frequencies)
    assert table[9] == pytest.approx(3.852e9 - 3.6e6)
    assert settle.preset_units(table) == pytest.approx(30.0)


def test_preset_units_outside_the_band():
    frequencies = 3.900e9 - 0.4e6 * np.array(settle.FIT_CODES)
    with pytest.raises(settle.BenchError):
        settle.preset_units(settle.unit_table(frequencies))


def test_edge_after_counts_from_the_release():
    dco = 1e-9 + np.arange(50) * 260e-12
    count, delay = settle.edge_after(dco, 1.1e-9, dco[41] + 219e-12)
    assert count == 41
    assert delay == pytest.approx(219e-12)


# LOGIC PIN MAP

def test_pin_map_before_ckr_input():
    pins = settle.logic_pins(CASES / "settle_wrapper_62_79.sv")
    assert len(pins["in"]) == 62 and len(pins["out"]) == 79
    assert pins["in"].index("therm0") == 2
    assert pins["in"].index("preset_fine13") == 61
    assert pins["out"].index("acquiring") == 78


def test_pin_map_with_ckr_input():
    pins = settle.logic_pins(CASES / "settle_wrapper_64_85.sv")
    assert len(pins["in"]) == 64 and len(pins["out"]) == 85
    assert pins["in"][2:4] == ["ckr", "preset_en"]
    assert pins["in"].index("therm39") == 43
    assert pins["in"].index("preset_coarse0") == 44
    assert pins["out"].index("lock") == 79
    assert pins["out"].index("state3") == 84


def test_pin_map_garbled_wrapper():
    with pytest.raises(settle.BenchError):
        settle.logic_pins(CASES / "settle_wrapper_garbled.sv")


# BEHAVIOURAL DIVIDER

sys.path.insert(0, str(ROOT / "benches" / "behavioural"))
import dco_divider  # noqa: E402

TIMING = {"first_edge": 40, "false_rise": 2, "false_fall": 24, "fall": (16, 108e-12),
          "late_rise": (1, 84e-12), "late_fall": (17, 106e-12)}


def test_divider_states_known_answer():
    states = dco_divider.output_states(TIMING)
    assert len(states) == 72
    assert states[1] == (0, 0) and states[2] == (1, 0) and states[23] == (1, 0) and states[24] == (0, 0)
    assert states[39] == (0, 0) and states[40] == (1, 0) and states[41] == (1, 1)
    assert states[55] == (1, 1) and states[56] == (0, 1) and states[57] == (0, 0) and states[71] == (0, 0)
    # one period holds 16 DCO cycles of ckr high, not 32 and not 8
    assert sum(ckr for ckr, _ in states[40:72]) == 16


def test_divider_without_false_pulse():
    timing = dict(TIMING, false_rise=0, false_fall=0)
    states = dco_divider.output_states(timing)
    assert all(state == (0, 0) for state in states[:40])


def test_divider_state_file_wraps_to_the_first_edge():
    lines = dco_divider.state_file(TIMING).splitlines()
    assert lines[1] == "0 0s 0s x -> 1"
    assert lines[41] == "40 1s 0s x -> 41"
    assert lines[-1] == "71 0s 0s x -> 40"


@pytest.mark.parametrize("change", [{"fall": (32, 0.0)}, {"late_rise": (0, 0.0)}, {"first_edge": 0},
                                    {"false_rise": 30, "false_fall": 45}, {"false_rise": 24, "false_fall": 2}])
def test_divider_rejects_impossible_edges(change):
    with pytest.raises(ValueError):
        dco_divider.output_states(dict(TIMING, **change))


def test_model_delay_takes_off_the_event_delays_and_half_the_ramp():
    assert dco_divider.model_delay(100e-12, 40e-12) == pytest.approx(78e-12)
    assert dco_divider.model_delay(10e-12, 40e-12) == pytest.approx(dco_divider.EVENT_DELAY)


def test_corrected_ramp_known_answer():
    # 60 ps at the pin from an 80 ps ramp leaves 36 ps of RC, so 48 ps needs a 52.9 ps ramp
    assert settle.corrected_ramp(80e-12, 48.0, 60.0) == pytest.approx(52.9e-12, abs=0.1e-12)
    # a faster pin than wanted lengthens the ramp
    assert settle.corrected_ramp(40e-12, 48.0, 30.0) > 40e-12
