import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_TANK = 3.84e9


def trapezoidal_tank(frequency, steps):
    """An ideal LC tank integrated by the trapezoidal rule over the given steps."""
    omega = 2.0 * np.pi * frequency
    system = np.array([[0.0, omega], [-omega, 0.0]])
    state = np.array([np.cos(0.3), np.sin(0.3)])
    times, values = [0.0], [state[0]]
    for step in steps:
        state = np.linalg.solve(np.eye(2) - 0.5 * step * system, (np.eye(2) + 0.5 * step * system) @ state)
        times.append(times[-1] + step)
        values.append(state[0])
    return np.array(times), np.array(values)


# TRAPEZOIDAL WARPING

def test_warping_taken_out_at_fifty_steps_a_cycle():
    step = 1.0 / (F_TANK * 50)
    tank = trapezoidal_tank(F_TANK, [step] * 500)
    stop_ns = tank[0][-1] * 1e9

    simulated = dco.segment_frequencies(tank, [0.0], stop_ns)[0]
    assert simulated / 1e6 == pytest.approx(math.atan(math.pi * F_TANK * step) / (math.pi * step) / 1e6, abs=0.01)
    assert simulated / 1e6 == pytest.approx(3834.95, abs=0.05)
    assert dco.tank_frequencies(tank, [0.0], stop_ns)[0] / 1e6 == pytest.approx(3840.0, abs=0.01)


def test_warping_follows_uneven_steps():
    base = 1.0 / (F_TANK * 50)
    tank = trapezoidal_tank(F_TANK, [0.4 * base, 1.6 * base, 1.0 * base] * 200)
    stop_ns = tank[0][-1] * 1e9

    assert dco.segment_frequencies(tank, [0.0], stop_ns)[0] / 1e6 < 3834.0
    assert dco.tank_frequencies(tank, [0.0], stop_ns)[0] / 1e6 == pytest.approx(3840.0, abs=0.01)


def test_warping_window_without_steps_raises():
    with pytest.raises(RuntimeError):
        dco.unwarped_frequency(F_TANK, [0.0, 1e-12], 5e-12, 6e-12)


# ZERO CROSSINGS

def test_cubic_crossings_of_a_distorted_tank():
    period = 1.0 / F_TANK
    times = np.arange(501) * period / 50

    def wave(t):
        return np.sin(2 * np.pi * F_TANK * t) + 0.3 * np.sin(4 * np.pi * F_TANK * t + 1.0)

    crossings = np.array(dco.cubic_crossings(times, wave(times)))
    assert len(crossings) == 20
    assert np.all(np.abs(wave(crossings)) < 1e-4)
    exact = []
    for guess in crossings:
        low, high = guess - 1e-13, guess + 1e-13
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if np.sign(wave(middle)) == np.sign(wave(low)) else (low, middle)
        exact.append(0.5 * (low + high))
    assert np.max(np.abs(crossings - np.array(exact))) * 1e12 < 0.005


def test_segment_with_one_period_raises():
    tank = trapezoidal_tank(F_TANK, [1.0 / (F_TANK * 50)] * 500)
    stop_ns = tank[0][-1] * 1e9
    with pytest.raises(RuntimeError, match="under two periods"):
        dco.tank_frequencies(tank, [0.0, stop_ns - 0.35], stop_ns)


def test_two_periods_inside_the_settling_raise():
    tank = trapezoidal_tank(F_TANK, [1.0 / (F_TANK * 50)] * 500)
    stop_ns = tank[0][-1] * 1e9
    assert len(dco.segment_frequencies(tank, [0.0, stop_ns - 0.8], stop_ns)) == 2
    with pytest.raises(RuntimeError, match="under two periods"):
        dco.tank_frequencies(tank, [0.0, stop_ns - 0.8], stop_ns)


def test_each_segment_reads_its_own_code():
    step = 1.0 / (F_TANK * 50)
    tank = trapezoidal_tank(3800e6, [step] * 300)
    later = trapezoidal_tank(F_TANK, [step] * 400)
    switch = tank[0][-1]
    times = np.concatenate([tank[0], switch + later[0][1:]])
    values = np.concatenate([tank[1], later[1][1:] * np.sign(tank[1][-1] * later[1][0])])
    stop_ns = times[-1] * 1e9
    first, second = dco.tank_frequencies((times, values), [0.0, switch * 1e9 - 0.1], stop_ns)
    assert first / 1e6 == pytest.approx(3800.0, abs=0.01)
    assert second / 1e6 == pytest.approx(3840.0, abs=0.01)


# TANK FILES

def test_tank_is_the_positive_side_less_the_negative():
    times, values = dco.read_tank(CASES / "wrdata_two_vectors.txt")
    assert times[-1] * 1e12 == pytest.approx(400.0)
    assert list(values) == pytest.approx([-1.8, -1.55, -1.3, -1.05, -0.8])


@pytest.mark.parametrize("name", ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_short_row.txt",
                                  "wrdata_garbled.txt", "wrdata_backwards.txt"])
def test_bad_tank_file_raises(name):
    with pytest.raises(RuntimeError):
        dco.read_tank(CASES / name)


# FIGURES

def test_band_figures_known_answer():
    tops = [4000e6, 3985e6, 3972e6]
    bottoms = [3980e6, 3965e6, 3950e6]
    fine = [3980.0e6, 3980.4e6, 3981.1e6, 3981.3e6]
    figures = dco.band_figures(tops, bottoms, fine)
    assert figures["f_low_ghz"] * 1e3 == pytest.approx(3950.0)
    assert figures["f_high_ghz"] * 1e3 == pytest.approx(4000.0)
    assert figures["overlap_pct"] == pytest.approx(25.0)
    assert figures["fine_step_mhz"] == pytest.approx(0.7)


def test_band_without_fine_range_raises():
    with pytest.raises(RuntimeError, match="no fine range"):
        dco.end_figures([4000e6, 3990e6], [4001e6, 3970e6])


def test_fine_sweep_of_one_code_raises():
    with pytest.raises(RuntimeError):
        dco.band_figures([4000e6, 3990e6], [3980e6, 3970e6], [3985e6])


def test_lock_band_nearest_centre_and_none():
    tops = [3860e6, 3850e6, 3845e6]
    bottoms = [3838e6, 3828e6, 3822e6]
    assert dco.lock_band(tops, bottoms) == 1
    with pytest.raises(RuntimeError, match="3.84 GHz"):
        dco.lock_band([3900e6, 3880e6], [3870e6, 3850e6])


def test_every_band_end_swept_once():
    codes = dco.end_codes()
    assert len(codes) == 2 * dco.COARSE_CODES
    assert sorted(codes) == [(band, fine) for band in range(dco.COARSE_CODES) for fine in (0, dco.FINE_UNITS)]


def test_missing_lock_band_prints_the_ends_and_fails(tmp_path, monkeypatch, capsys):
    tops = [4000e6, 3985e6, 3972e6]
    bottoms = [3980e6, 3965e6, 3950e6]

    def sweep(*arguments):
        raise dco.NoLockBand(tops, bottoms)

    monkeypatch.setattr(dco, "run_sweep", sweep)
    monkeypatch.setattr(sys, "argv", ["dco.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param wire_scale=1.0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert dco.main() == 1
    printed = capsys.readouterr()
    assert "overlap_pct = 25.0000" in printed.out
    assert "fine_step_mhz" not in printed.out
    assert "not measured" in printed.err


def test_header_without_supply_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param wire_scale=1.0\n")
    monkeypatch.setattr(sys, "argv", ["dco.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert dco.main() == 1
    assert "no vdd" in capsys.readouterr().err


def test_supply_level_read_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_125C_1v71\n.param vdd=1.71\n")
    assert dco.supply_level(header) == pytest.approx(1.71, abs=1e-12)


# AMPLITUDE, PUSHING AND DEVICE VOLTAGES

def test_amplitude_is_half_the_swing_of_one_side():
    times = np.arange(0.0, 2e-9, 1e-12)
    side = 1.35 + 0.45 * np.sin(2 * math.pi * 3.84e9 * times)
    assert dco.amplitude(times, side, 0.5e-9, 1.5e-9) == pytest.approx(0.45, abs=1e-4)
    assert dco.amplitude(times, 1.35 + 2.0 * (side - 1.35), 0.5e-9, 1.5e-9) == pytest.approx(0.9, abs=2e-4)


def test_amplitude_outside_the_data_raises():
    times = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(RuntimeError):
        dco.amplitude(times, np.zeros_like(times), 2e-9, 3e-9)


def test_window_frequency_over_many_periods():
    frequency, step = 3.84e9, 5.2e-12
    simulated = math.atan(math.pi * frequency * step) / (math.pi * step)
    times = np.arange(0.0, 30e-9, step)
    values = np.sin(2 * math.pi * simulated * times)
    measured = dco.window_frequency((times, values), 5.0, 30.0, 40)
    assert measured / 1e6 == pytest.approx(frequency / 1e6, abs=0.05)
    assert simulated / 1e6 < frequency / 1e6 - 4.0


def test_window_frequency_with_too_few_periods_raises():
    times = np.arange(0.0, 5e-9, 1e-12)
    values = np.sin(2 * math.pi * 3.84e9 * times)
    with pytest.raises(RuntimeError):
        dco.window_frequency((times, values), 0.0, 5.0, 40)


def test_pushing_known_answer_and_sign():
    assert dco.pushing(3840.0e6, 3840.1e6, 0.05) == pytest.approx(2.0, abs=1e-9)
    assert dco.pushing(3840.1e6, 3840.0e6, 0.05) == pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(RuntimeError):
        dco.pushing(3840.0e6, 3840.1e6, 0.0)


NETLIST = """
.subckt top a b vdd vss
xpair a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; comment
xinner a mid
+ vdd vss inner
.ends top
.subckt inner in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
rload out vss 1k
.ends inner
"""


def test_transistors_named_as_ngspice_names_them():
    cells = dco.subcircuits(NETLIST)
    devices = dco.transistors(cells, "top", ["tank", "0", "rail", "0"], "xdut")
    assert devices == [("xdut.xpair", "tank", "xdut.g", "0"),
                       ("xdut.xinner.xp", "xdut.mid", "tank", "rail")]
    pairs = dco.voltage_pairs(devices)
    assert ("0", "tank") in pairs and ("rail", "tank") in pairs
    assert len(pairs) == 6


def test_transistors_with_wrong_port_count_raise():
    cells = dco.subcircuits(NETLIST)
    with pytest.raises(RuntimeError):
        dco.transistors(cells, "top", ["tank", "0"], "xdut")


def test_largest_device_voltage_and_none():
    assert dco.largest_device_voltage({("a", "b"): 1.2, ("b", "c"): 1.9}) == pytest.approx(1.9, abs=1e-12)
    with pytest.raises(RuntimeError):
        dco.largest_device_voltage({})


def test_supply_steps_by_the_push_only_inside_each_interval():
    text = dco.supply_pwl(1.8, 0.0, [(10.0, 20.0)])
    values = [float(word) for word in text[4:-1].split()]
    levels = values[1::2]
    assert levels[0] == pytest.approx(1.8, abs=1e-12)
    assert max(levels) == pytest.approx(1.8 + dco.PUSH_V, abs=1e-12)
    assert levels[-1] == pytest.approx(1.8, abs=1e-12)
    assert dco.supply_pwl(1.71, 0.0, []) == "dc 1.7100"


def test_off_plates_are_the_coarse_bottom_plates():
    pairs = [("xdco.xcoarse.bot_p3", "xdco.xcoarse.line3"), ("xdco.xcoarse.bot_n3", "xdco.xcoarse.bot_p3"),
             ("tank_p", "xdco.xcoarse.bot_p0"), ("0", "xdco.xfine.xunit0.line")]
    assert dco.off_plates(pairs) == ["xdco.xcoarse.bot_n3", "xdco.xcoarse.bot_p0", "xdco.xcoarse.bot_p3"]
    with pytest.raises(RuntimeError):
        dco.off_plates([("tank_p", "tank_n")])


def test_lowest_plate_in_both_orders_and_none():
    assert dco.lowest_plate({"a": 0.91, "b": -0.12}) == pytest.approx(-0.12, abs=1e-12)
    assert dco.lowest_plate({"b": -0.12, "a": 0.91}) == pytest.approx(-0.12, abs=1e-12)
    with pytest.raises(RuntimeError):
        dco.lowest_plate({})


def test_carries_into_the_upper_bits_get_more_time():
    codes = [(0, 0), (3, 0), (4, 0), (8, 0), (8, 63)]
    starts, stop = dco.segment_times(codes, 5.0, 1.0)
    lengths = [b - a for a, b in zip(starts, starts[1:] + [stop])]
    assert lengths == pytest.approx([5.0, 1.0, 1.0 + dco.CARRY_BIT2_NS, 1.0 + dco.CARRY_NS, 1.0 + dco.CARRY_NS], abs=1e-9)
    assert dco.CARRY_NS > dco.CARRY_BIT2_NS > 0.0


def test_kit_cells_of_the_dco_are_found():
    names = dco.kit_cell_names("xinv a vss vss vdd vdd y sky130_fd_sc_hd__inv_16\nxb a y SKY130_FD_SC_HD__INV_1\n")
    assert names == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16"]
    with pytest.raises(RuntimeError):
        dco.kit_cell_names("xm d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


# HELD END CODES

class HeldCodes:
    """Stands in for ngspice on four held segments: coarse 0 at vdd + PUSH_V and at vdd, then coarse 63 the same."""

    def __init__(self, folder, times, sides):
        self.folder, self.times, self.sides = folder, times, sides

    def command(self, *commands):
        for command in commands:
            if command.startswith("wrdata sides.txt"):
                rows = np.column_stack([self.times, self.sides[0], self.times, self.sides[1]])
                np.savetxt(self.folder / "sides.txt", rows)
        return []

    def largest_differences(self, pairs, first, last):
        return {pair: 1.2 + 0.1 * index for index, pair in enumerate(pairs)}

    def lowest_voltages(self, nodes, first, last):
        return {node: 0.3 for node in nodes}


def test_held_codes_read_each_figure_from_its_own_segment(tmp_path):
    step = 1.0 / (3.6e9 * 50)
    levels = [(4201e6, 0.46), (4199e6, 0.47), (3401e6, 0.40), (3400e6, 0.44)]
    segment_ns = 8.0
    times = np.arange(0.0, len(levels) * segment_ns * 1e-9, step)
    index = np.minimum((times / (segment_ns * 1e-9)).astype(int), len(levels) - 1)
    frequency = np.array([levels[k][0] for k in index])
    swing = np.array([levels[k][1] for k in index])
    phase = 2.0 * np.pi * np.cumsum(frequency) * step
    positive, negative = 1.35 + swing * np.sin(phase), 1.35 - swing * np.sin(phase)
    starts = [k * segment_ns for k in range(len(levels))]
    stop = len(levels) * segment_ns
    simulator = HeldCodes(tmp_path, times, (positive, negative))
    pairs = [("xdco.xcoarse.bot_p0", "tank_p"), ("tank_n", "xdco.xcoarse.bot_n0")]

    saved = dco.PUSH_PERIODS
    dco.PUSH_PERIODS = 10
    try:
        figures, failures = dco.end_code_figures(simulator, (times, positive - negative), starts, stop, pairs)
    finally:
        dco.PUSH_PERIODS = saved

    assert failures == []
    assert figures["amp_low_code_v"] * 1e3 == pytest.approx(440.0, abs=2.0)
    assert figures["amp_high_code_v"] * 1e3 == pytest.approx(470.0, abs=2.0)
    assert figures["device_max_v"] == pytest.approx(1.3, abs=1e-9)
    assert figures["off_plate_min_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["push_low_mhz_v"] == pytest.approx(20.0, abs=1.0)
    assert figures["push_high_mhz_v"] == pytest.approx(40.0, abs=1.0)
    assert "push_lock_mhz_v" not in figures


def test_held_codes_without_tank_data_fail(tmp_path):
    simulator = HeldCodes(tmp_path, np.arange(10) * 1e-12, (np.zeros(10), np.zeros(10)))
    figures, failures = dco.end_code_figures(simulator, (np.arange(10) * 1e-12, np.zeros(10)),
                                             [0.0, 1.0, 2.0, 3.0], 4.0, [("tank_p", "tank_n")])
    assert "amp_low_code_v" not in figures and "amp_high_code_v" not in figures
    assert any(failure.startswith("amp_low_code_v") for failure in failures)


def test_bias_nodesets_follow_the_first_code():
    off = dco.bias_nodesets(0)
    assert f"v(xdco.xcoarse.bot_p0)={dco.RAIL:g}" in off
    assert f"v(xdco.xcoarse.chain_n0_3)={dco.RAIL:g}" in off
    assert "=0 " not in off + " "
    mixed = dco.bias_nodesets(0b100001)
    assert "v(xdco.xcoarse.bot_n0)=0 " in mixed + " "
    assert "v(xdco.xcoarse.bias_b5)=0 " in mixed + " "
    assert f"v(xdco.xcoarse.line_b1)={dco.RAIL:g}" in mixed
    assert f"v(xdco.xcoarse.bot_p4)={dco.RAIL:g}" in mixed
