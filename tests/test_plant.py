import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.plant import (CodeTable, ParameterError, Plant, Ripple, direct_pushing, lock_phase_ps,
                         pushing_on_vdd, rail_transfer)

CASE = Path(__file__).resolve().parent / "cases" / "model_tt_provisional.json"
T_REF = 1 / 120e6


@pytest.fixture
def parameters():
    table = json.loads(CASE.read_text())
    # The provisional case predates the direct share's pole, so it is given a flat one.
    supply = table["supply"]
    supply["dco_pushing_direct_fast_hz_per_v"] = supply["dco_pushing_direct_hz_per_v"]
    supply["dco_pushing_direct_tau_s"] = 10e-9
    return table


def outputs(coarse=25, fine=26, div_rst=0, mode=0):
    return SimpleNamespace(coarse=coarse, fine_units=fine, div_rst=div_rst, tdc_mode=mode)


def released(plant, edges=3, **codes):
    """Hold the divider for two edges, then release it, as the logic does."""
    for k in range(edges):
        plant.step(outputs(div_rst=int(k < 2), **codes))


# CODE TABLE

def test_table_runs_through_measured_points(parameters):
    table = CodeTable(parameters["dco"])
    dco = parameters["dco"]
    for coarse, low, high in zip(dco["coarse"], dco["f_fine0_hz"], dco["f_fine63_hz"]):
        if coarse != dco["lock_coarse"]:
            assert table.frequency(coarse, 0) == pytest.approx(low)
            assert table.frequency(coarse, 63) == pytest.approx(high)
    for fine, f in zip(dco["fine"], dco["f_lock_band_hz"]):
        assert table.frequency(dco["lock_coarse"], fine) == pytest.approx(f)


def test_higher_codes_lower_the_frequency(parameters):
    table = CodeTable(parameters["dco"]).table
    assert np.all(np.diff(table[:, 0]) < 0)
    assert np.all(np.diff(table, axis=1) < 0)


def test_lock_band_extends_with_its_own_slope(parameters):
    dco = parameters["dco"]
    table = CodeTable(dco)
    slope = (dco["f_lock_band_hz"][-1] - dco["f_lock_band_hz"][0]) / (dco["fine"][-1] - dco["fine"][0])
    assert table.frequency(25, 63) - table.frequency(25, dco["fine"][-1]) == pytest.approx(slope * (63 - dco["fine"][-1]))
    assert table.local_step_hz(25, 26) == pytest.approx((dco["f_lock_band_hz"][1] - dco["f_lock_band_hz"][2]) / 4)


def test_unmeasured_bands_raise(parameters):
    dco = copy.deepcopy(parameters["dco"])
    dco.update(coarse=[25], f_fine0_hz=[3.849e9], f_fine63_hz=[3.828e9])
    table = CodeTable(dco)
    assert table.frequency(25, 24) == pytest.approx(parameters["dco"]["f_lock_band_hz"][1])
    with pytest.raises(ValueError):
        table.frequency(24, 24)
    dco.update(coarse=[25, 64], f_fine0_hz=[3.849e9, 3.6e9], f_fine63_hz=[3.828e9, 3.58e9])
    with pytest.raises(ParameterError):
        CodeTable(dco)


def test_missing_and_garbled_parameters_raise(parameters):
    for path in (("dco", "f_fine0_hz"), ("tdc", "edges_ps"), ("divider", "latency_ps"),
                 ("supply", "tdc_ps_per_mv"), ("f_ref_hz",)):
        broken = copy.deepcopy(parameters)
        holder = broken
        for key in path[:-1]:
            holder = holder[key]
        del holder[path[-1]]
        with pytest.raises(ParameterError):
            Plant(broken, ripple=Ripple(0.01, 1e6))
    short = copy.deepcopy(parameters)
    short["tdc"]["edges_ps"] = short["tdc"]["edges_ps"][:-1]
    with pytest.raises(ParameterError):
        Plant(short)
    nan = copy.deepcopy(parameters)
    nan["dco"]["f_fine63_hz"][3] = float("nan")
    with pytest.raises(ParameterError):
        Plant(nan)
    text = copy.deepcopy(parameters)
    text["divider"]["latency_ps"] = "late"
    with pytest.raises(ValueError):
        Plant(text)


# DIVIDER AND TDC

def test_no_ckr_while_held_then_one_false_edge(parameters):
    plant = Plant(parameters, start_phase_s=0.1e-9)
    for _ in range(2):
        code, edges = plant.step(outputs(div_rst=1))
        assert edges == []
        assert code == 40
    code, edges = plant.step(outputs(div_rst=0))
    assert len(edges) == 1
    assert 0 < edges[0] - 2 * T_REF < 4 / 3.84e9       # the false edge, two DCO cycles after release
    code, edges = plant.step(outputs(div_rst=0))
    assert len(edges) == 1


def test_ckr_period_is_32_dco_cycles(parameters):
    plant = Plant(parameters)
    f = plant.table.frequency(25, 26)
    released(plant)
    times = []
    for _ in range(20):
        times += plant.step(outputs())[1]
    assert np.allclose(np.diff(times), 32 / f, rtol=1e-12)


def test_first_true_edge_follows_the_restart_count(parameters):
    plant = Plant(parameters, start_phase_s=0.0)
    f = plant.table.frequency(25, 26)
    released(plant, edges=4)
    release = 2 * T_REF
    first_dco = math.ceil(release * f) / f
    latency = parameters["divider"]["latency_ps"] * 1e-12
    ckr = plant.last_ckr
    assert ckr == pytest.approx(first_dco + 38.5 / f + latency, abs=1e-15)
    # about 40 DCO cycles after the release, as on transistors
    assert (ckr - release) * f == pytest.approx(40, abs=1)


def test_count_for_the_logic_takes_every_edge_once(parameters):
    plant = Plant(parameters)
    released(plant)
    passed = counted = 0
    for _ in range(500):
        passed += len(plant.step(outputs(fine=20))[1])
        counted += plant.counted
    assert abs(counted - passed) <= 1
    assert passed == pytest.approx(500 * plant.table.frequency(25, 20) / 3.84e9, abs=1)


def test_edge_just_after_the_reference_counts_before_it(parameters):
    plant = Plant(parameters)
    released(plant)
    late = plant.edge + T_REF + 0.1e-9
    plant.pending = [late]
    plant.next_count = math.inf
    _, edges = plant.step(outputs())
    assert edges == [] and plant.counted == 1
    _, edges = plant.step(outputs())
    assert edges == [late] and plant.counted == 0


def test_code_follows_the_bins_and_saturates(parameters):
    edges = np.array(parameters["tdc"]["edges_ps"]) * 1e-12
    plant = Plant(parameters)
    for skew, expected in ((0.0, 8), (edges[0] - 1e-12, 0), (edges[12] + 1e-13, 13), (edges[-1] + 5e-12, 40)):
        assert plant._phase_code(1e-6, None, 1e-6 + skew) == expected
    # the nearest edge wins, early or late
    assert plant._phase_code(1e-6, 1e-6 - 2e-12, 1e-6 + 3e-9) == np.searchsorted(edges, -2e-12, side="right")
    assert plant._phase_code(1e-6, 1e-6 - 3e-9, 1e-6 + 20e-12) == np.searchsorted(edges, 20e-12, side="right")


def test_fast_dco_moves_ckr_earlier_every_cycle(parameters):
    drift = {}
    for fine in (20, 32):
        plant = Plant(parameters)
        released(plant, edges=5, fine=fine)
        before = plant.skew
        plant.step(outputs(fine=fine))
        drift[fine] = plant.skew - before
        error = plant.table.frequency(25, fine) - 3.84e9
        assert drift[fine] == pytest.approx(-error / 3.84e9 * T_REF, rel=1e-6)
    # fine 20 runs above 3.84 GHz and fine 32 below it
    assert drift[20] < 0 < drift[32]


def test_period_mode_reads_target_plus_period(parameters):
    plant = Plant(parameters)
    released(plant, edges=4)
    code, _ = plant.step(outputs(mode=1))
    period = 1 / plant.table.frequency(25, 26)
    assert code == np.searchsorted(np.array(parameters["tdc"]["edges_ps"]) * 1e-12, period, side="right")
    assert code - parameters["tdc"]["target"] == pytest.approx(period / 11.2e-12, abs=1)


def test_stopped_reference_keeps_code_and_counts_ckr(parameters):
    plant = Plant(parameters)
    released(plant, edges=6)
    code = plant.code
    held, edges = plant.stop_reference(1e-6, phase_s=1e-9)
    assert held == code
    assert len(edges) == pytest.approx(1e-6 * 120e6, abs=2)
    assert plant.edge == pytest.approx(6 * T_REF + 1e-6 + 1e-9)


# SUPPLY

def test_pushing_moves_the_ckr_edges(parameters):
    quiet = Plant(parameters)
    ripple = Ripple(0.1, 1e6)
    noisy = Plant(parameters, ripple=ripple)
    released(quiet, edges=10)
    released(noisy, edges=10)
    # the phase gained over the run is pushing times the ripple's integral
    expected = parameters["supply"]["dco_pushing_rail_hz_per_v"] * ripple.integral(0.0, 10 * T_REF)
    assert noisy.phase - quiet.phase == pytest.approx(expected, rel=1e-6)
    assert expected < 0


def test_the_regulator_scales_and_delays_the_ripple_that_the_dco_sees(parameters):
    parameters["supply"]["rail_transfer"] = {"f_hz": [1e5, 1e7], "gain": [0.01, 0.1], "phase_deg": [0.0, -90.0]}
    quiet = Plant(parameters)
    noisy = Plant(parameters, ripple=Ripple(0.1, 1e6))
    released(quiet, edges=10)
    released(noisy, edges=10)
    # halfway in log frequency: -30 dB and -45 degrees
    rail = Ripple(0.1 * 10 ** (-30 / 20), 1e6, -math.pi / 4)
    expected = parameters["supply"]["dco_pushing_rail_hz_per_v"] * rail.integral(0.0, 10 * T_REF)
    assert noisy.phase - quiet.phase == pytest.approx(expected, rel=1e-6)


def test_direct_pushing_adds_to_the_share_through_the_regulator(parameters):
    parameters["supply"]["rail_transfer"] = {"f_hz": [1e5, 1e7], "gain": [0.1, 0.1], "phase_deg": [0.0, 0.0]}
    parameters["supply"]["dco_pushing_rail_hz_per_v"] = -20e6
    parameters["supply"]["dco_pushing_direct_hz_per_v"] = 3e6
    parameters["supply"]["dco_pushing_direct_fast_hz_per_v"] = 3e6
    quiet = Plant(parameters)
    noisy = Plant(parameters, ripple=Ripple(0.1, 1e6))
    released(quiet, edges=10)
    released(noisy, edges=10)
    # -20 MHz/V through 0.1 and +3 MHz/V directly: -2 + 3 = +1 MHz/V on vdd
    expected = 1e6 * Ripple(0.1, 1e6).integral(0.0, 10 * T_REF)
    assert noisy.phase - quiet.phase == pytest.approx(expected, rel=1e-6)


def test_rail_transfer_interpolates_in_log_frequency():
    supply = {"rail_transfer": {"f_hz": [1e5, 1e6, 1e7], "gain": [0.01, 0.01, 0.1], "phase_deg": [0.0, 10.0, 100.0]}}
    through = rail_transfer(supply, 10 ** 6.5)
    assert abs(through) == pytest.approx(10 ** (-30 / 20), rel=1e-9)
    assert math.degrees(math.atan2(through.imag, through.real)) == pytest.approx(55.0, abs=1e-9)
    assert abs(rail_transfer(supply, 1e5)) == pytest.approx(0.01, rel=1e-9)


def test_rail_transfer_refuses_a_ripple_outside_its_table():
    supply = {"rail_transfer": {"f_hz": [1e5, 1e7], "gain": [0.01, 0.1], "phase_deg": [0.0, 0.0]}}
    with pytest.raises(ParameterError):
        rail_transfer(supply, 5e7)
    with pytest.raises(ParameterError):
        rail_transfer({"rail_transfer": {"f_hz": [1e7, 1e5], "gain": [1, 1], "phase_deg": [0, 0]}}, 1e6)


def test_direct_share_runs_from_settled_to_fast_through_one_pole():
    supply = {"dco_pushing_direct_hz_per_v": 20e6, "dco_pushing_direct_fast_hz_per_v": -10e6,
              "dco_pushing_direct_tau_s": 10e-9}
    corner = 1 / (2 * math.pi * 10e-9)
    assert direct_pushing(supply, 1e3).real / 1e6 == pytest.approx(20.0, abs=1e-3)
    assert direct_pushing(supply, 1e12).real / 1e6 == pytest.approx(-10.0, abs=1e-3)
    # at the pole: half way, and 15 MHz/V in quadrature
    at_pole = direct_pushing(supply, corner) / 1e6
    assert at_pole.real == pytest.approx(5.0, abs=1e-9)
    assert at_pole.imag == pytest.approx(-15.0, abs=1e-9)


def test_direct_share_needs_a_positive_time_constant():
    supply = {"dco_pushing_direct_hz_per_v": 20e6, "dco_pushing_direct_fast_hz_per_v": -10e6,
              "dco_pushing_direct_tau_s": 0.0}
    with pytest.raises(ParameterError):
        direct_pushing(supply, 1e6)
    del supply["dco_pushing_direct_tau_s"]
    with pytest.raises(ParameterError):
        direct_pushing(supply, 1e6)


def test_pushing_on_vdd_adds_the_rail_share_to_the_direct_one():
    supply = {"dco_pushing_direct_hz_per_v": 20e6, "dco_pushing_direct_fast_hz_per_v": 20e6,
              "dco_pushing_direct_tau_s": 10e-9, "dco_pushing_rail_hz_per_v": 50e6,
              "rail_transfer": {"f_hz": [1e4, 1e9], "gain": [0.1, 0.1], "phase_deg": [90.0, 90.0]}}
    total = pushing_on_vdd(supply, 1e6) / 1e6
    assert total.real == pytest.approx(20.0, abs=1e-9)
    assert total.imag == pytest.approx(5.0, abs=1e-9)


def test_buffer_delay_reaches_the_time_error(parameters):
    plant = Plant(parameters, ripple=Ripple(0.01, 1e6, phase_rad=math.pi / 2), samples_per_period=1)
    quiet = Plant(parameters, samples_per_period=1)
    plant.step(outputs(div_rst=1))
    quiet.step(outputs(div_rst=1))
    difference = plant.samples[0][1] - quiet.samples[0][1]
    assert difference == pytest.approx(parameters["supply"]["buffer_ps_per_mv"] * 10 * 1e-12, rel=1e-6)


# LOCK PHASE

def test_lock_phase_is_the_transition_above_the_target(parameters):
    parameters["tdc"]["edges_ps"] = [-100.0 + 10.0 * k for k in range(40)]
    parameters["tdc"]["edges_ps"][8] = -15.0
    lock, step = lock_phase_ps(parameters)
    assert lock == pytest.approx(-15.0, abs=1e-9)
    assert step == pytest.approx(10.0, abs=1e-9)
    plant_code = np.searchsorted(np.array(parameters["tdc"]["edges_ps"]), [lock - 0.1, lock], side="right")
    assert list(plant_code) == [8, 9]


def test_lock_phase_with_unordered_or_short_edges_raises(parameters):
    parameters["tdc"]["edges_ps"] = [10.0 * k for k in range(40)]
    parameters["tdc"]["edges_ps"][3] = 100.0
    with pytest.raises(ParameterError):
        lock_phase_ps(parameters)
    parameters["tdc"]["edges_ps"] = [10.0 * k for k in range(39)]
    with pytest.raises(ParameterError):
        lock_phase_ps(parameters)


def test_local_step_over_a_span_is_the_mean_step(parameters):
    table = CodeTable(parameters["dco"])
    table.table[25] = 3.86e9 - 0.3e6 * np.arange(64)
    table.table[25, 31:] -= 0.2e6
    assert table.local_step_hz(25, 30) / 1e6 == pytest.approx(0.5, abs=1e-9)
    assert table.local_step_hz(25, 30, span=2) / 1e6 == pytest.approx(0.3 + 0.2 / 3, abs=1e-9)
    assert table.local_step_hz(25, 40, span=2) / 1e6 == pytest.approx(0.3, abs=1e-9)
    assert table.local_step_hz(25, 63, span=2) / 1e6 == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(ValueError):
        table.local_step_hz(25, 30, span=0)
