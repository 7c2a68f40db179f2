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
def test_code_is_counted_two_cycles_after_the_tdc(latency, direction):
    # raw capture on k+1, count registered on k+2
    assert latency[f"{direction}_code_cycles"] == 2


@pytest.mark.parametrize("direction", ["up", "down"])
def test_fine_code_moves_five_cycles_after_the_tdc(latency, direction):
    # raw capture, count, products, steps, fine lines: k+1 to k+5
    assert latency[f"{direction}_latency_cycles"] == 5


@pytest.mark.parametrize("direction", ["up", "down"])
def test_steps_come_after_acquire(latency, direction):
    # The code has been at the target since the release, so acquire has ended.
    assert latency[f"{direction}_acquiring"] == 0


def test_late_ckr_lowers_the_fine_code(latency):
    # Code 18 is 10 codes late: 10 x 19799 >> 6 = 3093 word LSBs (12.08 units)
    # of proportional step at the tracking gain 116 x 2731 / 2^4. The integral
    # step follows an edge later, so the word goes from about 32 to 19.9 units
    # and the modulator gives 19 or 20.
    step = latency["up_units_after"] - latency["up_units_before"]
    assert -13 <= step <= -12


def test_early_ckr_raises_the_fine_code(latency):
    # Code 2 is 6 codes early: -6 x 19799 >> 6 = -1857 word LSBs, so the word
    # rises by 7.25 units.
    step = latency["down_units_after"] - latency["down_units_before"]
    assert 6 <= step <= 8


def test_no_unknown_output_in_or_after_reset(tmp_path):
    # mid codes in reset whether the clocks run or not, presets on the first edge
    figures = run_testbench("tb_reset", tmp_path)
    assert figures["unknown_bits"] == 0
    assert figures["wrong_values"] == 0


def test_reset_check_sees_unknown_bits_without_reset(tmp_path):
    figures = run_testbench("tb_reset", tmp_path, "+no_reset")
    assert figures["unknown_bits"] > 0
