import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loop_filter
from model.loop_filter import LoopLogic, PiFilter, SigmaDelta, thermometer

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_PERIOD = 1 / 120e6
DCO_PERIOD_PS = 1e12 / 3.84e9
FINE_STEP_PS = REFERENCE_PERIOD * 0.45e6 / 3.84e9 * 1e12  # about 0.98 ps a cycle
TDC_BIN_PS = 9.0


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
    pi = PiFilter(preset_fine=32)
    word = pi.word(17)
    assert 2260 * 213 >> 11 == 235
    assert 2260 * 150 >> 9 == 662
    assert pi.integrator == (32 << 16) - 662
    assert word == ((32 << 16) - 662 >> 8) - 235 == 7954


def test_gains_correct_the_planned_share_of_the_error():
    # One DCO period of phase error is 2^16 phase units.
    units_per_period = loop_filter.KP_MANTISSA / 2**loop_filter.KP_SHIFT * 2**16 / 2**8
    integral_units_per_period = loop_filter.KI_MANTISSA / 2**loop_filter.KI_SHIFT
    proportional = units_per_period * FINE_STEP_PS / DCO_PERIOD_PS
    integral = integral_units_per_period * FINE_STEP_PS / DCO_PERIOD_PS
    assert proportional == pytest.approx(0.10, rel=0.01)
    assert integral == pytest.approx(0.0011, rel=0.01)
    assert loop_filter.NORM * loop_filter.PERIOD_CODES == pytest.approx(2**16, rel=1e-3)


def test_integrator_holds_while_the_code_saturates():
    pi = PiFilter(preset_fine=32)
    start = pi.integrator
    for code in (0, 64, 0):
        pi.word(code)
    assert pi.integrator == start


# RTL AGAINST THE MODEL

def random_codes(seed):
    """A random walk about the target, with late and early stretches that rail the bank."""
    rng = np.random.default_rng(seed)
    codes = [16]

    def walk(count, low=0, high=64):
        for _ in range(count):
            if rng.random() < 0.02:
                codes.append(int(rng.choice([0, 64, int(rng.integers(0, 65))])))
            else:
                codes.append(int(np.clip(codes[-1] + rng.integers(-3, 4), low, high)))

    walk(999)
    codes.extend(int(code) for code in rng.integers(36, 45, 400))
    walk(600)
    codes.extend(int(code) for code in rng.integers(1, 7, 400))
    walk(600)
    return codes


@pytest.mark.parametrize("preset, seed", [(32, 11), (5, 12), (60, 13)])
def test_rtl_matches_model_bit_for_bit(tmp_path, preset, seed):
    codes = random_codes(seed)
    codes_file = tmp_path / "codes.txt"
    codes_file.write_text("\n".join(map(str, codes)) + "\n")

    binary = tmp_path / "tb_trace.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_trace", "-o", str(binary),
         str(ROOT / "tests" / "rtl" / "tb_trace.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
        check=True,
    )
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+codes={codes_file}", f"+preset={preset}"],
        check=True, capture_output=True, text=True,
    )
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == len(codes)

    logic = LoopLogic(preset_fine=preset)
    units_seen = set()
    for cycle, (code, (rtl_code, rtl_fine)) in enumerate(zip(codes, rows)):
        units = logic.clock(code)
        units_seen.add(units)
        assert int(rtl_code) == code, f"cycle {cycle}"
        assert int(rtl_fine, 16) == thermometer(units), f"cycle {cycle}"

    assert {0, 63} <= units_seen


# NOISE-FREE QUANTISED LOOP

def quantised_loop(modulator, needed_units=31.37, cycles=8000, start_ps=100.0):
    """Skew of ckr behind ref (ps) at each reference edge."""
    logic = LoopLogic(preset_fine=32, modulator=modulator)
    skew = start_ps
    history = []
    for _ in range(cycles):
        code = int(np.clip(16 + np.floor(skew / TDC_BIN_PS), 0, 64))
        units = logic.clock(code)
        history.append(skew)
        skew += (units - needed_units) * FINE_STEP_PS
    return np.array(history)


def window_peak_to_peak(skew, length=64):
    windows = np.lib.stride_tricks.sliding_window_view(skew, length)
    return windows.max(axis=1) - windows.min(axis=1)


def test_loop_settles_from_100_ps_at_the_planned_rate():
    # 0.10 of the error a cycle takes about 24 cycles from 100 ps into one bin.
    skew = quantised_loop(modulator=True)
    settled = int(np.argmax(np.abs(skew) < TDC_BIN_PS))
    assert 20 <= settled <= 30
    assert np.all(np.abs(skew[settled + 50:]) < 2 * TDC_BIN_PS)


def test_integer_fine_code_cycles_over_one_bin():
    skew = quantised_loop(modulator=False)[2000:]
    spread = window_peak_to_peak(skew)
    assert np.median(spread) > 0.9 * TDC_BIN_PS
    assert skew.max() - skew.min() < 1.5 * TDC_BIN_PS


def test_modulator_holds_the_cycle_within_two_fine_steps():
    skew = quantised_loop(modulator=True)[2000:]
    spread = window_peak_to_peak(skew)
    assert np.percentile(spread, 99) <= 2 * FINE_STEP_PS
    assert spread.max() <= 4 * FINE_STEP_PS
