import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.logic import ACQUIRE, FAIL, HOP, KDCO, NORMALISE, SEARCH, TRACK, Logic, preset_word

ROOT = Path(__file__).resolve().parents[1]

T_REF = 1 / 120e6
F_TARGET = 3.84e9
COARSE_STEP_HZ = 10e6
FINE_STEP_HZ = 0.34e6
TARGET = 8
STAGES = 40
FIELDS = ("coarse", "fine_units", "div_rst", "tdc_mode", "bias_en", "tdc_code", "acquiring", "lock", "cal_fail",
          "state")


class ToyLoop:
    """Phase-domain DCO, divider and TDC around the logic, enough to walk it through its states.

    One call per reference edge n returns the code the TDC register holds at
    edge n + 1 (measured on edge n) and the ckr edges between edges n and n + 1.
    """

    def __init__(self, seed, lock_band=25, offset_hz=0.0, step_s=11e-12, running=True,
                 coarse_step_hz=COARSE_STEP_HZ):
        self.rng = np.random.default_rng(seed)
        self.lock_band = lock_band
        self.coarse_step_hz = coarse_step_hz
        self.offset_hz = offset_hz
        self.step_s = step_s
        self.running = running
        self.edges = []
        self.next_edge = None
        self.held = True
        self.last_frequency = F_TARGET

    def frequency(self, outputs):
        return (F_TARGET + (self.lock_band - outputs.coarse) * self.coarse_step_hz
                + (32 - outputs.fine_units) * FINE_STEP_HZ + self.offset_hz)

    def step(self, n, outputs):
        now, end = n * T_REF, (n + 1) * T_REF
        frequency = self.frequency(outputs)
        if self.next_edge is not None:
            # the DCO phase left from the last period runs on at the new frequency
            self.next_edge = now + (self.next_edge - now) * self.last_frequency / frequency
        self.last_frequency = frequency
        if outputs.div_rst or not self.running:
            self.held = bool(outputs.div_rst)
            self.next_edge = None
        elif self.held:
            # a released divider gives one false edge from the retimer, then counts from the reference edge
            self.held = False
            self.edges.append(now + 1e-9)
            self.next_edge = now + 32 / frequency + 0.05e-9
        new = []
        while self.next_edge is not None and self.next_edge <= end:
            new.append(self.next_edge)
            self.next_edge += 32 / frequency * (1 + self.rng.normal(0, 2e-5))
        self.edges.extend(new)
        self.edges = self.edges[-4:]

        if outputs.tdc_mode:
            code = TARGET + round(1 / frequency / self.step_s + self.rng.normal(0, 0.4))
        else:
            # the nearest ckr edge, so a phase early by up to half a period reads 0
            candidates = self.edges + ([self.next_edge] if self.next_edge else [])
            skew = min((t - now for t in candidates), key=abs, default=1.0)
            code = TARGET + int(np.floor(skew / self.step_s))
        return int(np.clip(code, 0, STAGES)), len(new)


def closed_loop(logic, plant, cycles, stop=None):
    """Stimulus lines (code, ckr edges, reference active) and the model's outputs."""
    lines, outputs_seen = [], []
    code, ckr_edges = TARGET, 0
    for n in range(cycles):
        active = not (stop and stop[0] <= n < stop[1])
        outputs = logic.clock(code, ckr_edges, active)
        lines.append((code, ckr_edges, int(active)))
        outputs_seen.append(tuple(getattr(outputs, name) for name in FIELDS))
        next_code, ckr_edges = plant.step(n, outputs)
        if active:
            code = next_code
    return lines, outputs_seen


@pytest.fixture(scope="module")
def trace_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("trace") / "tb_trace.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_trace", "-o", str(binary),
         str(ROOT / "tests" / "rtl" / "tb_trace.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
        check=True,
    )
    return binary


def rtl_outputs(binary, folder, lines, preset=None):
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{code} {edges} {active}\n" for code, edges, active in lines))
    coarse, fine = preset if preset else (-1, -1)
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+preset={fine}",
                             f"+coarse={coarse}"], check=True, capture_output=True, text=True)
    rows = [tuple(map(int, line.split())) for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == len(lines)
    return rows


def open_loop(logic, lines):
    """The model's outputs for a fixed stimulus, with no plant around it."""
    expected = []
    for code, edges, active in lines:
        outputs = logic.clock(code, edges, bool(active))
        expected.append(tuple(getattr(outputs, name) for name in FIELDS))
    return expected


def compare(rows, expected):
    for cycle, (row, model_row) in enumerate(zip(rows, expected)):
        assert row == model_row, f"edge {cycle + 1}: RTL {dict(zip(FIELDS, row))} model {dict(zip(FIELDS, model_row))}"


COLD_CASES = [
    # seed, band holding 3.84 GHz, offset, TDC step, reference stop
    (1, 25, 2.1e6, 11e-12, None),
    (2, 37, -3.3e6, 11e-12, None),
    (3, 14, 4.4e6, 9.0e-12, (3600, 3630)),
]


@pytest.mark.parametrize("seed, band, offset, step, stop", COLD_CASES)
def test_cold_start_matches_model(trace_binary, tmp_path, seed, band, offset, step, stop):
    logic = Logic()
    lines, expected = closed_loop(logic, ToyLoop(seed, band, offset, step), 5000, stop)
    compare(rtl_outputs(trace_binary, tmp_path, lines), expected)


@pytest.mark.parametrize("seed, band, offset, step, stop", COLD_CASES)
def test_cold_start_locks(seed, band, offset, step, stop):
    logic = Logic()
    lines, expected = closed_loop(logic, ToyLoop(seed, band, offset, step), 5000, stop)
    states = [row[-1] for row in expected]
    for needed in (SEARCH, NORMALISE, ACQUIRE, KDCO, TRACK):
        assert needed in states
    assert FAIL not in states
    locked = [row[FIELDS.index("lock")] for row in expected]
    assert any(locked)
    first_track = states.index(TRACK)
    assert abs(expected[first_track][0] - band) <= 1
    if stop:
        # Lock falls within eight ckr edges of the stop (three synchroniser
        # flops, the edge detector and four idle edges), and the search runs
        # again after it.
        assert locked[stop[0] - 1]
        assert not any(locked[stop[0] + 8:stop[1] + 1])
        assert SEARCH in states[stop[1]:]


def test_kdco_step_down_matches_model(trace_binary, tmp_path):
    # Bands 14 MHz apart and the band 6.5 MHz fast at mid code: the search
    # keeps it (the next is 7.5 MHz slow), the loop settles near 51 units,
    # where a 16-unit step up has no room, so the estimate steps 8 units down.
    logic = Logic()
    plant = ToyLoop(7, 30, 6.5e6, 11e-12, coarse_step_hz=14e6)
    lines, expected = closed_loop(logic, plant, 3600)
    compare(rtl_outputs(trace_binary, tmp_path, lines), expected)

    states = [row[-1] for row in expected]
    assert KDCO in states and TRACK in states and FAIL not in states
    assert logic.kdco_done and not logic.kdco_rejected
    entry = states.index(KDCO)
    assert expected[entry - 1][FIELDS.index("fine_units")] > 46
    # The step down is 8 units at 0.34 MHz a unit, 3 % above the 0.330 MHz for
    # which the thresholds were set, so 0 is the nearest scale. Its reading
    # spans about 14 codes, so one code of quantisation (7 %) can tip it one
    # quarter octave low (this seed reads 15 codes).
    assert logic.gain_scale in (-1, 0)


@pytest.mark.parametrize("seed, fine_units", [(4, 33.3), (5, 20.75)])
def test_preset_start_matches_model(trace_binary, tmp_path, seed, fine_units):
    preset = (25, preset_word(fine_units))
    logic = Logic(preset=preset)
    plant = ToyLoop(seed, 25, (fine_units - 32) * FINE_STEP_HZ + 0.5e6)
    lines, expected = closed_loop(logic, plant, 400)
    compare(rtl_outputs(trace_binary, tmp_path, lines, preset), expected)

    states = [row[-1] for row in expected]
    assert SEARCH not in states and NORMALISE not in states and KDCO not in states
    assert TRACK in states and expected[-1][FIELDS.index("lock")] == 1


def test_dead_dco_ends_in_cal_fail(trace_binary, tmp_path):
    # no ckr edge at all: every count reads 0, so the search ends on band 0 with the count off
    logic = Logic()
    lines, expected = closed_loop(logic, ToyLoop(6, running=False), 2900)
    compare(rtl_outputs(trace_binary, tmp_path, lines), expected)

    final = dict(zip(FIELDS, expected[-1]))
    assert final["state"] == FAIL and final["cal_fail"] == 1 and final["lock"] == 0
    assert final["coarse"] == 0


def test_model_rejects_bad_inputs():
    logic = Logic()
    with pytest.raises(ValueError):
        logic.clock(41, 1)
    with pytest.raises(ValueError):
        logic.clock(8, -1)
    with pytest.raises(KeyError):
        Logic(registers={"kp": 1})


def test_saturated_codes_drop_lock_after_eight(trace_binary, tmp_path):
    # Open loop: codes at the target lock the preset start, then twelve codes
    # of 40 (ckr far late) drop lock on the eighth.
    preset = (25, preset_word(32))
    lines = [(TARGET, 1, 1)] * 140 + [(STAGES, 1, 1)] * 12 + [(TARGET, 1, 1)] * 20
    expected = open_loop(Logic(preset=preset), lines)
    compare(rtl_outputs(trace_binary, tmp_path, lines, preset), expected)

    lock = [row[FIELDS.index("lock")] for row in expected]
    assert lock[139] == 1
    # The eighth saturated code is on line 147. It is counted on edge 148, seen
    # by the sequencer on 149, and lock falls on 150.
    assert lock[149] == 1 and lock[150] == 0
    assert not any(lock[150:])


@pytest.mark.parametrize("codes, last_held", [
    ([14] * 60, 31),                    # never near: 24 codes held, from the first valid one on edge 6
    ([14] * 12 + [9] * 6 + [14] * 42, 16),   # the code 9 measured for edge 12 ends the hold
])
def test_integral_path_held_at_the_start(trace_binary, tmp_path, codes, last_held):
    # Open loop, so only the start hold decides when the integrator moves.
    preset = (25, preset_word(26.22))
    logic = Logic(preset=preset)
    lines, expected, integrator = [], [], []
    for code in codes:
        outputs = logic.clock(code, 1)
        lines.append((code, 1, 1))
        expected.append(tuple(getattr(outputs, name) for name in FIELDS))
        integrator.append(logic.filter.integrator)
    compare(rtl_outputs(trace_binary, tmp_path, lines, preset), expected)

    loaded = preset_word(26.22) << 8
    assert integrator[last_held] == loaded and integrator[last_held + 1] != loaded
    assert all(value == loaded for value in integrator[1:last_held + 1])


class WalkingToy(ToyLoop):
    """The toy loop whose DCO walks by swing_hz over walk_edges from edge start, rests there
    for as many edges, and walks back the same way, as often as asked."""

    def __init__(self, seed, start, swing_hz, walk_edges, walks, **keywords):
        super().__init__(seed, **keywords)
        self.base_hz = self.offset_hz
        self.start, self.swing_hz, self.walk_edges, self.walks = start, swing_hz, walk_edges, walks

    def step(self, n, outputs):
        walk, into = divmod(max(n - self.start, 0), 2 * self.walk_edges)
        if n >= self.start and walk < self.walks:
            share = min((into + 1) / self.walk_edges, 1.0)
            self.offset_hz = self.base_hz + self.swing_hz * (share if walk % 2 == 0 else 1 - share)
        return super().step(n, outputs)


def band_moves(expected):
    coarse = [row[FIELDS.index("coarse")] for row in expected]
    return sum(1 for before, after in zip(coarse, coarse[1:]) if before != after)


def test_drift_past_the_fine_range_moves_the_band_and_relocks(trace_binary, tmp_path):
    # Locked at band 25 near 38 units, the DCO walks 14 MHz slow over 20 us, which needs
    # about 3 units more than the fine range has below the lock code, rests for 20 us, and
    # walks back, three times each way. The residual past the range is about 1 MHz, which
    # a 256-cycle count reads as no error, so only the codes saturated through the count
    # move the band. Six moves are more than the four of one search, so the count must
    # start again at every held lock.
    logic = Logic()
    plant = WalkingToy(8, 2700, -14e6, 2400, 6, lock_band=25, offset_hz=2.1e6)
    lines, expected = closed_loop(logic, plant, 2700 + 6 * 4800)
    compare(rtl_outputs(trace_binary, tmp_path, lines), expected)

    states = [row[-1] for row in expected]
    locked = [row[FIELDS.index("lock")] for row in expected]
    assert locked[2699] and locked[-1]
    assert FAIL not in states and not any(row[FIELDS.index("cal_fail")] for row in expected)
    assert band_moves(expected[2700:]) == 6
    assert logic.hops == 0


def test_codes_saturated_through_the_hop_count_move_the_band(trace_binary, tmp_path):
    # Open loop with one ckr edge a cycle, so every hop count reads exactly 256. Codes of
    # 40 from edge 140 on saturate through the count and move the band up in frequency
    # (coarse down). With codes at the target again from edge 420, inside the count, the
    # loop goes back to track on the same band.
    preset = (25, preset_word(32))
    runs = {}
    for name, back in (("held", None), ("returned", 420)):
        lines = [(TARGET if n < 140 or (back and n >= back) else STAGES, 1, 1) for n in range(800)]
        logic = Logic(preset=preset)
        expected = open_loop(logic, lines)
        compare(rtl_outputs(trace_binary, tmp_path, lines, preset), expected)
        runs[name] = ([row[FIELDS.index("coarse")] for row in expected], [row[-1] for row in expected], logic)
    coarse, states, logic = runs["held"]
    assert coarse[139] == 25 and coarse[-1] == 24 and logic.last_count == 256
    assert HOP in states
    coarse, states, logic = runs["returned"]
    assert set(coarse) == {25} and HOP in states and states[-1] == TRACK and logic.last_count == 256
