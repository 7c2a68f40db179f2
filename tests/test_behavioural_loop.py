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
    assert table.shape == (CYCLES + 1, 9)
    columns = ["time", "code", "units", "skew", "held", "coarse", "div_rst", "tdc_mode", "bias_en"]
    return {name: table[1:, i] for i, name in enumerate(columns)}


def test_first_code_reads_the_start_error(run):
    # 100 ps less 4 cycles at +0.7 MHz (1.52 ps each) is about 94 ps, or
    # 10 bins of 9 ps late.
    first = int(np.argmax(run["code"] != 16))
    assert run["code"][first] == pytest.approx(26, abs=1)


def test_late_code_lowers_the_fine_code_two_cycles_later(run):
    # the filter waits out the start sequence, then acts on the code read two
    # edges before: about 0.92 units for each code above 16
    moved = int(np.argmax(run["units"] != 32))
    late = run["code"][moved - 2] - 16
    assert late >= 5
    assert 32 - run["units"][moved] == pytest.approx(0.92 * late, abs=1.5)


def test_loop_settles_within_one_code(run):
    assert np.all(np.abs(run["code"][-10:] - 16) <= 1)
    assert np.all(np.abs(run["skew"][-10:]) < 9)


def test_integrator_finds_the_frequency_offset(run):
    # f_offset = 0.7 MHz needs 32 + 0.7 / 0.45 = 33.56 units on average.
    assert np.mean(run["units"][-40:]) == pytest.approx(33.56, abs=0.3)


def test_preset_start_outputs(run):
    assert np.all(run["coarse"] == 20)
    assert np.all(np.diff(run["div_rst"]) <= 0)
    assert run["div_rst"][-1] == 0
    assert np.all(run["tdc_mode"] == 0)
    assert np.all(run["bias_en"] == pytest.approx(VDD))
