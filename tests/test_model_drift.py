"""The DCO walking with temperature after the loop has locked, in the bit-true model of the
logic and the corner plants of tests/cases.

Each case starts cold, locks, and then walks the whole DCO at an even rate over 60 us, by the
drift that the dco bench measures over the corner's temperature range (heat and cool,
tests/cases/temperature_drift.json) or just past an end of the locked band's fine range, and
runs 20 us more. Lock must be high at the end with the phase within one TDC step of the lock
phase and no cal_fail. How long lock was low is printed. The slow corner has no case yet,
because its plant file has 3.84 GHz in its top band (signoff/pending, logic_corner_files).
"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from model import logic, simulate
from model.plant import Plant, lock_phase_ps

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
import case_checks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DRIFT = json.loads((CASES / "temperature_drift.json").read_text())
LOCK_CYCLES = 3000
HOLD_CYCLES = 64
WALK_CYCLES = 7200
AFTER_CYCLES = 2400
LIMITS = {"end_cycles": 16}


class Outputs:
    """One record row in the form of the logic's outputs, for case_checks.Trace."""

    def __init__(self, record, index):
        for name in ("coarse", "fine_units", "div_rst", "lock", "cal_fail", "state"):
            setattr(self, name, getattr(record, name)[index])
        self.tdc_mode = self.acquiring = 0


def locked_loop(corner, seed=1):
    parameters = json.loads((CASES / f"logic_corner_{corner}.json").read_text())
    plant = Plant(parameters, seed=seed)
    made = logic.Logic()
    record = simulate.run(made, plant, LOCK_CYCLES, stop_on_lock=True)
    assert record.lock[-1], f"{corner}: no lock within {LOCK_CYCLES} cycles (state {record.state[-1]})"
    held = simulate.run(made, plant, HOLD_CYCLES, start_code=record.next_code, start_count=record.next_count)
    assert all(held.lock), f"{corner}: lock fell within {HOLD_CYCLES} cycles of rising"
    return parameters, plant, made, held


def walk(corner, direction, seed=1):
    """The locked loop through one heat or cool walk of the corner's range and its run-on,
    judged as in the logic bench."""
    parameters, plant, made, held = locked_loop(corner, seed)
    start = plant.band_offset
    coarse = held.coarse[-1]
    swing = case_checks.walk_swing_hz(DRIFT, corner, direction, plant.f_target,
                                      plant.table.frequency(coarse, 0) + start,
                                      plant.table.frequency(coarse, 63) + start)
    record = simulate.run(made, plant, WALK_CYCLES + AFTER_CYCLES, start_code=held.next_code,
                          start_count=held.next_count,
                          offset_hz=lambda edge: start + swing * min(1.0, (edge + 1) / WALK_CYCLES))
    trace = case_checks.Trace()
    for index in range(len(record.lock)):
        trace.add(Outputs(record, index), record.codes[index])
    # entry k holds the skew measured at edge k - 1, so the last one is the plant's own
    skews = [None if np.isnan(skew) else skew * 1e12 for skew in record.skews_s[1:]]
    skews.append(None if plant.skew is None else plant.skew * 1e12)
    lock_ps, step_ps = lock_phase_ps(parameters)
    reasons, figures = case_checks.judge_drift(trace, skews, lock_ps, step_ps, LIMITS)
    figures["walk_pct"] = 100 * swing / plant.f_target
    figures["lock_low_us"] = figures["lock_low_cycles"] / parameters["f_ref_hz"] * 1e6
    return reasons, figures


def describe(name, reasons, figures):
    words = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                      for key, value in figures.items())
    return f"{'FAIL' if reasons else 'pass'} {name} [{words}]" + (f": {'; '.join(reasons)}" if reasons else "")


@pytest.mark.parametrize("corner", ["tt", "ff"])
@pytest.mark.parametrize("direction", [*case_checks.WALKS, *case_checks.PAST_ENDS])
def test_lock_follows_a_temperature_walk(corner, direction, report):
    reasons, figures = walk(corner, direction)
    report(describe(f"model drift {direction} {corner}", reasons, figures))
    assert not reasons, "; ".join(reasons)

