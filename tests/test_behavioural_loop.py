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
    """Indices of the row that releases the divider and of the first fine code from the filter.

    The fine preset reaches the lines on the edge that releases the divider.
    """
    shown = int(np.argmax(run["div_rst"] < VDD / 2))
    moved = shown + int(np.argmax(run["units"][shown:] != int(PRESET_FINE)))
    return shown, moved


def test_first_code_reads_the_start_error(run):
    # The first code registered after the release was measured at 17.8 ns:
    # 100 ps less 17.8 ns at +0.7 MHz (3.2 ps) is 96.8 ps, or 8 bins of 11 ps late.
    first = int(np.argmax(run["code"] != TARGET))
    assert run["code"][first] == pytest.approx(16, abs=1)


def test_late_code_lowers_the_fine_code_five_cycles_later(run):
    # The first code after the release is shown (counted) two edges after its
    # measurement and moves the fine lines three edges after that. The deck's
    # TDC reads the skew while the divider is held too, so the shown codes are
    # late before the release as well. Acquire runs at the tracking gains, so
    # each code late takes 1.21 units off the preset.
    shown, moved = preset_span(run)
    assert moved > shown
    late = run["code"][moved - 3] - TARGET
    assert late >= 5
    assert PRESET_FINE - run["units"][moved] == pytest.approx(1.21 * late, abs=1.0)


def test_acquire_ends_after_eight_near_codes(run):
    # Acquire starts with the divider release. The sequencer reads each shown
    # code one edge later, so acquire falls two rows after the eighth code in a
    # row within one of the target, once those eight errors sum to 0 to 8, within
    # four of the lock point half a code above the target.
    acquiring = run["acquiring"] > VDD / 2
    released = int(np.argmax(run["div_rst"] < VDD / 2))
    error = run["code"] - TARGET
    ended = next(last + 2 for last in range(released + 8, CYCLES)
                 if np.all(np.abs(error[last - 7:last + 1]) <= 1) and 0 <= error[last - 7:last + 1].sum() <= 8)
    assert not acquiring[:released].any()
    assert acquiring[released:ended].all()
    assert not acquiring[ended:].any()


def test_loop_settles_within_one_code(run):
    assert np.all(np.abs(run["code"][-10:] - TARGET) <= 1)
    assert np.all(np.abs(run["skew"][-10:]) < 11)


def test_integrator_finds_the_frequency_offset(run):
    # f_offset = 0.7 MHz needs 32 + 0.7 / 0.34 = 34.06 units on average.
    assert np.mean(run["units"][-40:]) == pytest.approx(34.06, abs=0.3)


def test_preset_start_outputs(run):
    # The coarse preset is on the bank from reset. The third edge after the
    # release at 20.2 ns (42.8 ns, read at 50.0 ns) puts the integer part of
    # the fine preset on the lines and releases the divider, and the filter's
    # first fine code leaves on the ninth.
    shown, moved = preset_span(run)
    assert shown == 5
    assert moved == shown + 6
    assert np.all(run["coarse"] == 20)
    assert np.all(run["units"][:shown] == 32)
    assert np.all(run["units"][shown:moved] == int(PRESET_FINE))
    assert np.all(run["div_rst"][:shown] == pytest.approx(VDD))
    assert np.all(run["div_rst"][shown:] == pytest.approx(0, abs=1e-6))
    assert np.all(run["tdc_mode"] == 0)
    assert np.all(run["bias_en"] == pytest.approx(VDD))
