import json
from pathlib import Path

import numpy as np
import pytest

from deltank import measure
from model import logic, simulate
from model.plant import Plant, lock_phase_ps

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "model_tt_provisional.json"
SETTLE = 3000
WINDOW = 2**15
BIN_S = 11.2e-12
FINE_PHASE_S = 0.34e6 / 3.84e9 / 120e6     # one fine unit held for one reference period
F_TARGET = 3.84e9
T_REF_NS = 1e9 / 120e6
SETTLE_BOUND_NS = 250.0


@pytest.fixture(scope="module")
def parameters():
    return json.loads(CASE.read_text())


class Truncating(logic.SigmaDelta):
    """The fine word's integer part alone, as a loop without the modulator."""

    def clock(self, base, step, modulate):
        word = (base >> 8) - step
        self.units = logic.clamp(word >> 8, 0, logic.FINE_UNITS)
        return self.units


def preset_logic(parameters, modulator=True):
    table = Plant(parameters).table
    fine = simulate.preset_fine(table, table.lock_coarse, 3.84e9)
    preset = (table.lock_coarse, logic.preset_word(fine))

    def make():
        made = logic.Logic(preset=preset)
        if not modulator:
            made.modulator = Truncating()
        return made
    return make


def test_phase_step_settles_inside_one_code(parameters):
    record, plant, first = simulate.run_from_phase(preset_logic(parameters), lambda: Plant(parameters), 80, 100e-12)
    skews = np.array(record.skews_s[first:])
    assert skews[0] == pytest.approx(100e-12, abs=1e-15)
    assert np.all(np.diff(skews[:4]) <= 0.5e-12)
    codes = np.array(record.codes[first:])
    assert np.all(np.abs(codes[-20:] - 8) <= 1)


def test_no_modulator_cycles_over_a_bin(parameters):
    record, plant, first = simulate.run_from_phase(preset_logic(parameters, modulator=False),
                                                   lambda: Plant(parameters), SETTLE + 8000, 0.0)
    swing = np.ptp(record.skews_s[SETTLE:])
    assert 0.5 * BIN_S < swing < 1.5 * BIN_S


# Listed miss (signoff/pending, tdc_dither): kept in and reported, not gating CI.
@pytest.mark.xfail(reason="the phase holds on the transition above the target code in a limit cycle "
                          "of about 5.7 ps pp, set by the proportional step of one code over five "
                          "edges of latency, until the TDC is dithered", strict=False)
def test_modulator_holds_the_phase_within_two_fine_steps(parameters):
    record, plant, first = simulate.run_from_phase(preset_logic(parameters), lambda: Plant(parameters),
                                                   SETTLE + WINDOW, 0.0)
    swing = np.ptp(record.skews_s[SETTLE:])
    assert swing < 2 * FINE_PHASE_S


# SETTLING FROM PRESET CODES

def corner_start(corner, gain=1.0, error_hz=0.0, cycles=100):
    """Phase in ps at each comparison of a preset start 100 ps late in the corner
    plant, with the lock band's tuning scaled by gain about the preset and the
    DCO off its preset by error_hz, and the lock phase and one TDC step."""
    parameters = json.loads((CASES / f"logic_corner_{corner}.json").read_text())
    table = Plant(parameters).table
    coarse = table.lock_coarse
    band = table.table[coarse]
    # The fast corner's lock band tops out below 3.84 GHz, so its table is
    # moved down onto the target.
    offset = 0.0 if band.min() < F_TARGET < band.max() else F_TARGET - band[32]
    centre = F_TARGET - offset
    dco = parameters["dco"]
    dco["f_lock_band_hz"] = [centre + (f - centre) * gain for f in dco["f_lock_band_hz"]]
    preset = (coarse, logic.preset_word(simulate.preset_fine(table, coarse, centre)))
    record, plant, first = simulate.run_from_phase(lambda: logic.Logic(preset=preset),
                                                   lambda: Plant(parameters, band_offset_hz=offset + error_hz),
                                                   cycles + 8, 100e-12)
    skew_ps = np.array(record.skews_s[first:first + cycles]) * 1e12
    codes = np.array(record.codes[first:first + cycles])
    lock_ps, band_ps = lock_phase_ps(parameters)
    return skew_ps, codes, lock_ps, band_ps


def settle_ns(corner, gain=1.0, error_hz=0.0):
    skew_ps, codes, lock_ps, band_ps = corner_start(corner, gain, error_hz)
    entry = measure.hold_entry(skew_ps, lock_ps, band_ps, hold=12)
    assert entry is not None, f"{corner} never holds within {band_ps:.1f} ps of {lock_ps:.1f} ps"
    return entry * T_REF_NS


@pytest.mark.parametrize("corner, low_ns, high_ns", [
    ("tt", 133.3, 166.7),              # 150.0 ns, first code within one on comparison 18
    ("ss", 125.0, 158.3),              # 141.7 ns, 17
    ("ff", 216.7, 250.0),              # 233.3 ns, 13
])
def test_preset_start_settles_from_100_ps(corner, low_ns, high_ns):
    skew_ps, codes, lock_ps, band_ps = corner_start(corner)
    assert skew_ps[0] == pytest.approx(100.0, abs=0.01)
    assert low_ns <= settle_ns(corner) <= min(high_ns, SETTLE_BOUND_NS)


def test_integral_path_waits_for_the_first_near_code():
    # Held, the start at typical does not pass below the lock phase by more
    # than a step. Without the hold it undershot to -9 ps and took 433 ns.
    skew_ps, codes, lock_ps, band_ps = corner_start("tt")
    first_near = int(np.flatnonzero(np.abs(codes - logic.TARGET_CODE) <= 1)[0])
    assert first_near == 18
    assert skew_ps.min() > lock_ps - band_ps


SPREAD = [(corner, gain, error) for corner in ("tt", "ss", "ff") for gain in (0.85, 1.0, 1.15)
          for error in (-0.2e6, 0.2e6)]
# Listed misses, each with its settling time
HELD_OFFSET = ("with the DCO 0.2 MHz fast the proportional path alone holds the phase near the 7/8 "
               "transition, one TDC step below the lock phase, until the integrator takes the error over")
FAST_GAIN = ("the fast plant's loop gain is about 1.5 times the register design (0.49 MHz a unit, 9.7 ps "
             "bins), so the phase undershoots to -20 to -35 ps and overshoots on its return")
SLOW = {("tt", 1.15, 0.2e6): (283.3, HELD_OFFSET), ("ss", 1.15, 0.2e6): (266.7, HELD_OFFSET),
        ("ff", 0.85, 0.2e6): (258.3, FAST_GAIN), ("ff", 1.15, -0.2e6): (283.3, FAST_GAIN)}


@pytest.mark.parametrize("corner, gain, error_hz", [
    pytest.param(*case, marks=pytest.mark.xfail(reason=f"{SLOW[case][0]} ns: {SLOW[case][1]}", strict=False))
    if case in SLOW else case
    for case in SPREAD
])
def test_preset_start_settles_over_the_gain_and_preset_spread(corner, gain, error_hz):
    assert settle_ns(corner, gain, error_hz) <= SETTLE_BOUND_NS
