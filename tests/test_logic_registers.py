import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    binary = tmp_path_factory.mktemp("registers") / "tb_registers.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_registers", "-o", str(binary),
                    str(ROOT / "tests" / "rtl" / "tb_registers.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return {name: int(value) for name, value in re.findall(r"^(\w+)=(\d+)$", result.stdout, re.MULTILINE)}


def test_port_is_quiet_in_reset(readings):
    assert readings["reset_prdata"] == 0
    assert readings["reset_pready"] == 1


@pytest.mark.parametrize("name, value", [
    ("control", 0b11),                  # enable, preset_use
    ("target", 8),
    ("kp", 10 << 8 | 116),
    ("ki", 9 << 8 | 130),
    ("timeout", 1024),
    ("period", 24),
    ("norm", 2731),
    ("unused", 0),
])
def test_reset_values(readings, name, value):
    assert readings[name] == value


def test_status_shows_the_preset_codes(readings):
    # coarse 27 in bits 5:0, fine units 30 in bits 13:8
    assert readings["codes"] == 30 << 8 | 27


def test_writes_read_back_and_read_only_fields_hold(readings):
    assert readings["kp_written"] == 9 << 8 | 200
    assert readings["timeout_written"] == 3000
    assert readings["period_after_write"] == 24
    assert readings["unused_written"] == 0


def test_written_gain_reaches_the_filter(readings):
    # 200 x 2731 in 1/64 of a word LSB with a shift of 9: 546200 x 2^8 >> 11
    assert readings["kp_gain"] == 546200 * 256 >> 11 == 68275


def test_disable_returns_to_start_with_bias_off(readings):
    assert readings["status_disabled"] == 0
    assert readings["bias_en_disabled"] == 0
