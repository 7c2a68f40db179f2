import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop_behavioural.sp"

CYCLES = 150
VDD = 1.8


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    subprocess.run(["bash", str(ROOT / "scripts" / "build_cosim.sh")], check=True)

    folder = tmp_path_factory.mktemp("loop_behavioural")
    (folder / "build").symlink_to(ROOT / "build")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    # ngspice exits 0 when d_cosim cannot load the logic, and only warns.
    for sign_of_failure in ("Error", "failed", "Unable to open", "mismatched"):
        assert sign_of_failure not in log, log

    table = np.loadtxt(folder / "loop_behavioural.txt", skiprows=1)
    assert table.shape == (CYCLES + 1, 10)
    columns = ["time", "code", "units", "skew", "held", "coarse", "div_rst", "tdc_mode", "bias_en", "acquiring"]
    return {name: table[1:, i] for i, name in enumerate(columns)}


TARGET = 8
PRESET_FINE = 0x214D / 256  # 33.30 units


def preset_span(run):
    """Indices of the first row with the presets and of the first fine code from the filter."""
    start = int(np.argmax(run["coarse"] != 32))
    moved = start + int(np.argmax(run["units"][start:] != int(PRESET_FINE)))
    return start, moved


def test_first_code_reads_the_start_error(run):
    # The first code registered after the release was measured at 17.8 ns:
    # 100 ps less 17.8 ns at +0.7 MHz (3.2 ps) is 96.8 ps, or 8 bins of 11 ps late.
    first = int(np.argmax(run["code"] != TARGET))
    assert run["code"][first] == pytest.approx(16, abs=1)


def test_late_code_lowers_the_fine_code_two_cycles_later(run):
    # The filter waits out the start sequence, then acts on the code registered
    # on the edge before, measured one edge earlier. It starts in acquire, so
    # each code late takes 2.94 units of proportional step off the preset.
    start, moved = preset_span(run)
    assert moved > start
    late = run["code"][moved - 1] - TARGET
    assert late >= 5
    assert PRESET_FINE - run["units"][moved] == pytest.approx(2.94 * late, abs=1.5)


def test_acquire_ends_after_four_near_codes(run):
    # Acquire rises with the filter's start, one row before its first fine code,
    # and falls on the edge that acts on the fourth near code in a row.
    start, moved = preset_span(run)
    acquiring = run["acquiring"] > VDD / 2
    near = np.abs(run["code"] - TARGET) <= 1
    fourth = next(i for i in range(moved, CYCLES) if near[i - 3:i + 1].all())
    assert not acquiring[:moved - 1].any()
    assert acquiring[moved - 1:fourth + 1].all()
    assert not acquiring[fourth + 1:].any()


def test_loop_settles_within_one_code(run):
    assert np.all(np.abs(run["code"][-10:] - TARGET) <= 1)
    assert np.all(np.abs(run["skew"][-10:]) < 11)


def test_integrator_finds_the_frequency_offset(run):
    # f_offset = 0.7 MHz needs 32 + 0.7 / 0.34 = 34.06 units on average.
    assert np.mean(run["units"][-40:]) == pytest.approx(34.06, abs=0.3)


def test_preset_start_outputs(run):
    # Mid codes until the first edge after the release at 20.2 ns (26.1 ns,
    # read at 33.3 ns), then the presets with the integer part of the fine code.
    # The filter's first fine code leaves on the sixth edge after the release.
    start, moved = preset_span(run)
    assert start == 3
    assert moved == start + 5
    assert np.all(run["units"][:start] == 32)
    assert np.all(run["coarse"][start:] == 20)
    assert np.all(run["units"][start:moved] == int(PRESET_FINE))
    assert np.all(np.diff(run["div_rst"]) <= 0)
    assert run["div_rst"][-1] == 0
    assert np.all(run["tdc_mode"] == 0)
    assert np.all(run["bias_en"] == pytest.approx(VDD))
