#!/usr/bin/env python3

import json
import os
import pathlib
import resource
import shutil
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "cocotb"
CASES = ROOT / "tests" / "cases" / "logic_cases.json"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL under rtl/")
    names = [case["name"] for case in json.loads(CASES.read_text())]
    if not names or len(set(names)) != len(names):
        fail("the case list is empty or repeats a name")
    arguments = sys.argv[1:]
    trace_folder = None
    if "--trace" in arguments:
        index = arguments.index("--trace")
        if index + 1 >= len(arguments):
            fail("--trace needs a folder")
        trace_folder = pathlib.Path(arguments[index + 1]).resolve()
        trace_folder.mkdir(parents=True, exist_ok=True)
        del arguments[index:index + 2]
    only = arguments
    unknown = [name for name in only if name not in names]
    if unknown:
        fail(f"unknown case(s): {', '.join(unknown)}")
    selected = only or names

    started = time.process_time()
    with tempfile.TemporaryDirectory(prefix="logic_") as folder:
        folder = pathlib.Path(folder)
        results = folder / "results.jsonl"
        runner = get_runner("icarus")
        try:
            runner.build(sources=sources, hdl_toplevel="deltank_logic", build_dir=folder / "build",
                         timescale=("1ps", "1ps"), log_file=folder / "build.log")
        except Exception as error:
            log = (folder / "build.log").read_text() if (folder / "build.log").exists() else ""
            fail(f"iverilog failed: {error}\n{log}")
        log = (folder / "build.log").read_text()
        # Icarus says "sorry" for constructs it cannot build and still exits 0
        if "sorry" in log.lower():
            fail(f"iverilog does not fully support the RTL\n{log}")
        environment = {"DELTANK_ROOT": str(ROOT), "LOGIC_RESULTS": str(results), "PYTHONHASHSEED": "0"}
        if trace_folder:
            environment["LOGIC_TRACE_DIR"] = str(trace_folder)
        try:
            runner.test(test_module="logic_cases", hdl_toplevel="deltank_logic", test_dir=TESTS,
                        build_dir=folder / "build", testcase=selected, seed=1, extra_env=environment,
                        results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
        except Exception as error:
            print((folder / "sim.log").read_text()[-6000:], file=sys.stderr)
            fail(f"the cocotb run failed: {error}")
        records = {}
        if results.exists():
            for line in results.read_text().splitlines():
                record = json.loads(line)
                records[record["name"]] = record
        simulation_log = (folder / "sim.log").read_text()

    crashed = [name for name in selected if name not in records]
    if crashed:
        print(simulation_log[-8000:], file=sys.stderr)
        fail(f"case(s) crashed before a verdict: {', '.join(crashed)}")

    failures = 0
    for name in selected:
        record = records[name]
        figures = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                            for key, value in record["figures"].items())
        if record["reasons"]:
            failures += 1
            print(f"FAIL {name}: {'; '.join(record['reasons'])} [{figures}]")
        else:
            print(f"pass {name} [{figures}]")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(selected)}")


if __name__ == "__main__":
    main()
