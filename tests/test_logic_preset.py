from model.logic import Logic, preset_word
from test_logic_trace import FIELDS, compare, rtl_outputs, trace_binary  # noqa: F401

T_REF = 1 / 120e6
F_TARGET = 3.84e9
FINE_STEP_HZ = 0.34e6
STEP_S = 11.2e-12
PRESET = (25, preset_word(26.22))
EDGES = 48


def preset_start(logic, late_s=100e-12):
    """Stimulus lines and outputs of a preset start 100 ps late, phase-domain DCO, no noise."""
    lines, seen = [], []
    skew, code = late_s, 8
    for _ in range(EDGES):
        outputs = logic.clock(code, 1)
        lines.append((code, 1, 1))
        seen.append(tuple(getattr(outputs, name) for name in FIELDS))
        if not outputs.div_rst:
            frequency = F_TARGET + (26.22 - outputs.fine_units) * FINE_STEP_HZ
            skew -= T_REF * (frequency - F_TARGET) / F_TARGET
        code = min(max(8 + int(skew // STEP_S), 0), 40)
    return lines, seen


# Outputs of this start recorded from the model with the integral path held
# until the first code within one of the target, the RTL of that revision
# giving the same rows (coarse, fine_units, div_rst, tdc_mode, bias_en,
# tdc_code, acquiring, lock, cal_fail, state). The recording before it ran the
# integral path from the first code, and its rows part from these on edge 11,
# where the first integral step reached the fine lines, and then dipped to
# code 7. The start never saturates, so a later change of the saturation,
# search or KDCO handling must leave every edge as it is.
RECORDED = [
    (25, 32, 1, 0, 1, 8, 0, 0, 0, 0),
    (25, 32, 1, 0, 1, 8, 0, 0, 0, 0),
    (25, 26, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 26, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 26, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 26, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 26, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 26, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 16, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 17, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 16, 0, 0, 1, 16, 1, 0, 0, 4),
    (25, 17, 0, 0, 1, 15, 1, 0, 0, 4),
    (25, 16, 0, 0, 1, 14, 1, 0, 0, 4),
    (25, 17, 0, 0, 1, 14, 1, 0, 0, 4),
    (25, 18, 0, 0, 1, 13, 1, 0, 0, 4),
    (25, 19, 0, 0, 1, 12, 1, 0, 0, 4),
    (25, 19, 0, 0, 1, 12, 1, 0, 0, 4),
    (25, 20, 0, 0, 1, 11, 1, 0, 0, 4),
    (25, 21, 0, 0, 1, 11, 1, 0, 0, 4),
    (25, 21, 0, 0, 1, 11, 1, 0, 0, 4),
    (25, 23, 0, 0, 1, 10, 1, 0, 0, 4),
    (25, 23, 0, 0, 1, 10, 1, 0, 0, 4),
    (25, 22, 0, 0, 1, 10, 1, 0, 0, 4),
    (25, 24, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 24, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 24, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 9, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 8, 1, 0, 0, 4),
    (25, 25, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 25, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 27, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 27, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 26, 0, 0, 1, 8, 0, 0, 0, 6),
    (25, 27, 0, 0, 1, 8, 0, 0, 0, 6),
]


def test_bank_shows_the_preset_from_reset():
    assert Logic(preset=PRESET).outputs().coarse == 25
    assert Logic(registers={"preset_use": 0}, preset=PRESET).outputs().coarse == 32
    assert Logic().outputs().coarse == 32


def test_preset_start_is_unchanged():
    lines, seen = preset_start(Logic(preset=PRESET))
    assert all(0 < code < 40 for code, _, _ in lines)
    assert seen == RECORDED


def test_preset_start_rtl_is_unchanged(trace_binary, tmp_path):
    lines, _ = preset_start(Logic(preset=PRESET))
    compare(rtl_outputs(trace_binary, tmp_path, lines, PRESET), RECORDED)
