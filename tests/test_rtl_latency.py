import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def run_testbench(name, tmp_path, *plusargs):
    binary = tmp_path / f"{name}.vvp"
    source = ROOT / "tests" / "rtl" / f"{name}.sv"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(binary), str(source), *map(str, RTL)],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)=(-?\d+)$", result.stdout, re.MULTILINE))
    return {key: int(value) for key, value in figures.items()}


@pytest.fixture(scope="module")
def latency(tmp_path_factory):
    return run_testbench("tb_latency", tmp_path_factory.mktemp("latency"))


@pytest.mark.parametrize("direction", ["up", "down"])
def test_code_is_read_one_cycle_after_the_tdc(latency, direction):
    assert latency[f"{direction}_code_cycles"] == 1


@pytest.mark.parametrize("direction", ["up", "down"])
def test_fine_code_moves_two_cycles_after_the_tdc(latency, direction):
    assert latency[f"{direction}_latency_cycles"] == 2


@pytest.mark.parametrize("direction", ["up", "down"])
def test_steps_come_after_acquire(latency, direction):
    # The code has been at the target since the release, so acquire has ended.
    assert latency[f"{direction}_acquiring"] == 0


def test_late_ckr_lowers_the_fine_code(latency):
    # Code 18 is 10 codes late: 14.69 units of proportional step, and the
    # integrator falls 0.162 units on each of the five edges up to the read.
    # The word goes from 32 to 16.50 units, and the modulator gives 16 or 17.
    step = latency["up_units_after"] - latency["up_units_before"]
    assert -16 <= step <= -15


def test_early_ckr_raises_the_fine_code(latency):
    # Code 2 is 6 codes early: 8.82 units of proportional step and 0.097
    # units of integral step an edge. The word goes from 31.03 to 40.33 units.
    step = latency["down_units_after"] - latency["down_units_before"]
    assert 8 <= step <= 10


def test_no_unknown_output_in_or_after_reset(tmp_path):
    # mid codes in reset whether the clock runs or not, presets on the first edge
    figures = run_testbench("tb_reset", tmp_path)
    assert figures["unknown_bits"] == 0
    assert figures["wrong_values"] == 0


def test_reset_check_sees_unknown_bits_without_reset(tmp_path):
    figures = run_testbench("tb_reset", tmp_path, "+no_reset")
    assert figures["unknown_bits"] > 0
