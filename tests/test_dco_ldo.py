import math
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import dco_ldo  # noqa: E402


# TONE

def test_tone_amplitude_of_a_known_sine_on_a_drift():
    frequency = 50e6
    times = [k * 0.1e-9 for k in range(801)]
    values = [1.35 + 2e6 * t + 3e-3 * math.sin(2 * math.pi * frequency * t + 0.4) for t in times]
    assert dco_ldo.tone_amplitude(times, values, frequency) == pytest.approx(3e-3, rel=1e-3)


def test_tone_amplitude_needs_a_whole_period():
    times = [k * 0.1e-9 for k in range(50)]
    with pytest.raises(RuntimeError):
        dco_ldo.tone_amplitude(times, [0.0] * len(times), 50e6)


# SETTLING AND DROPOUT

def test_settling_time_is_the_last_exit_from_the_band():
    rows = [[t * 1e-9, 1.35 + (0.1 if t in (3, 7) else 0.0)] for t in range(20)]
    assert dco_ldo.settling_time(rows, 1e-9, 1.35, 0.0135) == pytest.approx(6e-9)


def test_dropout_where_the_rail_first_leaves_regulation():
    # the sweep runs vdd down from 1.9 V: the rail holds 1.35 V until vdd reaches
    # 1.5 V and then follows vdd 0.14 V below it
    rows = [[vdd / 100, min(1.35, vdd / 100 - 0.14)] for vdd in range(190, 140, -1)]
    assert dco_ldo.dropout(rows) == pytest.approx(0.14, abs=1e-9)


def test_dropout_raises_when_the_rail_never_leaves():
    with pytest.raises(RuntimeError):
        dco_ldo.dropout([[1.9, 1.35], [1.7, 1.35]])


# DEVICE VOLTAGES

@pytest.fixture
def two_devices():
    saved = list(dco_ldo.DEVICES)
    dco_ldo.DEVICES[:] = [("xm1", "xldo.a", "xldo.b", "0"), ("xm2", "vdd", "xldo.a", "xldo.b")]
    yield
    dco_ldo.DEVICES[:] = saved


def test_largest_device_voltage_names_the_device(two_devices):
    # nets sort as vdd, xldo.a, xldo.b from column 1
    assert dco_ldo.device_nets() == ["vdd", "xldo.a", "xldo.b"]
    row = [0.0, 1.8, 1.2, 0.3]
    worst, where = dco_ldo.largest_device_voltage([row], 1)
    assert (worst, where) == (pytest.approx(1.5), "xm2")


def test_largest_device_voltage_over_rows_in_both_orders(two_devices):
    low = [0.0, 1.8, 0.5, 0.4]
    high = [0.0, 1.8, 1.9, 0.2]
    for rows in ([low, high], [high, low]):
        assert dco_ldo.largest_device_voltage(rows, 1)[0] == pytest.approx(1.9)


def test_largest_device_voltage_rejects_nan(two_devices):
    with pytest.raises(RuntimeError):
        dco_ldo.largest_device_voltage([[0.0, 1.8, float("nan"), 0.3]], 1)


# RESULT FILES

def test_read_rows_takes_every_second_column(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("0 1.35 0 -0.004\n1e-9 1.34 1e-9 -0.005\n")
    assert dco_ldo.read_rows(path) == [[0.0, 1.35, -0.004], [1e-9, 1.34, -0.005]]


@pytest.mark.parametrize("text", ["", "0 nan 0 1\n", "0 1.35 x 1\n"])
def test_read_rows_rejects_bad_files(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises((RuntimeError, ValueError)):
        dco_ldo.read_rows(path)


def test_read_rows_rejects_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        dco_ldo.read_rows(tmp_path / "none.txt")


# OSCILLATING CURRENT

def oscillation_rows(rail_slope, supply_ma, late_ma=None):
    # time, rail, vdd, supply current (negative into the source) over 200 to 300 ns,
    # with late_ma drawn over the second half where given
    rows = []
    for k in range(201):
        t = 200e-9 + k * 0.5e-9
        current = late_ma if late_ma is not None and t > 250e-9 else supply_ma
        rows.append([t, 1.35 + rail_slope * (t - 200e-9), 1.8, -current * 1e-3])
    return rows


def test_load_current_of_a_steady_rail():
    rows = [[k * 0.5e-9, 1.35, 1.8, -1e-3] for k in range(400)] + oscillation_rows(0.0, 2.9)[1:]
    assert dco_ldo.load_current_ma(rows, 200e-9, 300e-9) == pytest.approx(2.9, abs=1e-6)


def test_load_current_takes_off_what_charges_the_rail():
    # 10 mV/us on 800 pF is 8 uA into the capacitor, 2.992 mA into the load
    rows = oscillation_rows(1e4, 3.0)
    assert dco_ldo.load_current_ma(rows, 200e-9, 300e-9) == pytest.approx(2.992, abs=1e-4)
    # a falling rail feeds the load from the capacitor
    rows = oscillation_rows(-1e4, 3.0)
    assert dco_ldo.load_current_ma(rows, 200e-9, 300e-9) == pytest.approx(3.008, abs=1e-4)


def test_load_current_fails_while_the_current_moves():
    # 0.1 mA between the halves of 3 mA is 3 %
    with pytest.raises(RuntimeError, match="current"):
        dco_ldo.load_current_ma(oscillation_rows(0.0, 3.0, 3.1), 200e-9, 300e-9)


def test_load_current_fails_while_the_rail_moves():
    # 0.5 mV/ns on 800 pF is 0.4 mA, 13 % of the supply current
    with pytest.raises(RuntimeError, match="rail"):
        dco_ldo.load_current_ma(oscillation_rows(0.5e6, 3.0), 200e-9, 300e-9)


def test_load_current_needs_the_whole_window():
    with pytest.raises(RuntimeError):
        dco_ldo.load_current_ma(oscillation_rows(0.0, 3.0), 200e-9, 400e-9)
    with pytest.raises(RuntimeError):
        dco_ldo.load_current_ma(oscillation_rows(0.0, 3.0)[:5], 200e-9, 300e-9)


def test_load_current_over_the_bench_window():
    # a 100 ns run at the bench's 25 ps step, steady at 2.24 mA
    rows = [[k * 25e-12, 1.347, 1.8, -2.24e-3] for k in range(4001)]
    start = dco_ldo.OSCILLATION_SETTLE - dco_ldo.CURRENT_WINDOW
    assert dco_ldo.load_current_ma(rows, start, dco_ldo.OSCILLATION_SETTLE) == pytest.approx(2.24, abs=1e-6)


# DECKS

@pytest.fixture
def dco_root(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "dco.sp").write_text((CASES / "dco_subckt_new_ports.sp").read_text())
    monkeypatch.setattr(dco_ldo, "ROOT", tmp_path)
    return tmp_path


def test_oscillation_deck_takes_the_operating_point_before_the_transient(dco_root):
    deck = dco_root / "oscillation.sp"
    dco_ldo.oscillation_deck(deck, "header.sp", "netlist.sp", {"xldo.ctrl": 0.9}, 0.0)
    lines = deck.read_text().splitlines()
    op = lines.index("op")
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert op < tran
    assert lines[op + 2].startswith("wrdata op.txt v(vdd_dco) i(vsupply)")
    assert ".ic v(xldo.ctrl)=0.90000" in lines
    assert lines[tran] == "tran 2.5e-11 1e-07 0 2.5e-11"


def test_oscillation_deck_adds_the_ripple_periods_at_a_corner(dco_root):
    deck = dco_root / "oscillation.sp"
    dco_ldo.oscillation_deck(deck, "header.sp", "netlist.sp", {}, 0.01)
    text = deck.read_text()
    assert "tran 2.5e-11 1.8e-07 0 2.5e-11" in text
    assert "vsupply vdd 0 sin({vdd} 0.01 5e+07 1e-07)" in text


def test_preset_deck_writes_under_its_own_name(tmp_path):
    deck = tmp_path / "guess.sp"
    dco_ldo.preset_deck(deck, "header.sp", "netlist.sp", 1.35 / 2.2e-3)
    text = deck.read_text()
    assert "wrdata guess.txt v(vdd_dco)" in text
    assert text.count("sky130_fd_pr__res_high_po_1p41") == 2


# RUN KIND

@pytest.mark.parametrize("folder, crossing", [
    ("tt_027C_1v80", False),
    ("tt_027C_1v80_temp_-40_vdd_1.71", True),
    ("ss_125C_1v71_temp_125_vdd_1.71", True),
])
def test_crossing_run_from_the_folder_name(monkeypatch, tmp_path, folder, crossing):
    corner = folder[:12]
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "dco_ldo" / folder))
    assert dco_ldo.crossing_run() is crossing


def test_a_run_outside_signoff_is_a_corner_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dco_ldo.crossing_run() is False



# RAIL ERROR

def test_rail_error_keeps_the_sign_of_the_largest():
    assert dco_ldo.rail_error_pct([1.3365, 1.2960, 1.3500]) == pytest.approx(-4.0, abs=1e-9)
    assert dco_ldo.rail_error_pct([1.3365, 1.4040]) == pytest.approx(4.0, abs=1e-9)


def test_rail_error_needs_a_rail():
    with pytest.raises(ValueError):
        dco_ldo.rail_error_pct([])


# DCO PORTS

CASES = Path(__file__).resolve().parent / "cases"


def test_dco_ports_read_the_continuation_lines():
    ports = dco_ldo.dco_ports(CASES / "dco_subckt_new_ports.sp")
    assert len(ports) == 75
    assert ports[:4] == ["tank_p", "tank_n", "ibias", "vref"]
    assert ports[-2:] == ["vdd_dco", "vss"]


def test_dco_nets_put_the_codes_at_mid_range():
    nets = dco_ldo.dco_nets(dco_ldo.dco_ports(CASES / "dco_subckt_new_ports.sp"))
    assert nets[:4] == ["tank_p", "tank_n", "ibias_dco", "vref"]
    coarse, fine = nets[4:10], nets[10:73]
    assert coarse == ["code_low"] * 5 + ["code_high"]
    assert fine.count("code_high") == 32 and fine[31] == "code_high" and fine[32] == "code_low"
    assert nets[-2:] == ["vdd_dco", "0"]


def test_dco_nets_reject_an_unknown_port():
    with pytest.raises(RuntimeError):
        dco_ldo.dco_nets(dco_ldo.dco_ports(CASES / "dco_subckt_unknown_port.sp"))


def test_dco_ports_need_the_subcircuit(tmp_path):
    path = tmp_path / "dco.sp"
    path.write_text(".subckt dco_core a b\n.ends\n")
    with pytest.raises(RuntimeError):
        dco_ldo.dco_ports(path)
    with pytest.raises(RuntimeError):
        dco_ldo.dco_ports(tmp_path / "none.sp")


# RAIL GOOD

def enable_rows(good_at_us, vdd=1.8):
    # time, rail rising 1 V/us from en at 1 us, rail_good stepping at good_at_us
    rows = []
    for k in range(0, 401):
        t = k * 1e-8
        rail = min(1.35, max(0.0, (t - 1e-6) * 1e6))
        good = vdd if good_at_us is not None and t >= good_at_us * 1e-6 else 0.0
        rows.append([t, rail, good, -1e-3])
    return rows


def test_rail_good_time_from_en_and_the_rail_then():
    elapsed, rail = dco_ldo.rail_good_start(enable_rows(2.3), 1e-6, 1.8)
    # the edge is interpolated half way into the 10 ns step that contains it
    assert 1e6 * elapsed == pytest.approx(1.295, abs=1e-6)
    assert rail == pytest.approx(1.295, abs=1e-6)


def test_rail_good_time_orders_two_starts():
    early = 1e6 * dco_ldo.rail_good_start(enable_rows(1.5), 1e-6, 1.8)[0]
    late = 1e6 * dco_ldo.rail_good_start(enable_rows(2.5), 1e-6, 1.8)[0]
    assert (early, late) == (pytest.approx(0.495, abs=1e-6), pytest.approx(1.495, abs=1e-6))
    assert max(late, early) == max(early, late) == late


def test_rail_good_that_never_rises_fails():
    with pytest.raises(RuntimeError):
        dco_ldo.rail_good_start(enable_rows(None), 1e-6, 1.8)


def test_rail_good_high_before_en_fails():
    with pytest.raises(RuntimeError):
        dco_ldo.rail_good_start(enable_rows(0.5), 1e-6, 1.8)
