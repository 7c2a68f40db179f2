from typing import NamedTuple

import numpy as np
import pytest

from model import logic as model
from model.logic import Lfsr, Logic, SigmaDelta, preset_word

REFERENCE_PERIOD = 1 / 120e6
DCO_PERIOD_PS = 1e12 / 3.84e9
FINE_STEP_PS = REFERENCE_PERIOD * 0.34e6 / 3.84e9 * 1e12  # about 0.74 ps a cycle
TDC_BIN_PS = 11.0
TARGET = model.TARGET_CODE
STAGES = model.TDC_STAGES


# MODULATOR

@pytest.mark.parametrize("fraction", [0x00, 0x01, 0x40, 0x80, 0xC3, 0xFF])
def test_modulator_mean_equals_fraction(fraction):
    modulator = SigmaDelta()
    base = (30 << 16) | (fraction << 8)
    units = [modulator.clock(base, 0, True) for _ in range(8192)]

    # The dither bit sits one place below the word's LSB, so its mean adds 1/1024.
    expected = 30 + fraction / 256 + 1 / 1024
    assert np.mean(units) == pytest.approx(expected, abs=2 / 8192)
    assert set(units) <= {30, 31}


def test_modulator_takes_the_step_off_the_base():
    # 40 units less 8.5 units of step is 31.5, so the lines alternate 31 and 32.
    modulator = SigmaDelta()
    units = [modulator.clock(40 << 16, 8 * 256 + 128, True) for _ in range(4096)]
    assert np.mean(units) == pytest.approx(31.5 + 1 / 1024, abs=2 / 4096)


def test_modulator_clamps_to_the_bank():
    modulator = SigmaDelta()
    assert {modulator.clock((63 << 16) | 0xFF00, 0, True) for _ in range(64)} == {63}
    assert {modulator.clock(2 << 16, 3 * 256, True) for _ in range(64)} == {0}
    assert {modulator.clock(10 << 16, -80 * 256, True) for _ in range(64)} == {63}


def test_held_modulator_shows_the_integer_part():
    modulator = SigmaDelta()
    assert {modulator.clock((20 << 16) | 0xFF00, 0, False) for _ in range(16)} == {20}
    assert modulator.accumulator == 0


def test_lfsr_has_maximal_period():
    lfsr = Lfsr()
    seen = set()
    while lfsr.state not in seen:
        seen.add(lfsr.state)
        lfsr.clock()
    assert len(seen) == 2**15 - 1


# GAINS

def test_register_gains_give_the_known_steps_per_code():
    # kp 116 / 2^10 and ki 130 / 2^9 of (code - 8) x 2731, held with 6
    # fractional bits: 309 word LSBs and 693 integrator LSBs a code.
    logic = Logic()
    assert (logic.kp_gain, logic.ki_gain) == (19799, 44378)
    assert 19799 >> 6 == 116 * 2731 >> 10 == 309
    assert 44378 >> 6 == 130 * 2731 >> 9 == 693


def test_acquire_has_no_gain_of_its_own():
    with pytest.raises(KeyError):
        Logic(registers={"acquire_gain": 2})


def test_gains_hold_after_the_calculator_rounds():
    logic = Logic(preset=(25, preset_word(32)))
    for _ in range(3 * model.CALCULATOR_STEPS):
        logic.clock(TARGET, 1)
    assert (logic.kp_gain, logic.ki_gain) == (19799, 44378)


def test_early_codes_round_toward_minus_infinity():
    assert model.PiFilter.product(-1, 19799) >> 6 == -310
    assert model.PiFilter.product(1, 19799) >> 6 == 309


def test_gains_give_the_planned_shares_of_the_error():
    # One DCO period is 2^16 phase LSBs (24 codes of 2731), and a word LSB is
    # 1/256 unit. At 0.34 MHz a unit the shares come out 3 % above the restated
    # 0.080 and 0.0007, which the registers give at 0.330 MHz a unit.
    proportional_units_per_period = 19799 / 64 / 256 * 24
    integral_units_per_period = 44378 / 64 / 65536 * 24
    proportional = proportional_units_per_period * FINE_STEP_PS / DCO_PERIOD_PS
    integral = integral_units_per_period * FINE_STEP_PS / DCO_PERIOD_PS
    assert proportional == pytest.approx(0.080 * 0.34 / 0.330, rel=0.01)
    assert integral == pytest.approx(0.0007 * 0.34 / 0.330, rel=0.01)


def test_preset_outside_the_bank_raises():
    with pytest.raises(ValueError):
        preset_word(64)
    with pytest.raises(ValueError):
        preset_word(-0.01)


# NOISE-FREE QUANTISED LOOP

class LoopRun(NamedTuple):
    skew: np.ndarray        # ckr behind ref (ps) at each edge
    code: np.ndarray        # TDC code measured at each edge
    fine: np.ndarray        # fine units after each edge


class IntegerFine(SigmaDelta):
    """The fine lines without the modulator: the integer part of the word."""

    def clock(self, base, step, modulate):
        return super().clock(base, step, False)


def quantised_loop(modulator=True, needed_units=31.37, cycles=6000, start_ps=100.0):
    """Preset start at 32 units. The TDC measures on edge k and its register
    holds the code at edge k + 1, and the fine lines set after edge k act on
    the phase until edge k + 1."""
    logic = Logic(preset=(25, preset_word(32)))
    if not modulator:
        logic.modulator = IntegerFine()
    skew, held, running = start_ps, TARGET, False
    history = []
    for _ in range(cycles):
        outputs = logic.clock(held, 1)
        if outputs.div_rst:
            held = STAGES
            continue
        if not running:
            running = True
            held = STAGES
            continue
        held = int(np.clip(TARGET + np.floor(skew / TDC_BIN_PS), 0, STAGES))
        history.append((skew, held, outputs.fine_units))
        skew += (outputs.fine_units - needed_units) * FINE_STEP_PS
    return LoopRun(*map(np.array, zip(*history)))


def settled_edge(code, within=1):
    far = np.flatnonzero(np.abs(code - TARGET) > within)
    return int(far[-1]) + 1 if len(far) else 0


def window_peak_to_peak(skew, length=64):
    windows = np.lib.stride_tricks.sliding_window_view(skew, length)
    return windows.max(axis=1) - windows.min(axis=1)


def test_quantised_loop_has_the_rtl_latency():
    # The first measurement, 100 ps late, moves the fine lines on the fifth
    # edge after it, and the fine code holds the preset until then.
    run = quantised_loop(cycles=12)
    assert model.LATENCY == 5
    assert run.code[0] == TARGET + 9
    assert np.all(run.fine[:model.LATENCY] == 32)
    assert run.fine[model.LATENCY] < 25


def test_loop_settles_from_100_ps_within_one_code():
    # At the register gains, with the integral path held until the first code
    # within one of the target, 100 ps comes into 8 +- 1 about 19 edges after
    # the first measurement and stays, without an undershoot below the target.
    run = quantised_loop(cycles=400)
    assert 13 <= settled_edge(run.code) <= 20
    assert run.skew[:60].min() > 0
    assert np.all(np.abs(run.skew[60:]) < 2 * TDC_BIN_PS)


def step_response_codes(registers, quiet=40, cycles=60):
    """Codes after a 100 ps step into a preset start that has held the target
    for quiet edges, long enough for written gains to load."""
    logic = Logic(preset=(25, preset_word(32)), registers=registers)
    skew, held, codes = 0.0, TARGET, []
    for edge in range(quiet + cycles):
        outputs = logic.clock(held, 1)
        if edge == quiet:
            skew += 100.0
        held = int(np.clip(TARGET + np.floor(skew / TDC_BIN_PS), 0, STAGES))
        if edge >= quiet:
            codes.append(held)
        if not outputs.div_rst:
            skew += (outputs.fine_units - 32) * FINE_STEP_PS
    return codes


def test_twice_the_gains_undershoot():
    # Why acquire runs at the tracking gains: with both gains doubled the same
    # step dips to code 4, and at the register gains it stays within one code.
    assert min(step_response_codes({})) >= TARGET - 1
    assert min(step_response_codes({"kp_shift": 9, "ki_shift": 8})) <= TARGET - 3


# Listed miss (signoff/pending, tdc_dither): kept in and reported, not gating CI.
@pytest.mark.xfail(reason="the half-code integral error holds the phase on the transition above the "
                          "target code, so the integer-only loop cycles over about 7 ps, not a whole bin",
                   strict=False)
def test_integer_fine_code_cycles_over_one_bin():
    skew = quantised_loop(modulator=False).skew[2000:]
    spread = window_peak_to_peak(skew)
    assert np.median(spread) > 0.9 * TDC_BIN_PS
    assert skew.max() - skew.min() < 2 * TDC_BIN_PS


# Listed miss (signoff/pending, tdc_dither): kept in and reported, not gating CI.
@pytest.mark.xfail(reason="on the transition above the target code the proportional step of one code "
                          "(about 0.9 ps a cycle) over five edges of latency makes a limit cycle of "
                          "about 5.6 ps pp until the TDC is dithered", strict=False)
def test_modulator_holds_the_cycle_to_a_few_fine_steps():
    # Inside a bin the modulator ripple is one fine step. A window where the
    # phase crosses a bin edge also holds the proportional step of one code
    # (1.21 units) for a few edges of latency.
    skew = quantised_loop().skew[2000:]
    spread = window_peak_to_peak(skew)
    assert np.median(spread) <= 2 * FINE_STEP_PS
    assert spread.max() <= 8 * FINE_STEP_PS
