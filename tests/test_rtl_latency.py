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


def test_late_ckr_lowers_the_fine_code(latency):
    # Code 26 is 10 codes late: about 9.2 units of proportional step.
    step = latency["up_units_after"] - latency["up_units_before"]
    assert -11 <= step <= -8


def test_early_ckr_raises_the_fine_code(latency):
    # Code 6 is 10 codes early.
    step = latency["down_units_after"] - latency["down_units_before"]
    assert 8 <= step <= 11


def test_no_unknown_output_in_or_after_reset(tmp_path):
    figures = run_testbench("tb_reset", tmp_path)
    assert figures["unknown_bits"] == 0
    assert figures["wrong_values"] == 0


def test_reset_check_sees_unknown_bits_before_the_first_edge(tmp_path):
    figures = run_testbench("tb_reset", tmp_path, "+before_clock")
    assert figures["unknown_bits"] > 0
