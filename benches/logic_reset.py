#!/usr/bin/env python3

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path.cwd()
TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
FIGURES = ("unknown_bits", "wrong_values")


def main():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not TESTBENCH.is_file():
        raise SystemExit("logic_reset: the RTL or tests/rtl/tb_reset.sv is missing")

    with tempfile.TemporaryDirectory() as folder:
        binary = pathlib.Path(folder) / "tb_reset.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(binary), str(TESTBENCH),
                                *map(str, sources)], capture_output=True, text=True)
        # Icarus says "sorry" for constructs it cannot build and still exits 0
        if build.returncode != 0 or "sorry" in build.stderr.lower():
            raise SystemExit(f"logic_reset: iverilog failed\n{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)

    if run.returncode != 0:
        raise SystemExit(f"logic_reset: vvp exited with {run.returncode}\n{run.stdout}{run.stderr}")
    found = dict(re.findall(r"^(\w+)=(\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"logic_reset: the testbench printed no {', '.join(missing)}\n{run.stdout}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
