import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from model import loop_filter
from model.loop_filter import Acquire, LoopLogic, PiFilter, SigmaDelta, preset_word, thermometer

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_PERIOD = 1 / 120e6
DCO_PERIOD_PS = 1e12 / 3.84e9
FINE_STEP_PS = REFERENCE_PERIOD * 0.34e6 / 3.84e9 * 1e12  # about 0.74 ps a cycle
TDC_BIN_PS = 11.0
TARGET = loop_filter.TARGET_CODE
STAGES = loop_filter.TDC_STAGES


# MODULATOR

@pytest.mark.parametrize("fraction", [0x00, 0x01, 0x40, 0x80, 0xC3, 0xFF])
def test_modulator_mean_equals_fraction(fraction):
    modulator = SigmaDelta()
    word = 30 << 8 | fraction
    units = [modulator.units(word) for _ in range(8192)]

    # The dither bit sits one place below the word's LSB, so its mean adds 1/1024.
    expected = 30 + fraction / 256 + 1 / 1024
    assert np.mean(units) == pytest.approx(expected, abs=2 / 8192)
    assert set(units) <= {30, 31}


def test_modulator_clamps_to_the_bank():
    modulator = SigmaDelta()
    assert {modulator.units(63 << 8 | 0xFF) for _ in range(64)} == {63}
    assert {modulator.units(-(3 << 8)) for _ in range(64)} == {0}


def test_lfsr_has_maximal_period():
    lfsr = loop_filter.Lfsr()
    seen = set()
    while lfsr.state not in seen:
        seen.add(lfsr.state)
        lfsr.clock()
    assert len(seen) == 2**15 - 1


# FILTER GAINS

def test_one_late_code_gives_known_steps():
    pi = PiFilter(preset_fine=32 << 8)
    word = pi.word(9)
    assert 2731 * 141 >> 10 == 376
    assert 2731 * 199 >> 9 == 1061
    assert pi.integrator == (32 << 16) - 1061
    assert word == ((32 << 16) - 1061 >> 8) - 376 == 7811


def test_acquire_doubles_both_steps():
    pi = PiFilter(preset_fine=32 << 8)
    assert pi.steps(9, acquiring=True) == (752, 2122)
    assert pi.steps(9) == (376, 1061)

    # Early codes round toward minus infinity, so the steps are one LSB larger.
    assert pi.steps(7, acquiring=True) == (-753, -2123)
    assert pi.steps(7) == (-377, -1062)

    word = pi.word(9, acquiring=True)
    assert pi.integrator == (32 << 16) - 2122
    assert word == ((32 << 16) - 2122 >> 8) - 752 == 7431


def test_preset_fraction_reaches_the_word():
    preset = preset_word(31.37)
    assert preset == 31 << 8 | 95
    pi = PiFilter(preset_fine=preset)
    assert pi.integrator == preset << 8
    assert pi.word(TARGET) == preset


def test_preset_outside_the_bank_raises():
    with pytest.raises(ValueError):
        preset_word(64)
    with pytest.raises(ValueError):
        preset_word(-0.01)


def test_gains_correct_the_planned_share_of_the_error():
    # One DCO period of phase error is 2^16 phase units, and the word has 8 fractional bits.
    units_per_period = loop_filter.KP_MANTISSA / 2**loop_filter.KP_SHIFT * 2**16 / 2**8
    integral_units_per_period = loop_filter.KI_MANTISSA / 2**loop_filter.KI_SHIFT
    proportional = units_per_period * FINE_STEP_PS / DCO_PERIOD_PS
    integral = integral_units_per_period * FINE_STEP_PS / DCO_PERIOD_PS
    assert proportional == pytest.approx(0.10, rel=0.01)
    assert integral == pytest.approx(0.0011, rel=0.01)
    assert loop_filter.NORM * loop_filter.PERIOD_CODES == pytest.approx(2**16, rel=1e-3)
    assert max(loop_filter.KP_MANTISSA, loop_filter.KI_MANTISSA) < 2**8


@pytest.mark.parametrize("acquiring", [True, False])
def test_integrator_holds_while_the_code_saturates(acquiring):
    pi = PiFilter(preset_fine=32 << 8)
    start = pi.integrator
    for code in (0, STAGES, 0):
        pi.word(code, acquiring)
    assert pi.integrator == start


# ACQUIRE

def acquire_states(codes):
    acquire = Acquire()
    states = []
    for code in codes:
        acquire.clock(code)
        states.append(acquire.active)
    return states


def test_acquire_ends_on_the_fourth_near_code_in_a_row():
    # Runs of three near codes, broken by 10, 6 and a saturated code, keep acquire.
    codes = [9, 9, 9, 10, 7, 8, 9, 6, 8, 8, 8, STAGES, 7, 8, 9, 7, 8]
    states = acquire_states(codes)
    assert states == [True] * 15 + [False] * 2


def test_acquire_never_returns():
    codes = [8, 8, 8, 8] + [20, 0, STAGES, 3, 13] * 20
    assert acquire_states(codes) == [True] * 3 + [False] * 101


# RTL AGAINST THE MODEL

@pytest.fixture(scope="module")
def trace_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("trace") / "tb_trace.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_trace", "-o", str(binary),
         str(ROOT / "tests" / "rtl" / "tb_trace.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
        check=True,
    )
    return binary


def rtl_trace(binary, folder, codes, preset):
    """Rows of code, fine lines, acquiring, integrator and the next edge's two steps."""
    codes_file = folder / "codes.txt"
    codes_file.write_text("\n".join(map(str, codes)) + "\n")
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+codes={codes_file}", f"+preset={preset}"],
        check=True, capture_output=True, text=True,
    )
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == len(codes)
    return [(int(code), int(fine, 16), int(acquiring), int(integrator), int(proportional), int(integral))
            for code, fine, acquiring, integrator, proportional, integral in rows]


def random_codes(seed, opening=0):
    """A random walk about the target, with late and early stretches that rail the bank.

    An opening of uniform codes over the whole range keeps the logic in acquire.
    """
    rng = np.random.default_rng(seed)
    codes = [int(code) for code in rng.integers(0, STAGES + 1, opening)] + [TARGET]

    def walk(count, low=0, high=STAGES):
        for _ in range(count):
            if rng.random() < 0.02:
                codes.append(int(rng.choice([0, STAGES, int(rng.integers(0, STAGES + 1))])))
            else:
                codes.append(int(np.clip(codes[-1] + rng.integers(-2, 3), low, high)))

    walk(999)
    codes.extend(int(code) for code in rng.integers(30, 39, 400))
    walk(600)
    codes.extend(int(code) for code in rng.integers(1, 4, 700))
    walk(300)
    return codes


@pytest.mark.parametrize("preset_units, seed, opening",
                         [(32, 11, 0), (5.37, 12, 0), (60.75, 13, 0), (20.5, 14, 300)])
def test_rtl_matches_model_bit_for_bit(trace_binary, tmp_path, preset_units, seed, opening):
    preset = preset_word(preset_units)
    codes = random_codes(seed, opening)
    rows = rtl_trace(trace_binary, tmp_path, codes, preset)

    logic = LoopLogic(preset_fine=preset)
    units_seen = set()
    saturated_in_acquire = 0
    for cycle, (code, row) in enumerate(zip(codes, rows)):
        saturated_in_acquire += logic.acquiring and logic.code in (0, STAGES)
        units = logic.clock(code)
        units_seen.add(units)
        steps = logic.filter.steps(logic.code, logic.acquiring)
        expected = (code, thermometer(units), int(logic.acquiring), logic.filter.integrator, *steps)
        assert row == expected, f"cycle {cycle}"

    # Every trace passes through the switch, and acquire does not come back.
    acquiring = [row[2] for row in rows]
    switch = acquiring.index(0)
    assert switch > 0 and not any(acquiring[switch:])
    assert {0, 63} <= units_seen
    if opening:
        assert switch > opening // 2
        assert saturated_in_acquire > 0


def test_rtl_doubles_the_gains_until_the_fourth_near_code(trace_binary, tmp_path):
    # Row k holds the state after edge k, which acted on code k - 1, and the
    # steps that edge k + 1 takes for code k.
    codes = [20, 9, 9, 9, 9, 9, 9, 30, 30, 9]
    rows = rtl_trace(trace_binary, tmp_path, codes, preset_word(32))
    acquiring = [row[2] for row in rows]
    integrator = [row[3] for row in rows]
    steps = {(row[0], row[2]): row[4:] for row in rows}

    assert acquiring == [1] * 5 + [0] * 5
    assert steps[9, 1] == (752, 2122)
    assert steps[9, 0] == (376, 1061)
    assert (-np.diff(integrator))[1:6].tolist() == [2122, 2122, 2122, 2122, 1061]


# NOISE-FREE QUANTISED LOOP

PROPORTIONAL_STEP_UNITS = (loop_filter.NORM * loop_filter.KP_MANTISSA >> loop_filter.KP_SHIFT) / 256  # one code


class LoopRun(NamedTuple):
    skew: np.ndarray        # ckr behind ref (ps) at each edge
    code: np.ndarray        # TDC code measured at each edge
    acquiring: np.ndarray   # after each edge


def quantised_loop(modulator, needed_units=31.37, cycles=8000, start_ps=100.0, acquire=True):
    """Edge 0 is the filter's first active edge.

    The TDC measures the skew on edge k and holds the code in its own register,
    so the logic reads it on edge k + 1 and the fine code changes on edge k + 2.
    """
    logic = LoopLogic(preset_fine=32 << 8, modulator=modulator, acquire=acquire)
    skew = start_ps
    held = TARGET
    history = []
    for _ in range(cycles):
        units = logic.clock(held)
        held = int(np.clip(TARGET + np.floor(skew / TDC_BIN_PS), 0, STAGES))
        history.append((skew, held, logic.acquiring))
        skew += (units - needed_units) * FINE_STEP_PS
    return LoopRun(*map(np.array, zip(*history)))


def settled_edge(code):
    """First edge from which every measured code is within one of the target."""
    far = np.flatnonzero(np.abs(code - TARGET) > 1)
    return int(far[-1]) + 1 if len(far) else 0


def window_peak_to_peak(skew, length=64):
    windows = np.lib.stride_tricks.sliding_window_view(skew, length)
    return windows.max(axis=1) - windows.min(axis=1)


def test_quantised_loop_has_the_rtl_latency():
    # The skew read on edge 0 moves the fine code on edge 2, so only the skew
    # at edge 3 shows the correction.
    skew = quantised_loop(modulator=False, cycles=4).skew
    drift = (32 - 31.37) * FINE_STEP_PS
    assert np.diff(skew)[:2] == pytest.approx([drift, drift])
    assert skew[3] - skew[2] < -5


def test_loop_settles_from_100_ps_at_the_planned_rate():
    # Steps of 0.10 of the error, two cycles late, bring 100 ps into the bins
    # next to zero in 20 cycles. Twice the proportional gain gives 8 and half gives 31.
    skew = quantised_loop(modulator=True, acquire=False).skew
    settled = int(np.argmax(np.abs(skew) < TDC_BIN_PS))
    assert 16 <= settled <= 26
    assert np.all(np.abs(skew[settled + 50:]) < 2 * TDC_BIN_PS)


def test_acquire_halves_the_settling_from_100_ps():
    # At the tracking gains the code stays within one of the target from edge 15.
    # Acquire brings it there by edge 7 and ends on edge 12, after the fourth
    # near code has been read and acted on.
    tracking = quantised_loop(modulator=True, cycles=400, acquire=False)
    run = quantised_loop(modulator=True, cycles=400)
    ended = int(np.argmin(run.acquiring))
    assert settled_edge(tracking.code) == 15
    assert settled_edge(run.code) == 7
    assert ended == settled_edge(run.code) + loop_filter.ACQUIRE_HOLD + 1
    assert np.all(run.acquiring[:ended]) and not np.any(run.acquiring[ended:])
    assert np.all(np.abs(run.skew[ended:]) < 2 * TDC_BIN_PS)


def test_integer_fine_code_cycles_over_one_bin():
    skew = quantised_loop(modulator=False).skew[2000:]
    spread = window_peak_to_peak(skew)
    assert np.median(spread) > 0.9 * TDC_BIN_PS
    assert skew.max() - skew.min() < 1.5 * TDC_BIN_PS


def test_modulator_holds_the_cycle_to_its_ripple_and_one_proportional_step():
    # Inside a bin the modulator ripple is one fine step. A window where the
    # phase crosses a bin edge also holds the proportional step of one code
    # (1.47 units), so 99 % of the windows stay within 2.47 fine steps.
    skew = quantised_loop(modulator=True).skew[2000:]
    spread = window_peak_to_peak(skew)
    assert PROPORTIONAL_STEP_UNITS == pytest.approx(1.47, abs=0.01)
    assert np.median(spread) <= 1.5 * FINE_STEP_PS
    assert np.percentile(spread, 99) <= (1 + PROPORTIONAL_STEP_UNITS) * FINE_STEP_PS
    assert spread.max() <= 4 * FINE_STEP_PS
