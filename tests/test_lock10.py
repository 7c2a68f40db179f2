import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import lock10  # noqa: E402


# SUPPLY POWER

def test_supply_power_of_a_known_current():
    # 10 mA drawn from 1.8 V is 18 mW; the source's current flows into its + node,
    # so the circuit draws -i.
    t = np.linspace(0, 100e-9, 1001)
    assert lock10.supply_power_mw(t, np.full_like(t, -10e-3), 1.8, 10e-9, 90e-9) == pytest.approx(18.0)


def test_supply_power_takes_only_the_window():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -20e-3, -10e-3)
    late = lock10.supply_power_mw(t, current, 1.8, 60e-9, 90e-9)
    early = lock10.supply_power_mw(t, current, 1.8, 10e-9, 40e-9)
    assert late == pytest.approx(18.0)
    assert early == pytest.approx(36.0)


def test_supply_power_needs_points_in_the_window():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(lock10.BenchError):
        lock10.supply_power_mw(t, np.full_like(t, -1e-3), 1.8, 10e-9, 20e-9)


# REPLAY

def test_replay_orders_events_and_dumps_the_window():
    events = [(3000, "ckr = 1;"), (1000, "clk_ref = 1;"), (9000, "clk_ref = 0;"), (20000, "ckr = 0;")]
    bench = lock10.replay_bench(events, 0xFF, (2e-9, 10e-9), (25, 6712), 1.8)
    lines = [line.strip() for line in bench.splitlines()]
    body = lines[lines.index("initial begin") + 1:lines.index("end")]
    assert body[0] == "#1000 clk_ref = 1;"
    assert body[1].startswith("#1000 $dumpfile")
    assert body[2:4] == ["#1000 ckr = 1;", "#6000 clk_ref = 0;"]
    assert body[4] == "#1000 $finish;"
    assert ".preset_coarse(6'd25)" in bench and ".preset_fine(14'd6712)" in bench
    assert "40'h00000000ff" in bench


def test_replay_needs_an_event_in_the_window():
    with pytest.raises(lock10.BenchError):
        lock10.replay_bench([(1000, "ckr = 1;")], 0, (2e-9, 10e-9), (25, 0), 1.8)
