import collections

import pytest

import case_checks

Outputs = collections.namedtuple(
    "Outputs", "coarse fine_units div_rst tdc_mode bias_en tdc_code acquiring lock cal_fail state")

LIMITS = {"lock_cycles": 100, "hold_cycles": 64, "code_window": 2}
FAIL_LIMITS = {"fail_cycles": 100, "hold_cycles": 64}


def run(lock_at=None, codes=None, coarse=None, cal_fail_at=None, length=200, acquire_at=10):
    trace = case_checks.Trace()
    for cycle in range(length):
        locked = lock_at is not None and cycle >= lock_at
        failed = cal_fail_at is not None and cycle >= cal_fail_at
        band = coarse(cycle) if coarse else 30
        code = codes(cycle) if codes else 8
        trace.add(Outputs(band, 32, 0, 0, 1, code, int(cycle >= acquire_at), int(locked), int(failed), 0), code)
    return trace


# LOCK CASES
def test_clean_lock_passes():
    trace = run(lock_at=50)
    assert case_checks.judge_lock(trace, LIMITS) == []
    assert trace.figures()["lock_cycle"] == 51


def test_late_lock_fails_at_the_limit():
    assert case_checks.judge_lock(run(lock_at=99), LIMITS) == []
    reasons = case_checks.judge_lock(run(lock_at=100), LIMITS)
    assert any("no lock within 100" in reason for reason in reasons)


def test_no_lock_fails():
    assert any("no lock" in reason for reason in case_checks.judge_lock(run(), LIMITS))


def test_code_window_both_sides():
    late = run(lock_at=20, codes=lambda cycle: 11 if cycle == 60 else 8)
    early = run(lock_at=20, codes=lambda cycle: 5 if cycle == 60 else 8)
    edge = run(lock_at=20, codes=lambda cycle: 10 if cycle == 60 else 6)
    assert any("code 3 off" in reason for reason in case_checks.judge_lock(late, LIMITS))
    assert any("code 3 off" in reason for reason in case_checks.judge_lock(early, LIMITS))
    assert case_checks.judge_lock(edge, LIMITS) == []


def test_code_after_the_hold_window_is_not_judged():
    trace = run(lock_at=20, codes=lambda cycle: 30 if cycle == 84 else 8)
    assert case_checks.judge_lock(trace, LIMITS) == []


def test_lock_that_falls_fails():
    trace = run(lock_at=20)
    rows = list(trace.rows[50])
    rows[6] = 0
    trace.rows[50] = tuple(rows)
    assert any("lock fell" in reason for reason in case_checks.judge_lock(trace, LIMITS))


def test_short_run_fails():
    trace = run(lock_at=20, length=60)
    assert any("short of the hold window" in reason for reason in case_checks.judge_lock(trace, LIMITS))


def test_hop_after_acquire_fails_and_search_moves_do_not():
    search = run(lock_at=50, coarse=lambda cycle: 32 - cycle if cycle < 10 else 22)
    hop = run(lock_at=50, coarse=lambda cycle: 22 if cycle < 30 else 23)
    assert case_checks.judge_lock(search, LIMITS) == []
    assert any("1 coarse hop" in reason for reason in case_checks.judge_lock(hop, LIMITS))


def test_cal_fail_in_a_lock_case_fails():
    reasons = case_checks.judge_lock(run(lock_at=20, cal_fail_at=150), LIMITS)
    assert any("cal_fail set on cycle 151" in reason for reason in reasons)


# CALIBRATION FAILURE CASES
def test_cal_fail_case_passes():
    assert case_checks.judge_cal_fail(run(cal_fail_at=80), FAIL_LIMITS) == []


def test_cal_fail_case_with_lock_fails():
    reasons = case_checks.judge_cal_fail(run(cal_fail_at=80, lock_at=40), FAIL_LIMITS)
    assert any("lock set on cycle 41" in reason for reason in reasons)


def test_cal_fail_too_late_or_missing_fails():
    assert any("no cal_fail" in reason for reason in case_checks.judge_cal_fail(run(cal_fail_at=100), FAIL_LIMITS))
    assert any("no cal_fail" in reason for reason in case_checks.judge_cal_fail(run(), FAIL_LIMITS))


def test_empty_trace_raises():
    with pytest.raises(ValueError):
        case_checks.judge_lock(case_checks.Trace(), LIMITS)
    with pytest.raises(ValueError):
        case_checks.judge_cal_fail(case_checks.Trace(), FAIL_LIMITS)


def test_missing_limit_raises():
    with pytest.raises(KeyError):
        case_checks.judge_lock(run(lock_at=20), {"lock_cycles": 100})


# DRIFT CASES
DRIFT_LIMITS = {"end_cycles": 16}


def drift_run(lock, skew=7.5, coarse=None, cal_fail_at=None, length=200):
    trace = run(lock_at=0, coarse=coarse, cal_fail_at=cal_fail_at, length=length)
    for cycle in range(length):
        row = list(trace.rows[cycle])
        row[6] = int(lock(cycle))
        trace.rows[cycle] = tuple(row)
    skews = [skew(cycle) if callable(skew) else skew for cycle in range(length)]
    return trace, skews


def test_drift_that_relocks_passes_and_reports_the_low_time():
    trace, skews = drift_run(lambda cycle: not 40 <= cycle < 100, coarse=lambda cycle: 30 if cycle < 60 else 29)
    reasons, figures = case_checks.judge_drift(trace, skews, 7.5, 11.0, DRIFT_LIMITS)
    assert reasons == []
    assert figures["lock_low_cycles"] == 60 and figures["longest_low_cycles"] == 60
    assert figures["first_low_cycle"] == 41 and figures["last_low_cycle"] == 100
    assert figures["band_moves"] == 1 and figures["end_coarse"] == 29


def test_drift_that_ends_unlocked_fails():
    trace, skews = drift_run(lambda cycle: cycle < 120)
    reasons, figures = case_checks.judge_drift(trace, skews, 7.5, 11.0, DRIFT_LIMITS)
    assert any("lock low at the end, after 80 cycles low" in reason for reason in reasons)


def test_drift_phase_beyond_one_step_at_the_end_fails():
    trace, skews = drift_run(lambda cycle: True, skew=lambda cycle: 7.5 + (11.5 if cycle == 190 else 0.0))
    reasons, figures = case_checks.judge_drift(trace, skews, 7.5, 11.0, DRIFT_LIMITS)
    assert any("beyond one TDC step" in reason for reason in reasons)
    trace, skews = drift_run(lambda cycle: True, skew=lambda cycle: 7.5 + (30.0 if cycle == 183 else 10.9))
    assert case_checks.judge_drift(trace, skews, 7.5, 11.0, DRIFT_LIMITS)[0] == []


def test_drift_with_a_missing_phase_or_cal_fail_fails():
    trace, skews = drift_run(lambda cycle: True, skew=lambda cycle: None if cycle == 199 else 7.5)
    assert any("have no phase" in reason for reason in case_checks.judge_drift(trace, skews, 7.5, 11.0, DRIFT_LIMITS)[0])
    trace, skews = drift_run(lambda cycle: True, cal_fail_at=150)
    assert any("cal_fail set on cycle 151" in reason
               for reason in case_checks.judge_drift(trace, skews, 7.5, 11.0, DRIFT_LIMITS)[0])
    with pytest.raises(ValueError):
        case_checks.judge_drift(trace, skews[:-1], 7.5, 11.0, DRIFT_LIMITS)
