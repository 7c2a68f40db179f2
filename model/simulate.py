from dataclasses import dataclass, field

import numpy as np


@dataclass
class Record:
    codes: list = field(default_factory=list)
    skews_s: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine_units: list = field(default_factory=list)
    div_rst: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    cal_fail: list = field(default_factory=list)
    state: list = field(default_factory=list)
    phase_cycles: list = field(default_factory=list)
    next_code: int = 0                  # what the logic reads on the edge after the record
    next_count: int = 0


def run(logic, plant, cycles, stop_on_lock=False, shift=None, start_code=None, start_count=0, offset_hz=None):
    """Clock the logic and the plant together for a number of reference edges.

    Record entry k holds the logic's outputs at edge k, the code that the TDC
    register holds there and the skew measured at edge k - 1. shift, as
    (edge, seconds), delays every reference edge after that edge once.
    offset_hz, a function of the edge, moves the whole DCO table from that
    edge on, as a drift with temperature does.
    """
    record = Record()
    code = plant.code if start_code is None else start_code
    ckr_count = start_count
    for edge in range(cycles):
        if offset_hz is not None:
            plant.band_offset = offset_hz(edge)
        outputs = logic.clock(code, ckr_count, True)
        record.codes.append(code)
        record.skews_s.append(np.nan if plant.skew is None else plant.skew)
        record.coarse.append(outputs.coarse)
        record.fine_units.append(outputs.fine_units)
        record.div_rst.append(outputs.div_rst)
        record.lock.append(outputs.lock)
        record.cal_fail.append(outputs.cal_fail)
        record.state.append(outputs.state)
        record.phase_cycles.append(plant.phase)
        code, edges = plant.step(outputs)
        ckr_count = plant.counted
        if shift is not None and edge == shift[0]:
            code, _ = plant.stop_reference(0.0, shift[1])
            ckr_count += plant.counted
        if stop_on_lock and (outputs.lock or outputs.cal_fail):
            break
    record.next_code, record.next_count = code, ckr_count
    return record


def preset_fine(table, coarse, f_hz):
    """Fine code in units, with a fraction, that puts a band on a frequency."""
    band = table.table[coarse]
    above = np.nonzero(band >= f_hz)[0]
    if above.size == 0 or above[-1] == band.size - 1:
        raise ValueError(f"coarse band {coarse} does not hold {f_hz / 1e6:.1f} MHz")
    low = above[-1]
    return low + (band[low] - f_hz) / (band[low] - band[low + 1])


def release_edge(record):
    """The edge whose outputs first release the divider."""
    held = np.array(record.div_rst)
    released = np.nonzero((held[:-1] == 1) & (held[1:] == 0))[0]
    if released.size == 0:
        raise ValueError("the logic never released the divider")
    return int(released[0]) + 1


def run_from_phase(make_logic, make_plant, cycles, first_error_s):
    """A run whose first comparison after the divider's release reads first_error_s.

    A short probe finds the skew that the divider's latency gives, and the run
    then delays the reference once, after the release edge, as the loop_lock
    bench does on transistors.
    """
    probe = run(make_logic(), make_plant(), 12)
    edge = release_edge(probe)
    natural = probe.skews_s[edge + 2]
    if not np.isfinite(natural):
        raise ValueError("the probe found no ckr edge near the first comparison")
    plant = make_plant()
    record = run(make_logic(), plant, cycles, shift=(edge, natural - first_error_s))
    return record, plant, edge + 2
