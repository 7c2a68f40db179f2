import json
from pathlib import Path

import numpy as np
import pytest

from model import logic, simulate
from model.plant import Plant

CASE = Path(__file__).resolve().parent / "cases" / "model_tt_provisional.json"
SETTLE = 3000
WINDOW = 2**15
BIN_S = 11.2e-12
FINE_PHASE_S = 0.34e6 / 3.84e9 / 120e6     # one fine unit held for one reference period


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
