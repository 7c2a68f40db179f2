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

SETTLING = [100.0, 90, 70, 50, 30, 15, 5, -5, -8, -4, 0, -2, -6, -10, -7, -3, -1, -5, -9, -4]


def test_settle_known_answer():
    # comparison 6 (5 ps) is the first within 11 ps of -3 ps, and the phase stays there
    settle_ns, entry = settle.settle_time_ns(edges(len(SETTLING)), SETTLING, -3.0, 11.0)
    assert entry == 6
    assert settle_ns == pytest.approx(6 * T_REF * 1e9, abs=1e-3)


def test_settle_follows_the_sign_of_the_lock_phase():
    # about +3 ps the -10 and -9 ps of comparisons 13 and 18 lie outside
    phase = SETTLING + [0.0] * 11
    settle_ns, entry = settle.settle_time_ns(edges(len(phase)), phase, 3.0, 11.0)
    assert entry == 19
    assert settle_ns == pytest.approx(19 * T_REF * 1e9, abs=1e-3)


def test_settle_restarts_the_hold_after_an_excursion():
    phase = [100.0, 60, 20, 5, 0, -2, 13, 2] + [0.0] * 11
    settle_ns, entry = settle.settle_time_ns(edges(len(phase)), phase, 0.0, 11.0)
    assert entry == 7
    assert settle_ns == pytest.approx(7 * T_REF * 1e9, abs=1e-3)


def test_settle_counts_the_band_edge_as_inside():
    phase = [40.0, 25, 14] + [3.0] * 11
    assert settle.settle_time_ns(edges(len(phase)), phase, 3.0, 11.0)[1] == 2


def test_settle_parked_one_step_off_is_reported_as_such():
    # steady, but 12.5 ps below the lock phase with an 11 ps step
    phase = [100.0, 50, 10] + [-12.5] * 20
    with pytest.raises(settle.NotSettled):
        settle.settle_time_ns(edges(len(phase)), phase, 0.0, 11.0)


def test_settle_too_late_to_show_holding_is_reported_as_such():
    phase = [100.0, 50, 20] + [0.0] * 11
    with pytest.raises(settle.NotSettled):
        settle.settle_time_ns(edges(len(phase)), phase, 0.0, 11.0)


@pytest.mark.parametrize("change", ["nan_phase", "inf_edge", "short", "lengths", "backwards", "band", "nan_lock"])
def test_settle_rejects_bad_input(change):
    phase = list(SETTLING)
    times = edges(len(phase))
    lock, band = -3.0, 11.0
    if change == "nan_phase":
        phase[3] = float("nan")
    elif change == "inf_edge":
        times = times.copy()
        times[2] = float("inf")
    elif change == "short":
        phase, times = phase[:8], times[:8]
    elif change == "lengths":
        times = times[:-1]
    elif change == "backwards":
        times = times[::-1]
    elif change == "band":
        band = 0.0
    elif change == "nan_lock":
        lock = float("nan")
    with pytest.raises(ValueError):
        settle.settle_time_ns(times, phase, lock, band)


def test_comparisons_needed_counts_what_the_hold_still_lacks():
    # five comparisons inside at the end of twenty, so seven more are needed
    phase = [100.0] * 15 + [1.0] * 5
    assert settle.comparisons_needed(phase, 0.0, 11.0) == 27
    assert settle.comparisons_needed([100.0] * 20, 0.0, 11.0) == 32
    assert settle.comparisons_needed([100.0] * 8 + [0.0] * 12, 0.0, 11.0) == 20


# TDC BINS

BINS = np.array([11.0, 12.0, 10.5, 11.5, 11.0, 10.0, 12.0, 11.0, 11.5, 10.5] + [11.0] * 29)
GAP_0 = 90.0
THRESHOLD = 4.0


def tdc_readings(phase):
    """Stage gaps and codes of a TDC with the bins above, for skews `phase` (ps)."""
    phase = np.asarray(phase, dtype=float)
    gaps = phase[:, None] + GAP_0 - np.concatenate([[0.0], np.cumsum(BINS)])[None, :]
    return gaps, (gaps > THRESHOLD).sum(axis=1)


def test_tdc_bins_known_answer():
    phase = np.arange(-20.0, 105.0, 1.3)
    gaps, codes = tdc_readings(phase)
    lock, step, threshold, misread = settle.tdc_bins(phase, codes, gaps)
    # stage 8 reads 1 above THRESHOLD - GAP_0 + the first eight bins, 4 - 90 + 89 = 3 ps
    assert lock == pytest.approx(THRESHOLD - GAP_0 + BINS[:8].sum(), abs=0.7)
    assert threshold == pytest.approx(THRESHOLD, abs=0.7)
    assert misread == 0
    # codes reach 18, so bins 0 to 16 have both arbiters at 1 somewhere
    assert step == pytest.approx(BINS[:17].mean(), abs=0.01)


def test_tdc_bins_take_the_lock_from_codes_8_and_9_only():
    phase = np.concatenate([np.arange(-20.0, 105.0, 1.3), [-30.0, 150.0]])
    gaps, codes = tdc_readings(phase)
    # a gap 2 ps wide of the line at a far comparison leaves the lock phase alone
    gaps[-1] += 2.0
    gaps[-2] -= 2.0
    lock, _, _, _ = settle.tdc_bins(phase, codes, gaps)
    assert lock == pytest.approx(THRESHOLD - GAP_0 + BINS[:8].sum(), abs=0.7)


def test_tdc_bins_count_arbiters_that_read_against_their_gaps():
    phase = np.arange(-20.0, 105.0, 1.3)
    gaps, codes = tdc_readings(phase)
    # arbiters 13 to 16 of one comparison read 0 with their gaps above the threshold,
    # as inexact edges would show
    codes[np.flatnonzero(codes == 17)[0]] = 13
    lock, _, threshold, misread = settle.tdc_bins(phase, codes, gaps)
    assert misread == 4
    assert threshold == pytest.approx(THRESHOLD, abs=0.7)
    assert lock == pytest.approx(THRESHOLD - GAP_0 + BINS[:8].sum(), abs=0.7)


def test_tdc_bins_reject_gaps_that_disagree_with_the_codes():
    phase = np.arange(-20.0, 105.0, 1.3)
    gaps, codes = tdc_readings(phase)
    with pytest.raises(ValueError):
        settle.tdc_bins(phase, codes, -gaps)


def test_tdc_bins_need_a_comparison_at_the_transition():
    phase = np.array([100.0, 80.0, 60.0, 45.0, 30.0])
    gaps, codes = tdc_readings(phase)
    assert not np.isin(codes, (8, 9)).any()
    with pytest.raises(ValueError):
        settle.tdc_bins(phase, codes, gaps)


@pytest.mark.parametrize("change", ["nan_gap", "rows", "code_range", "fraction"])
def test_tdc_bins_reject_bad_input(change):
    phase = np.arange(-20.0, 105.0, 1.3)
    gaps, codes = tdc_readings(phase)
    codes = codes.astype(float)
    if change == "nan_gap":
        gaps[4, 8] = float("nan")
    elif change == "rows":
        gaps = gaps[:-1]
    elif change == "code_range":
        codes[3] = 41
    elif change == "fraction":
        codes[3] = 8.5
    with pytest.raises(ValueError):
        settle.tdc_bins(phase, codes, gaps)


# TYPICAL RUN

def test_settle_on_the_typical_run():
    # comparisons, codes and arbiter gaps of the settling run at tt_027C_1v80 (schematic)
    rows = np.loadtxt(CASES / "settle_cycles_tt.txt")
    lock, step, threshold, misread = settle.tdc_bins(rows[:, 1], rows[:, 2], rows[:, 3:])
    assert lock == pytest.approx(1.00, abs=0.01)
    assert step == pytest.approx(11.25, abs=0.01)
    assert threshold == pytest.approx(6.02, abs=0.01)
    assert misread == 3
    settle_ns, entry = settle.settle_time_ns(rows[:, 0] * 1e-9, rows[:, 1], lock, step)
    assert entry == 30
    assert settle_ns == pytest.approx(250.0, abs=0.1)
    assert rows.shape[0] == entry + settle.HOLD_CYCLES


def test_typical_run_without_its_later_arbiters_fails():
    rows = np.loadtxt(CASES / "settle_cycles_tt.txt")
    with pytest.raises(ValueError):
        settle.tdc_bins(rows[:, 1], rows[:, 2], rows[:, 3:10])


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
